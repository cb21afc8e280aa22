.subckt stage a y vdd vss
nup y a vdd vdd pmos_rvt l=20n nfin=3
ndown y a vss vss nmos_rvt l=20n fins=3
.ends
