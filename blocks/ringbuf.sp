.subckt ringbuf inp inn out vdd vss

* INPUT PAIR
* The ring swings only to vv, so the pull-ups are regular-threshold devices that stay nearly off
* with vv on their gates, and the pull-downs are super-low-threshold devices.
nxn_pu xn inp vdd vdd pmos_rvt l=20n nfin=4 $ against the 8-fin pull-down, puts the duty cycle near 49%
nxn_pd xn inp vss vss nmos_slvt l=20n nfin=8 $ outvotes the nearly-off pull-up when inp is at vv
nxp_pu xp inn vdd vdd pmos_rvt l=20n nfin=4 $ mirror of nxn_pu
nxp_pd xp inn vss vss nmos_slvt l=20n nfin=8 $ mirror of nxn_pd

* CROSS-COUPLED RESTORE
nkn_pu xn xp vdd vdd pmos_lvt l=20n nfin=2 $ pulls the slow side to the rail once the pair has crossed
* Same
nkn_pd xn xp vss vss nmos_lvt l=20n nfin=2
nkp_pu xp xn vdd vdd pmos_lvt l=20n nfin=2
nkp_pd xp xn vss vss nmos_lvt l=20n nfin=2

* OUTPUT
nout_pu out xn vdd vdd pmos_lvt l=20n nfin=6 $ about 13 ps from 20 to 80% into 5 fF
nout_pd out xn vss vss nmos_lvt l=20n nfin=6 $ same
nspare_pu spare xp vdd vdd pmos_lvt l=20n nfin=6 $ loads xp as out loads xn, for the duty cycle
nspare_pd spare xp vss vss nmos_lvt l=20n nfin=6 $ same

* WIRES
cw_xn xn vss {cwire}
cw_xp xp vss {cwire}
cw_spare spare vss {cwire}
.ends
