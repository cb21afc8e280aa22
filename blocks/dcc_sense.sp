.subckt dcc_sense clk sense ref vss vdd

* SENSE FILTER
rsense1 clk sfirst {40k*rscale}
csense1 sfirst vss {100f*cscale}
rsense2 sfirst sense {50k*rscale}
csense2 sense vss {20f*cscale}

* MID-SUPPLY REFERENCE
* The divider and its filter copy the sense network, so supply steps and comparator kickback reach both inputs alike.
rtop vdd rfirst {80k*rscale}
rbottom rfirst vss {80k*rscale}
cref1 rfirst vss {100f*cscale}
rref2 rfirst ref {50k*rscale}
cref2 ref vss {20f*cscale}

* WIRE LOADS
cw_sfirst sfirst vss {cwire}
cw_rfirst rfirst vss {cwire}
.ends
