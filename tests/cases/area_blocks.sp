.subckt top a y vdd vss
xhalf0 a mid vdd vss half
xhalf1 mid y vdd vss half
xpair a vdd vss pair
cw_mid mid vss {cwire}
.ends

.subckt half a y vdd vss
xpair0 a vdd vss pair
xpair1 y vdd vss pair
xstage a y vdd vss stage
.ends

.subckt stage a y vdd vss
nup y a vdd vdd pmos_rvt l=20n nfin=3 $ comment with nfin=99
ndown y a vss vss nmos_rvt l=20n nfin=3
nwide y a vss vss nmos_lvt l=20n nfin=4 nf=2 m=2
+
chold y vss {20f*cscale}
rload y vdd {1.5k*rscale}
cw_y y vss {cwire}
.ends

.subckt pair a vdd vss
* one continuation line
nkeep a a
+ vss vss nmos_slvt l=20n nfin=10
cbig a vss {0.5p*cscale}
.ends
