.subckt lpf in out vss

* ZERO AND FIRST POLE
c2 in vss {0.3p*cscale}
r1 in zero {8.5k*rscale}
c1 zero vss {15p*cscale}

* SECOND POLE
* C3 is kept at the full 0.1 pF because the fine header's gate adds only a few fF.
r3 in out {5k*rscale}
c3 out vss {0.1p*cscale}

* WIRES
cw_zero zero vss {cwire}
.ends
