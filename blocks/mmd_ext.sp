.subckt mmd_ext p4 out2 out3 mod3 mod2 clk3 mod_in2 fb vdd vss

* INPUT INVERTERS
np4_p p4_b p4 vdd vdd pmos_rvt l=20n nfin=1 $ static control
np4_n p4_b p4 vss vss nmos_rvt l=20n nfin=1 $ static control
nout3_p out3_b out3 vdd vdd pmos_rvt l=20n nfin=1 $ last cell runs at a quarter of the input rate or less
nout3_n out3_b out3 vss vss nmos_rvt l=20n nfin=1 $ last cell runs at a quarter of the input rate or less
nmod3_p mod3_b mod3 vdd vdd pmos_rvt l=20n nfin=1 $ last cell runs at a quarter of the input rate or less
nmod3_n mod3_b mod3 vss vss nmos_rvt l=20n nfin=1 $ last cell runs at a quarter of the input rate or less
nout2_p out2_b out2 vdd vdd pmos_rvt l=20n nfin=2 $ clocks the latch and the gate of the last cell
nout2_n out2_b out2 vss vss nmos_rvt l=20n nfin=2 $ clocks the latch and the gate of the last cell

* CLOCK ENABLE
* The last cell is clocked unless p4 is low and it already sits in its start-of-count state
* (out3 low, mod3 high), so a bypassed cell is parked there whatever state it woke up in.
nenable_p1 enable p4_b vdd vdd pmos_rvt l=20n nfin=1 $ slow static path
nenable_p2 enable out3_b vdd vdd pmos_rvt l=20n nfin=1 $ slow static path
nenable_p3 enable mod3 vdd vdd pmos_rvt l=20n nfin=1 $ slow static path
nenable_n1 enable p4_b enable_s1 vss nmos_rvt l=20n nfin=1 $ slow static path
nenable_n2 enable_s1 out3_b enable_s2 vss nmos_rvt l=20n nfin=1 $ slow static path
nenable_n3 enable_s2 mod3 vss vss nmos_rvt l=20n nfin=1 $ slow static path

* ENABLE LATCH, TRANSPARENT WHILE OUT2 IS LOW
nlatch_tn enable out2_b latch vss nmos_rvt l=20n nfin=1 $ small pass gate
nlatch_tp enable out2 latch vdd pmos_rvt l=20n nfin=1 $ small pass gate
nlatch_p1 latch_b latch vdd vdd pmos_rvt l=20n nfin=1 $ drives the clock gate only
nlatch_n1 latch_b latch vss vss nmos_rvt l=20n nfin=1 $ drives the clock gate only
nlatch_p2 latch_k1 latch_b vdd vdd pmos_rvt l=20n nfin=1 $ feedback while out2 is high
nlatch_p3 latch out2_b latch_k1 vdd pmos_rvt l=20n nfin=1 $ feedback while out2 is high
nlatch_n2 latch out2 latch_k2 vss nmos_rvt l=20n nfin=1 $ feedback while out2 is high
nlatch_n3 latch_k2 latch_b vss vss nmos_rvt l=20n nfin=1 $ feedback while out2 is high

* CLOCK GATE, CLK3 = OUT2 AND LATCH
nclk3_p1 clk3_s1 out2_b vdd vdd pmos_rvt l=20n nfin=3 $ two-high stack drives the clock of the last cell
nclk3_p2 clk3 latch_b clk3_s1 vdd pmos_rvt l=20n nfin=3 $ two-high stack drives the clock of the last cell
nclk3_n1 clk3 out2_b vss vss nmos_rvt l=20n nfin=1 $ parallel pull-down is strong enough
nclk3_n2 clk3 latch_b vss vss nmos_rvt l=20n nfin=1 $ parallel pull-down is strong enough

* MODULUS INPUT OF THE THIRD CELL, MOD_IN2 = MOD3 OR NOT P4
nmod_in2_p1 mod_in2 mod3_b vdd vdd pmos_rvt l=20n nfin=1 $ third cell samples it a full cycle later
nmod_in2_p2 mod_in2 p4 vdd vdd pmos_rvt l=20n nfin=1 $ third cell samples it a full cycle later
nmod_in2_n1 mod_in2 mod3_b mod_in2_s1 vss nmos_rvt l=20n nfin=1 $ third cell samples it a full cycle later
nmod_in2_n2 mod_in2_s1 p4 vss vss nmos_rvt l=20n nfin=1 $ third cell samples it a full cycle later

* FEEDBACK BUFFER
nfb_p1 fb_b mod2 vdd vdd pmos_rvt l=20n nfin=1 $ light load on the modulus line
nfb_n1 fb_b mod2 vss vss nmos_rvt l=20n nfin=1 $ light load on the modulus line
nfb_p2 fb fb_b vdd vdd pmos_rvt l=20n nfin=4 $ drives the detector, the p register and wire
nfb_n2 fb fb_b vss vss nmos_rvt l=20n nfin=4 $ drives the detector, the p register and wire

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
