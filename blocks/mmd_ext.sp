.subckt mmd_ext p4 out2 out3 mod3 mod2 clk3 mod_in2 fb vdd vss

* INPUT INVERTERS
* Static control
np4_p p4_b p4 vdd vdd pmos_rvt l=20n nfin=1
np4_n p4_b p4 vss vss nmos_rvt l=20n nfin=1
* Last cell runs at a quarter of the input rate or less
nout3_p out3_b out3 vdd vdd pmos_rvt l=20n nfin=1
nout3_n out3_b out3 vss vss nmos_rvt l=20n nfin=1
nmod3_p mod3_b mod3 vdd vdd pmos_rvt l=20n nfin=1
nmod3_n mod3_b mod3 vss vss nmos_rvt l=20n nfin=1
* Clocks the latch and the gate of the last cell
nout2_p out2_b out2 vdd vdd pmos_rvt l=20n nfin=2
nout2_n out2_b out2 vss vss nmos_rvt l=20n nfin=2

* CLOCK ENABLE
* The last cell is clocked unless p4 is low and it already sits in its start-of-count state
* (out3 low, mod3 high), so a bypassed cell is parked there whatever state it woke up in.
* Slow static path
nenable_p1 enable p4_b vdd vdd pmos_rvt l=20n nfin=1
nenable_p2 enable out3_b vdd vdd pmos_rvt l=20n nfin=1
nenable_p3 enable mod3 vdd vdd pmos_rvt l=20n nfin=1
nenable_n1 enable p4_b enable_s1 vss nmos_rvt l=20n nfin=1
nenable_n2 enable_s1 out3_b enable_s2 vss nmos_rvt l=20n nfin=1
nenable_n3 enable_s2 mod3 vss vss nmos_rvt l=20n nfin=1

* ENABLE LATCH, TRANSPARENT WHILE OUT2 IS LOW
* Small pass gate
nlatch_tn enable out2_b latch vss nmos_rvt l=20n nfin=1
nlatch_tp enable out2 latch vdd pmos_rvt l=20n nfin=1
* Drives the clock gate only
nlatch_p1 latch_b latch vdd vdd pmos_rvt l=20n nfin=1
nlatch_n1 latch_b latch vss vss nmos_rvt l=20n nfin=1
* Feedback while out2 is high
nlatch_p2 latch_k1 latch_b vdd vdd pmos_rvt l=20n nfin=1
nlatch_p3 latch out2_b latch_k1 vdd pmos_rvt l=20n nfin=1
nlatch_n2 latch out2 latch_k2 vss nmos_rvt l=20n nfin=1
nlatch_n3 latch_k2 latch_b vss vss nmos_rvt l=20n nfin=1

* CLOCK GATE, CLK3 = OUT2 AND LATCH
* Two-high stack drives the clock of the last cell
nclk3_p1 clk3_s1 out2_b vdd vdd pmos_rvt l=20n nfin=3
nclk3_p2 clk3 latch_b clk3_s1 vdd pmos_rvt l=20n nfin=3
* Parallel pull-down is strong enough
nclk3_n1 clk3 out2_b vss vss nmos_rvt l=20n nfin=1
nclk3_n2 clk3 latch_b vss vss nmos_rvt l=20n nfin=1

* MODULUS INPUT OF THE THIRD CELL, MOD_IN2 = MOD3 OR NOT P4
* Third cell samples it a full cycle later
nmod_in2_p1 mod_in2 mod3_b vdd vdd pmos_rvt l=20n nfin=1
nmod_in2_p2 mod_in2 p4 vdd vdd pmos_rvt l=20n nfin=1
nmod_in2_n1 mod_in2 mod3_b mod_in2_s1 vss nmos_rvt l=20n nfin=1
nmod_in2_n2 mod_in2_s1 p4 vss vss nmos_rvt l=20n nfin=1

* FEEDBACK BUFFER
* Light load on the modulus line
nfb_p1 fb_b mod2 vdd vdd pmos_rvt l=20n nfin=1
nfb_n1 fb_b mod2 vss vss nmos_rvt l=20n nfin=1
* Drives the detector, the p register and wire
nfb_p2 fb fb_b vdd vdd pmos_rvt l=20n nfin=4
nfb_n2 fb fb_b vss vss nmos_rvt l=20n nfin=4

* WIRE LOADS
cw_p4_b p4_b vss {cwire}
cw_out3_b out3_b vss {cwire}
cw_mod3_b mod3_b vss {cwire}
cw_out2_b out2_b vss {cwire}
cw_enable enable vss {cwire}
cw_enable_s1 enable_s1 vss {cwire}
cw_enable_s2 enable_s2 vss {cwire}
cw_latch latch vss {cwire}
cw_latch_b latch_b vss {cwire}
cw_latch_k1 latch_k1 vss {cwire}
cw_latch_k2 latch_k2 vss {cwire}
cw_clk3_s1 clk3_s1 vss {cwire}
cw_mod_in2_s1 mod_in2_s1 vss {cwire}
cw_fb_b fb_b vss {cwire}

.ends mmd_ext
