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
npu2 pu1 nbias pu2 vdd pmos_rvt l=20n nfin=1 $ stack
npu3 pu2 nbias kick vdd pmos_rvt l=20n nfin=1 $ stack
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
ninv_n startb start vss vss nmos_rvt l=20n nfin=1 $ local inverter for startb
ninv_p startb start vdd vdd pmos_rvt l=20n nfin=1 $ local inverter for startb
cw_startb startb vss {cwire}
cw_boostn boostn vss {cwire}
cw_boostp boostp vss {cwire}

* MID-RAIL REFERENCE
* kv0 shorts the upper tap for vmid + 60 mV, kv1 the lower tap for vmid - 60 mV.
rtop vdd top_tap {74.75k*rscale} $ with rtop_step sets 0.394 vdd
rtop_step top_tap vmid {31.25k*rscale} $ shorted, vmid rises to 0.48 vdd
rbot_step vmid bot_tap {21.7k*rscale} $ shorted, vmid falls to 0.309 vdd
rbot bot_tap vss {47.3k*rscale}
cmid vmid vss {5p*cscale}
nkv0b_p kv0b kv0 vdd vdd pmos_rvt l=20n nfin=1 $ control inverter, static
nkv0b_n kv0b kv0 vss vss nmos_rvt l=20n nfin=1 $ control inverter, static
nkv_up top_tap kv0b vmid vdd pmos_slvt l=20n nfin=8 $ a few k against 31 k
nkv_down vmid kv1 bot_tap vss nmos_slvt l=20n nfin=8 $ a few k against 22 k
cw_top_tap top_tap vss {cwire}
cw_bot_tap bot_tap vss {cwire}
cw_kv0b kv0b vss {cwire}
.ends
