.subckt mmd clk p0 p1 p2 p3 p4 fb clk4 vdd vss

* 2/3 CELL CHAIN
xcell0 clk mod1 p0 mod0 out0 vdd vss div23
xcell1 out0 mod2 p1 mod1 clk4 vdd vss div23
xcell2 clk4 mod_in2 p2 mod2 out2 vdd vss div23
xcell3 clk3 vdd p3 mod3 out3 vdd vss div23

* RANGE EXTENSION
xext p4 out2 out3 mod3 mod2 clk3 mod_in2 fb vdd vss mmd_ext

* WIRE LOADS
cw_mod0 mod0 vss {cwire}
cw_mod1 mod1 vss {cwire}
cw_mod2 mod2 vss {cwire}
cw_mod3 mod3 vss {cwire}
cw_mod_in2 mod_in2 vss {cwire}
cw_out0 out0 vss {cwire}
cw_out2 out2 vss {cwire}
cw_out3 out3 vss {cwire}
cw_clk3 clk3 vss {cwire}

.ends mmd
