.SUBCKT TESTINV_nokit A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
.ENDS

.SUBCKT TESTWIDE_nokit A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=324.0n l=20n nfin=12
MM1 Y A VDD VDD pmos_rvt w=324.0n l=20n nfin=12
.ENDS

.SUBCKT TESTBADWIDTH_nokit A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=100.0n l=20n nfin=3
.ENDS

.SUBCKT TESTNOWIDTH_nokit A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt l=20n nfin=3
.ENDS
