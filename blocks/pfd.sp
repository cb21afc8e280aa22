.subckt pfd ref fb up upb dn dnb vdd vss

* UP FLIP-FLOP
* Logic, two fins ample at 300 MHz
nup1_p0 up_s1 up_s4 vdd vdd pmos_lvt l=20n nfin=2
nup1_p1 up_s1 up_s2 vdd vdd pmos_lvt l=20n nfin=2
nup1_n0 up_s1 up_s4 up1_s0 vss nmos_lvt l=20n nfin=2
nup1_n1 up1_s0 up_s2 vss vss nmos_lvt l=20n nfin=2
nup2_p0 up_s2 up_s1 vdd vdd pmos_lvt l=20n nfin=2
nup2_p1 up_s2 clearb vdd vdd pmos_lvt l=20n nfin=2
nup2_p2 up_s2 ref vdd vdd pmos_lvt l=20n nfin=2
nup2_n0 up_s2 up_s1 up2_s0 vss nmos_lvt l=20n nfin=2
nup2_n1 up2_s0 clearb up2_s1 vss nmos_lvt l=20n nfin=2
nup2_n2 up2_s1 ref vss vss nmos_lvt l=20n nfin=2
nup3_p0 up_s3 up_s2 vdd vdd pmos_lvt l=20n nfin=2
nup3_p1 up_s3 ref vdd vdd pmos_lvt l=20n nfin=2
nup3_p2 up_s3 up_s4 vdd vdd pmos_lvt l=20n nfin=2
nup3_n0 up_s3 up_s2 up3_s0 vss nmos_lvt l=20n nfin=2
nup3_n1 up3_s0 ref up3_s1 vss nmos_lvt l=20n nfin=2
nup3_n2 up3_s1 up_s4 vss vss nmos_lvt l=20n nfin=2
nup4_p0 up_s4 up_s3 vdd vdd pmos_lvt l=20n nfin=2
nup4_p1 up_s4 clearb vdd vdd pmos_lvt l=20n nfin=2
nup4_n0 up_s4 up_s3 up4_s0 vss nmos_lvt l=20n nfin=2
nup4_n1 up4_s0 clearb vss vss nmos_lvt l=20n nfin=2
nupq_p0 up_q up_s2 vdd vdd pmos_lvt l=20n nfin=2
nupq_p1 up_q up_qb vdd vdd pmos_lvt l=20n nfin=2
nupq_n0 up_q up_s2 upq_s0 vss nmos_lvt l=20n nfin=2
nupq_n1 upq_s0 up_qb vss vss nmos_lvt l=20n nfin=2
nupqb_p0 up_qb up_q vdd vdd pmos_lvt l=20n nfin=2
nupqb_p1 up_qb clearb vdd vdd pmos_lvt l=20n nfin=2
nupqb_p2 up_qb up_s3 vdd vdd pmos_lvt l=20n nfin=2
nupqb_n0 up_qb up_q upqb_s0 vss nmos_lvt l=20n nfin=2
nupqb_n1 upqb_s0 clearb upqb_s1 vss nmos_lvt l=20n nfin=2
nupqb_n2 upqb_s1 up_s3 vss vss nmos_lvt l=20n nfin=2

* DN FLIP-FLOP
* Logic, two fins ample at 300 MHz
ndn1_p0 dn_s1 dn_s4 vdd vdd pmos_lvt l=20n nfin=2
ndn1_p1 dn_s1 dn_s2 vdd vdd pmos_lvt l=20n nfin=2
ndn1_n0 dn_s1 dn_s4 dn1_s0 vss nmos_lvt l=20n nfin=2
ndn1_n1 dn1_s0 dn_s2 vss vss nmos_lvt l=20n nfin=2
ndn2_p0 dn_s2 dn_s1 vdd vdd pmos_lvt l=20n nfin=2
ndn2_p1 dn_s2 clearb vdd vdd pmos_lvt l=20n nfin=2
ndn2_p2 dn_s2 fb vdd vdd pmos_lvt l=20n nfin=2
ndn2_n0 dn_s2 dn_s1 dn2_s0 vss nmos_lvt l=20n nfin=2
ndn2_n1 dn2_s0 clearb dn2_s1 vss nmos_lvt l=20n nfin=2
ndn2_n2 dn2_s1 fb vss vss nmos_lvt l=20n nfin=2
ndn3_p0 dn_s3 dn_s2 vdd vdd pmos_lvt l=20n nfin=2
ndn3_p1 dn_s3 fb vdd vdd pmos_lvt l=20n nfin=2
ndn3_p2 dn_s3 dn_s4 vdd vdd pmos_lvt l=20n nfin=2
ndn3_n0 dn_s3 dn_s2 dn3_s0 vss nmos_lvt l=20n nfin=2
ndn3_n1 dn3_s0 fb dn3_s1 vss nmos_lvt l=20n nfin=2
ndn3_n2 dn3_s1 dn_s4 vss vss nmos_lvt l=20n nfin=2
ndn4_p0 dn_s4 dn_s3 vdd vdd pmos_lvt l=20n nfin=2
ndn4_p1 dn_s4 clearb vdd vdd pmos_lvt l=20n nfin=2
ndn4_n0 dn_s4 dn_s3 dn4_s0 vss nmos_lvt l=20n nfin=2
ndn4_n1 dn4_s0 clearb vss vss nmos_lvt l=20n nfin=2
ndnq_p0 dn_q dn_s2 vdd vdd pmos_lvt l=20n nfin=2
ndnq_p1 dn_q dn_qb vdd vdd pmos_lvt l=20n nfin=2
ndnq_n0 dn_q dn_s2 dnq_s0 vss nmos_lvt l=20n nfin=2
ndnq_n1 dnq_s0 dn_qb vss vss nmos_lvt l=20n nfin=2
ndnqb_p0 dn_qb dn_q vdd vdd pmos_lvt l=20n nfin=2
ndnqb_p1 dn_qb clearb vdd vdd pmos_lvt l=20n nfin=2
ndnqb_p2 dn_qb dn_s3 vdd vdd pmos_lvt l=20n nfin=2
ndnqb_n0 dn_qb dn_q dnqb_s0 vss nmos_lvt l=20n nfin=2
ndnqb_n1 dnqb_s0 clearb dnqb_s1 vss nmos_lvt l=20n nfin=2
ndnqb_n2 dnqb_s1 dn_s3 vss vss nmos_lvt l=20n nfin=2

* RESET PATH
* Four inverters, two of them stacked, hold the reset back by about 50 ps so that both
* pump branches switch fully on before they are cleared, which removes the dead zone.
* Logic, two fins ample at 300 MHz
nrst_p0 both up_q vdd vdd pmos_lvt l=20n nfin=2
nrst_p1 both dn_q vdd vdd pmos_lvt l=20n nfin=2
nrst_n0 both up_q rst_s0 vss nmos_lvt l=20n nfin=2
nrst_n1 rst_s0 dn_q vss vss nmos_lvt l=20n nfin=2
* Stacked single fins, part of the reset delay
ndelay1_p0 delay1_pm both vdd vdd pmos_rvt l=20n nfin=1
ndelay1_p1 delay1 both delay1_pm vdd pmos_rvt l=20n nfin=1
ndelay1_n0 delay1 both delay1_nm vss nmos_rvt l=20n nfin=1
ndelay1_n1 delay1_nm both vss vss nmos_rvt l=20n nfin=1
ndelay2_p0 delay2_pm delay1 vdd vdd pmos_rvt l=20n nfin=1
ndelay2_p1 delay2 delay1 delay2_pm vdd pmos_rvt l=20n nfin=1
ndelay2_n0 delay2 delay1 delay2_nm vss nmos_rvt l=20n nfin=1
ndelay2_n1 delay2_nm delay1 vss vss nmos_rvt l=20n nfin=1
* One fin, part of the reset delay
ndelay3_p delay3 delay2 vdd vdd pmos_rvt l=20n nfin=1
ndelay3_n delay3 delay2 vss vss nmos_rvt l=20n nfin=1
ndelay4_p clearb delay3 vdd vdd pmos_rvt l=20n nfin=1
ndelay4_n clearb delay3 vss vss nmos_rvt l=20n nfin=1

* UP OUTPUTS
* The inverted output goes through an always-on pass gate in place of a second
* inverter, so up and upb switch within a few ps of each other. The up drivers pull
* up harder than down, and the dn drivers the reverse, so that the NMOS and PMOS
* steering pairs each cross with both switches on and the current never stops.
* Sized to the next stage
nupa_p up_x up_q vdd vdd pmos_lvt l=20n nfin=2
nupa_n up_x up_q vss vss nmos_lvt l=20n nfin=2
* Skewed so the pump switches make before break
nupb_p up up_x vdd vdd pmos_lvt l=20n nfin=4
nupb_n up up_x vss vss nmos_lvt l=20n nfin=2
nupc_p up_y up_q vdd vdd pmos_lvt l=20n nfin=4
nupc_n up_y up_q vss vss nmos_lvt l=20n nfin=2
* Matches the second inverter delay
nuppass_n up_y vdd upb vss nmos_rvt l=20n nfin=4
nuppass_p up_y vss upb vdd pmos_rvt l=20n nfin=4

* DN OUTPUTS
* Sized to the next stage
ndna_p dn_x dn_q vdd vdd pmos_lvt l=20n nfin=2
ndna_n dn_x dn_q vss vss nmos_lvt l=20n nfin=2
* Skewed so the pump switches make before break
ndnb_p dn dn_x vdd vdd pmos_lvt l=20n nfin=2
ndnb_n dn dn_x vss vss nmos_lvt l=20n nfin=4
ndnc_p dn_y dn_q vdd vdd pmos_lvt l=20n nfin=2
ndnc_n dn_y dn_q vss vss nmos_lvt l=20n nfin=4
* Matches the second inverter delay
ndnpass_n dn_y vdd dnb vss nmos_rvt l=20n nfin=4
ndnpass_p dn_y vss dnb vdd pmos_rvt l=20n nfin=4

* WIRES
cw_up1_s0 up1_s0 vss {cwire}
cw_up2_s0 up2_s0 vss {cwire}
cw_up2_s1 up2_s1 vss {cwire}
cw_up3_s0 up3_s0 vss {cwire}
cw_up3_s1 up3_s1 vss {cwire}
cw_up4_s0 up4_s0 vss {cwire}
cw_upq_s0 upq_s0 vss {cwire}
cw_upqb_s0 upqb_s0 vss {cwire}
cw_upqb_s1 upqb_s1 vss {cwire}
cw_up_s1 up_s1 vss {cwire}
cw_up_s2 up_s2 vss {cwire}
cw_up_s3 up_s3 vss {cwire}
cw_up_s4 up_s4 vss {cwire}
cw_up_q up_q vss {cwire}
cw_up_qb up_qb vss {cwire}
cw_dn1_s0 dn1_s0 vss {cwire}
cw_dn2_s0 dn2_s0 vss {cwire}
cw_dn2_s1 dn2_s1 vss {cwire}
cw_dn3_s0 dn3_s0 vss {cwire}
cw_dn3_s1 dn3_s1 vss {cwire}
cw_dn4_s0 dn4_s0 vss {cwire}
cw_dnq_s0 dnq_s0 vss {cwire}
cw_dnqb_s0 dnqb_s0 vss {cwire}
cw_dnqb_s1 dnqb_s1 vss {cwire}
cw_dn_s1 dn_s1 vss {cwire}
cw_dn_s2 dn_s2 vss {cwire}
cw_dn_s3 dn_s3 vss {cwire}
cw_dn_s4 dn_s4 vss {cwire}
cw_dn_q dn_q vss {cwire}
cw_dn_qb dn_qb vss {cwire}
cw_rst_s0 rst_s0 vss {cwire}
cw_delay1_pm delay1_pm vss {cwire}
cw_delay1_nm delay1_nm vss {cwire}
cw_delay2_pm delay2_pm vss {cwire}
cw_delay2_nm delay2_nm vss {cwire}
cw_both both vss {cwire}
cw_delay1 delay1 vss {cwire}
cw_delay2 delay2 vss {cwire}
cw_delay3 delay3 vss {cwire}
cw_clearb clearb vss {cwire}
cw_up_x up_x vss {cwire}
cw_up_y up_y vss {cwire}
cw_dn_x dn_x vss {cwire}
cw_dn_y dn_y vss {cwire}
.ends
