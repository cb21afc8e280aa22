.subckt dcc_buf in code_up0 code_up1 code_up2 code_up3 code_dn0 code_dn1 code_dn2 code_dn3 out vdd vss

* INPUT STAGE
ninputn early in vss vss nmos_lvt l=20n nfin=4 $ drives the trim stage gates with sharp edges, light load on the ring buffer
ninputp early in vdd vdd pmos_lvt l=20n nfin=4 $ matched to ninputn

* CODE INVERTERS
* Static control, minimum size
nupinv0n upb0 code_up0 vss vss nmos_rvt l=20n nfin=1
nupinv0p upb0 code_up0 vdd vdd pmos_rvt l=20n nfin=1
nupinv1n upb1 code_up1 vss vss nmos_rvt l=20n nfin=1
nupinv1p upb1 code_up1 vdd vdd pmos_rvt l=20n nfin=1
nupinv2n upb2 code_up2 vss vss nmos_rvt l=20n nfin=1
nupinv2p upb2 code_up2 vdd vdd pmos_rvt l=20n nfin=1
nupinv3n upb3 code_up3 vss vss nmos_rvt l=20n nfin=1
nupinv3p upb3 code_up3 vdd vdd pmos_rvt l=20n nfin=1

* TRIM STAGE
nmainn trim early vss vss nmos_slvt l=20n nfin=16 $ about twice the sum of the legs, keeps the code steps near even
nmainp trim early vdd vdd pmos_slvt l=20n nfin=19 $ wider than nmainn so the mid code holds the input duty
* Legs in RVT lose more drive than the SLVT main devices at slow and hot, which offsets part of
* the slower trim edge there, so the step next to the mid code is 0.91 % at slow_hot and not 1.43 %.
nup0a trim early up0 vdd pmos_rvt l=20n nfin=1 $ leg weight 1
nup0b up0 upb0 vdd vdd pmos_rvt l=20n nfin=1 $ leg switch, weight 1
nup1a trim early up1 vdd pmos_rvt l=20n nfin=2 $ leg weight 2
nup1b up1 upb1 vdd vdd pmos_rvt l=20n nfin=2
nup2a trim early up2 vdd pmos_rvt l=20n nfin=4 $ leg weight 4
nup2b up2 upb2 vdd vdd pmos_rvt l=20n nfin=4
nup3a trim early up3 vdd pmos_rvt l=20n nfin=8 $ leg weight 8
nup3b up3 upb3 vdd vdd pmos_rvt l=20n nfin=8
ndn0a trim early dn0 vss nmos_rvt l=20n nfin=1 $ leg weight 1
ndn0b dn0 code_dn0 vss vss nmos_rvt l=20n nfin=1 $ leg switch, weight 1
ndn1a trim early dn1 vss nmos_rvt l=20n nfin=2 $ leg weight 2
ndn1b dn1 code_dn1 vss vss nmos_rvt l=20n nfin=2
ndn2a trim early dn2 vss nmos_rvt l=20n nfin=4 $ leg weight 4
ndn2b dn2 code_dn2 vss vss nmos_rvt l=20n nfin=4
ndn3a trim early dn3 vss nmos_rvt l=20n nfin=8 $ leg weight 8
ndn3b dn3 code_dn3 vss vss nmos_rvt l=20n nfin=8

* SLEW CAPACITOR
* The trim node is slowed on purpose by gate capacitance, so each leg moves its edge by about a picosecond.
nslewn vss trim vss vss nmos_lvt l=20n nfin=800 $ sets the trim node edge and so the trim range
nslewp vdd trim vdd vdd pmos_lvt l=20n nfin=800 $ mirror of nslewn, keeps the load even over the swing

* OUTPUT DRIVER
nsharpn sharp trim vss vss nmos_lvt l=20n nfin=8 $ restores the slow trim edge
nsharpp sharp trim vdd vdd pmos_lvt l=20n nfin=10 $ balanced against nsharpn for the wider output PMOS
noutn out sharp vss vss nmos_lvt l=20n nfin=12 $ 15 fF of flip-flop pins and wire with 14 ps edges
noutp out sharp vdd vdd pmos_lvt l=20n nfin=16 $ rise matched to fall, so the sensed average follows the crossing duty

* WIRE LOADS
cw_early early vss {cwire}
cw_trim trim vss {cwire}
cw_sharp sharp vss {cwire}
cw_upb0 upb0 vss {cwire}
cw_upb1 upb1 vss {cwire}
cw_upb2 upb2 vss {cwire}
cw_upb3 upb3 vss {cwire}
cw_up0 up0 vss {cwire}
cw_up1 up1 vss {cwire}
cw_up2 up2 vss {cwire}
cw_up3 up3 vss {cwire}
cw_dn0 dn0 vss {cwire}
cw_dn1 dn1 vss {cwire}
cw_dn2 dn2 vss {cwire}
cw_dn3 dn3 vss {cwire}
.ends
