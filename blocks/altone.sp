.subckt altone ref start cal kv0 kv1 b0 b1 b2 b3 hr0 hr1 icp0 icp1 icp2 icp3 p0 p1 p2 p3 p4
+ code_up0 code_up1 code_up2 code_up3 code_dn0 code_dn1 code_dn2 code_dn3 cmpclk swap
+ clk_out cmpp cmpn fb clk4 vctrl vdd vss

* BIAS
xbias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss bias

* DETECTOR, PUMP AND FILTER
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb cal vmid ibias_cp icp0 icp1 icp2 icp3 vcp dump amp_in vdd vss cp
xamp amp_in dump ibias_amp vdd vss cp_amp
xlpf vcp vctrl vss lpf

* OSCILLATOR
xvco vctrl vbh start hr0 hr1 b0 b1 b2 b3 clk vdd vss vco

* FEEDBACK DIVIDER
xmmd clk p0 p1 p2 p3 p4 fb clk4 vdd vss mmd

* DUTY-CYCLE CORRECTOR
xdcc clk code_up0 code_up1 code_up2 code_up3 code_dn0 code_dn1 code_dn2 code_dn3 cmpclk swap clk_out cmpp cmpn vdd vss dcc

* WIRES
cw_ibias_cp ibias_cp vss {cwire}
cw_ibias_amp ibias_amp vss {cwire}
cw_vbh vbh vss {cwire}
cw_vmid vmid vss {cwire}
cw_up up vss {cwire}
cw_upb upb vss {cwire}
cw_dn dn vss {cwire}
cw_dnb dnb vss {cwire}
cw_vcp vcp vss {cwire}
cw_dump dump vss {cwire}
cw_amp_in amp_in vss {cwire}
cw_clk clk vss {cwire}
.ends
