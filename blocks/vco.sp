.subckt vco vctrl vbh start hr0 hr1 b0 b1 b2 b3 clk vdd vss

* RING
xring vctrl vbh start hr0 hr1 outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3 vdd vss ring

* BAND LOADS
xload_p0 outp0 b0 b1 b2 b3 vss loadbank
xload_p1 outp1 b0 b1 b2 b3 vss loadbank
xload_p2 outp2 b0 b1 b2 b3 vss loadbank
xload_p3 outp3 b0 b1 b2 b3 vss loadbank
xload_n0 outn0 b0 b1 b2 b3 vss loadbank
xload_n1 outn1 b0 b1 b2 b3 vss loadbank
xload_n2 outn2 b0 b1 b2 b3 vss loadbank
xload_n3 outn3 b0 b1 b2 b3 vss loadbank

* BUFFER
* Stage 2 is tapped because stage 0 carries the start devices.
xbuf outp2 outn2 clk vdd vss ringbuf

* WIRES
cw_outp0 outp0 vss {cwire}
cw_outp1 outp1 vss {cwire}
cw_outp2 outp2 vss {cwire}
cw_outp3 outp3 vss {cwire}
cw_outn0 outn0 vss {cwire}
cw_outn1 outn1 vss {cwire}
cw_outn2 outn2 vss {cwire}
cw_outn3 outn3 vss {cwire}
.ends
