.subckt bias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss

* CONSTANT-GM CORE
* Two copies of the first build's core in parallel, 20 uA. The pair's threshold error works
* against I rs alone, so nn1 and nn2 are stacks at the first build's density.
nn1_0 nbias nbias n1_m0 vss nmos_lvt l=20n nfin=32 $ 8 deep at 5 uA an equivalent fin, 0.94 mV
nn1_1 n1_m0 nbias n1_m1 vss nmos_lvt l=20n nfin=32
nn1_2 n1_m1 nbias n1_m2 vss nmos_lvt l=20n nfin=32
nn1_3 n1_m2 nbias n1_m3 vss nmos_lvt l=20n nfin=32
nn1_4 n1_m3 nbias n1_m4 vss nmos_lvt l=20n nfin=32
nn1_5 n1_m4 nbias n1_m5 vss nmos_lvt l=20n nfin=32
nn1_6 n1_m5 nbias n1_m6 vss nmos_lvt l=20n nfin=32
nn1_7 n1_m6 nbias vss vss nmos_lvt l=20n nfin=32
nn2_0 pbias nbias n2_m0 vss nmos_lvt l=20n nfin=128 $ four times nn1, 0.47 mV
nn2_1 n2_m0 nbias n2_m1 vss nmos_lvt l=20n nfin=128
nn2_2 n2_m1 nbias n2_m2 vss nmos_lvt l=20n nfin=128
nn2_3 n2_m2 nbias n2_m3 vss nmos_lvt l=20n nfin=128
nn2_4 n2_m3 nbias n2_m4 vss nmos_lvt l=20n nfin=128
nn2_5 n2_m4 nbias n2_m5 vss nmos_lvt l=20n nfin=128
nn2_6 n2_m5 nbias n2_m6 vss nmos_lvt l=20n nfin=128
nn2_7 n2_m6 nbias source vss nmos_lvt l=20n nfin=128
rs source vss {3.8k*rscale}
* Mirror, 0.12 V across each source resistor
np3 pbias pbias p3_source vdd pmos_lvt l=20n nfin=128
np4 nbias pbias p4_source vdd pmos_lvt l=20n nfin=128
rp3 vdd p3_source {6k*rscale}
rp4 vdd p4_source {6k*rscale}

* START-UP
rpull vdd kick {700k*rscale} $ about 1 uA once the core runs
nsense kick nbias vss vss nmos_lvt l=20n nfin=4 $ overpowers rpull once nbias is up
nkick pbias kick nbias vss nmos_lvt l=20n nfin=1 $ injects core current while dead

* PUMP REFERENCE
* The amplifier holds rref at tap_mid, 0.393 of vdd, so the pump and amplifier currents follow
* vdd / R. Each PMOS has 0.2 V across its source resistor, which the threshold error of a
* weakly inverted 128-fin device (1.3 mV) moves by about 0.6%, and which keeps gate low enough
* for the amplifier to reach at slow_hot. rvt lowers gate further for the same reason.
rref rref vss {28.45k*rscale}
nref rref gate ref_source vdd pmos_rvt l=20n nfin=128 $ 10 uA into rref
ncp ibias_cp gate cp_source vdd pmos_rvt l=20n nfin=128 $ copy, 10 uA to the pump
namp ibias_amp gate amp_source vdd pmos_rvt l=20n nfin=128 $ copy, 10 uA to the amplifier
rref_source vdd ref_source {20k*rscale}
rcp_source vdd cp_source {20k*rscale}
ramp_source vdd amp_source {20k*rscale}

* Reference amplifier
nrtail rtail pbias rtail_source vdd pmos_lvt l=20n nfin=4 $ 5 to 10 uA, little drop for the pair's headroom at slow_hot
rrtail vdd rtail_source {3k*rscale}
* Pair two deep for output resistance, 0.77 mV. rvt lifts rtail, and with it the
* highest level that gate reaches, above the level that nref needs at slow_hot.
nrinp_0 rdrain rref rinp_m0 vdd pmos_rvt l=20n nfin=192
nrinp_1 rinp_m0 rref rtail vdd pmos_rvt l=20n nfin=192
nrinn_0 gate tap_mid rinn_m0 vdd pmos_rvt l=20n nfin=192
nrinn_1 rinn_m0 tap_mid rtail vdd pmos_rvt l=20n nfin=192
* rbalance lifts the diode side's drain toward the level of gate, which removes most of the
* systematic offset of this single stage.
rbalance rdrain rmirror {33k*rscale}
* Mirror load with 60 mV across each source resistor, which halves its share of the offset
nrload_d rmirror rmirror rload_dsource vss nmos_lvt l=20n nfin=64
nrload_o gate rmirror rload_osource vss nmos_lvt l=20n nfin=64
rrload_d rload_dsource vss {12k*rscale}
rrload_o rload_osource vss {12k*rscale}
ccomp gate vdd {1p*cscale} $ dominant pole, returned to vdd like the gate

* HEADER REFERENCE
* nnref copies nn2 at twice its current with about half of rs, so 76 mV of degeneration covers its
* threshold error. npref sets vbh itself, and only its area helps: five deep at the first build's
* density of 5 uA an equivalent fin.
nnref_0 href nbias nref_m0 vss nmos_lvt l=20n nfin=96 $ 40 uA, equivalent 32 fins at nn2's density, 0.88 mV
nnref_1 nref_m0 nbias nref_m1 vss nmos_lvt l=20n nfin=96
nnref_2 nref_m1 nbias nref_source vss nmos_lvt l=20n nfin=96
rnref nref_source vss {1.98k*rscale}
npref_0 href href pref_m0 vdd pmos_lvt l=20n nfin=40 $ header reference, 1.06 mV
npref_1 pref_m0 href pref_m1 vdd pmos_lvt l=20n nfin=40
npref_2 pref_m1 href pref_m2 vdd pmos_lvt l=20n nfin=40
npref_3 pref_m2 href pref_m3 vdd pmos_lvt l=20n nfin=40
npref_4 pref_m3 href vdd vdd pmos_lvt l=20n nfin=40

* HEADER FILTER
* The capacitor returns to vdd so that supply noise above the pole leaves the header's
* gate-source voltage alone. While start is high the resistor is shorted and a second
* reference leg doubles the slew. That leg is switched at its gates, not its drains,
* so that both legs keep the same density and vbh does not step when start falls.
rfilt href vbh {500k*rscale}
cfilt vbh vdd {20p*cscale}
nsw_n href start vbh vss nmos_slvt l=20n nfin=8 $ bypass, low resistance near 0.3 V
nsw_p href startb vbh vdd pmos_slvt l=20n nfin=8 $ bypass, other half
nnboost_0 href boostn nboost_m0 vss nmos_lvt l=20n nfin=64 $ start leg sink, nnref's density two deep
nnboost_1 nboost_m0 boostn nboost_source vss nmos_lvt l=20n nfin=64
rnboost nboost_source vss {1.98k*rscale}
nnboost_on nbias start boostn vss nmos_slvt l=20n nfin=1 $ gate pass, nbias is low
nnboost_off boostn startb vss vss nmos_rvt l=20n nfin=1 $ holds the sink off
npboost_0 href boostp pboost_m0 vdd pmos_lvt l=20n nfin=32 $ start leg diode, npref's density four deep
npboost_1 pboost_m0 boostp pboost_m1 vdd pmos_lvt l=20n nfin=32
npboost_2 pboost_m1 boostp pboost_m2 vdd pmos_lvt l=20n nfin=32
npboost_3 pboost_m2 boostp vdd vdd pmos_lvt l=20n nfin=32
npbooth_on href startb boostp vdd pmos_slvt l=20n nfin=1 $ gate pass, href is high
npbooth_off boostp start vdd vdd pmos_rvt l=20n nfin=1 $ holds the diode copy off
* Local inverter for startb
ninv_n startb start vss vss nmos_rvt l=20n nfin=1
ninv_p startb start vdd vdd pmos_rvt l=20n nfin=1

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
* between the two. Every tap is below 0.36 V, so NMOS passes alone reach it.
nnor_p0 nor_m kv0 vdd vdd pmos_rvt l=20n nfin=2 $ NOR picks the middle tap
nnor_p1 midsel kv1 nor_m vdd pmos_rvt l=20n nfin=2
nnor_n0 midsel kv0 vss vss nmos_rvt l=20n nfin=1
nnor_n1 midsel kv1 vss vss nmos_rvt l=20n nfin=1
nhigh tap_high kv0 vmid vss nmos_slvt l=20n nfin=2 $ pass gates, no DC current
nmid tap_mid midsel vmid vss nmos_slvt l=20n nfin=2
nlow tap_low kv1 vmid vss nmos_slvt l=20n nfin=2

* WIRES
cw_n1_m0 n1_m0 vss {cwire}
cw_n1_m1 n1_m1 vss {cwire}
cw_n1_m2 n1_m2 vss {cwire}
cw_n1_m3 n1_m3 vss {cwire}
cw_n1_m4 n1_m4 vss {cwire}
cw_n1_m5 n1_m5 vss {cwire}
cw_n1_m6 n1_m6 vss {cwire}
cw_n2_m0 n2_m0 vss {cwire}
cw_n2_m1 n2_m1 vss {cwire}
cw_n2_m2 n2_m2 vss {cwire}
cw_n2_m3 n2_m3 vss {cwire}
cw_n2_m4 n2_m4 vss {cwire}
cw_n2_m5 n2_m5 vss {cwire}
cw_n2_m6 n2_m6 vss {cwire}
cw_nbias nbias vss {cwire}
cw_pbias pbias vss {cwire}
cw_source source vss {cwire}
cw_p3_source p3_source vss {cwire}
cw_p4_source p4_source vss {cwire}
cw_kick kick vss {cwire}
cw_ref_source ref_source vss {cwire}
cw_cp_source cp_source vss {cwire}
cw_amp_source amp_source vss {cwire}
cw_rtail_source rtail_source vss {cwire}
cw_rload_dsource rload_dsource vss {cwire}
cw_rload_osource rload_osource vss {cwire}
cw_rref rref vss {cwire}
cw_gate gate vss {cwire}
cw_rtail rtail vss {cwire}
cw_rmirror rmirror vss {cwire}
cw_rdrain rdrain vss {cwire}
cw_rinp_m0 rinp_m0 vss {cwire}
cw_rinn_m0 rinn_m0 vss {cwire}
cw_nref_m0 nref_m0 vss {cwire}
cw_nref_m1 nref_m1 vss {cwire}
cw_pref_m0 pref_m0 vss {cwire}
cw_pref_m1 pref_m1 vss {cwire}
cw_pref_m2 pref_m2 vss {cwire}
cw_pref_m3 pref_m3 vss {cwire}
cw_href href vss {cwire}
cw_nref_source nref_source vss {cwire}
cw_nboost_m0 nboost_m0 vss {cwire}
cw_pboost_m0 pboost_m0 vss {cwire}
cw_pboost_m1 pboost_m1 vss {cwire}
cw_pboost_m2 pboost_m2 vss {cwire}
cw_startb startb vss {cwire}
cw_boostn boostn vss {cwire}
cw_boostp boostp vss {cwire}
cw_nboost_source nboost_source vss {cwire}
cw_tap_high tap_high vss {cwire}
cw_tap_mid tap_mid vss {cwire}
cw_tap_low tap_low vss {cwire}
cw_nor_m nor_m vss {cwire}
cw_midsel midsel vss {cwire}
.ends
