.subckt bias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss

* CONSTANT-GM CORE
nn1 nbias nbias vss vss nmos_lvt l=20n nfin=2 $ unit diode, 5 uA a fin
nn2 pbias nbias source vss nmos_lvt l=20n nfin=8 $ four times nn1 sets the gm ratio
rs source vss {7.6k*rscale}
np3 pbias pbias vdd vdd pmos_lvt l=20n nfin=4 $ mirror diode
np4 nbias pbias vdd vdd pmos_lvt l=20n nfin=4 $ matches np3
cw_nbias nbias vss {cwire}
cw_pbias pbias vss {cwire}
cw_source source vss {cwire}

* START-UP
npu1 vdd nbias pu1 vdd pmos_rvt l=20n nfin=1 $ weak pull-up stack, about 1 uA when running
* Stack
npu2 pu1 nbias pu2 vdd pmos_rvt l=20n nfin=1
npu3 pu2 nbias kick vdd pmos_rvt l=20n nfin=1
nsense kick nbias vss vss nmos_lvt l=20n nfin=4 $ overpowers the stack once nbias is up
nkick pbias kick nbias vss nmos_lvt l=20n nfin=1 $ injects core current while dead
cw_pu1 pu1 vss {cwire}
cw_pu2 pu2 vss {cwire}
cw_kick kick vss {cwire}

* BIAS OUTPUTS
npcp ibias_cp pbias vdd vdd pmos_lvt l=20n nfin=4 $ 10 uA to the pump
npamp ibias_amp pbias vdd vdd pmos_lvt l=20n nfin=4 $ 10 uA to the amplifier

* HEADER REFERENCE
* The ring header mirrors npref, a pmos_lvt of 8 fins at 40 uA (5 uA a fin).
nnref href nbias vss vss nmos_lvt l=20n nfin=8 $ four times nn1 for 40 uA
npref href href vdd vdd pmos_lvt l=20n nfin=8 $ header reference, 5 uA a fin
cw_href href vss {cwire}

* HEADER FILTER
* The capacitor returns to vdd so that supply noise above the pole leaves the header's
* gate-source voltage alone. While start is high the resistor is shorted and a second
* reference leg doubles the slew. That leg is switched at its gates, not its drains,
* so that both legs keep the same density and vbh does not step when start falls.
rfilt href vbh {500k*rscale}
cfilt vbh vdd {20p*cscale}
nsw_n href start vbh vss nmos_slvt l=20n nfin=8 $ bypass, low resistance near 0.3 V
nsw_p href startb vbh vdd pmos_slvt l=20n nfin=8 $ bypass, other half
nnboost href boostn vss vss nmos_lvt l=20n nfin=8 $ start leg sink, copy of nnref
nnboost_on nbias start boostn vss nmos_slvt l=20n nfin=1 $ gate pass, low voltage side
npboost_on nbias startb boostn vdd pmos_slvt l=20n nfin=1 $ gate pass, other half
nnboost_off boostn startb vss vss nmos_rvt l=20n nfin=1 $ holds the sink off
npboost href boostp vdd vdd pmos_lvt l=20n nfin=8 $ start leg diode, copy of npref
nnbooth_on href start boostp vss nmos_slvt l=20n nfin=1 $ gate pass
npbooth_on href startb boostp vdd pmos_slvt l=20n nfin=1 $ gate pass, other half
npbooth_off boostp start vdd vdd pmos_rvt l=20n nfin=1 $ holds the diode copy off
* Local inverter for startb
ninv_n startb start vss vss nmos_rvt l=20n nfin=1
ninv_p startb start vdd vdd pmos_rvt l=20n nfin=1
cw_startb startb vss {cwire}
cw_boostn boostn vss {cwire}
cw_boostp boostp vss {cwire}

* MID-RAIL REFERENCE
* The taps are fixed fractions of vdd and the selected one reaches vmid through a pass gate
* that carries no DC current, so neither the switches nor rscale move the levels.
rtop vdd tap_high {36.5k*rscale} $ 0.479 vdd, 0.335 V
rstep_high tap_high tap_mid {6k*rscale} $ 0.393 vdd, 0.275 V
rstep_low tap_mid tap_low {6k*rscale} $ 0.307 vdd, 0.215 V
rbottom tap_low vss {21.5k*rscale}
cmid vmid vss {0.2p*cscale}

* TAP SELECT
* kv0 picks the upper tap and kv1 the lower one. kv = 11 is not used, and gives a level
* between the two.
nkv0b_p kv0b kv0 vdd vdd pmos_rvt l=20n nfin=1 $ local inverters, static
nkv0b_n kv0b kv0 vss vss nmos_rvt l=20n nfin=1
nkv1b_p kv1b kv1 vdd vdd pmos_rvt l=20n nfin=1
nkv1b_n kv1b kv1 vss vss nmos_rvt l=20n nfin=1
nnor_p0 nor_m kv0 vdd vdd pmos_rvt l=20n nfin=2 $ NOR picks the middle tap
nnor_p1 midsel kv1 nor_m vdd pmos_rvt l=20n nfin=2
nnor_n0 midsel kv0 vss vss nmos_rvt l=20n nfin=1
nnor_n1 midsel kv1 vss vss nmos_rvt l=20n nfin=1
nmidselb_p midselb midsel vdd vdd pmos_rvt l=20n nfin=1
nmidselb_n midselb midsel vss vss nmos_rvt l=20n nfin=1
nhigh_n tap_high kv0 vmid vss nmos_slvt l=20n nfin=2 $ pass gates, no DC current
nhigh_p tap_high kv0b vmid vdd pmos_slvt l=20n nfin=2
nmid_n tap_mid midsel vmid vss nmos_slvt l=20n nfin=2
nmid_p tap_mid midselb vmid vdd pmos_slvt l=20n nfin=2
nlow_n tap_low kv1 vmid vss nmos_slvt l=20n nfin=2
nlow_p tap_low kv1b vmid vdd pmos_slvt l=20n nfin=2
cw_tap_high tap_high vss {cwire}
cw_tap_mid tap_mid vss {cwire}
cw_tap_low tap_low vss {cwire}
cw_kv0b kv0b vss {cwire}
cw_kv1b kv1b vss {cwire}
cw_nor_m nor_m vss {cwire}
cw_midsel midsel vss {cwire}
cw_midselb midselb vss {cwire}
.ends
