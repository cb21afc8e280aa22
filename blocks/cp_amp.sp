.subckt cp_amp inp out ibias vdd vss

* BIAS
nbias_0 ibias ibias bias_m vss nmos_lvt l=20n nfin=4 $ 10 uA diode, stacked like the feed
nbias_1 bias_m ibias vss vss nmos_lvt l=20n nfin=4 $ 10 uA diode, stacked like the feed
nfeed_0 tail_ref ibias feed_m vss nmos_lvt l=20n nfin=8 $ 20 uA into the tail diode
nfeed_1 feed_m ibias vss vss nmos_lvt l=20n nfin=8 $ 20 uA into the tail diode
ntail_diode tail_ref tail_ref vdd vdd pmos_lvt l=20n nfin=16 $ tail reference, low density for headroom
ntail tail tail_ref vdd vdd pmos_lvt l=20n nfin=16 $ 20 uA tail, low density for headroom

* INPUT PAIR
* The pair is slvt and deep in weak inversion so that the tail keeps some drop at 0.45 V in.
ninp mirror inp tail vdd pmos_slvt l=20n nfin=16 $ weak inversion for input range
nfb out out tail vdd pmos_slvt l=20n nfin=16 $ weak inversion for input range

* MIRROR LOAD
nload_d0 mirror mirror load_dm vss nmos_slvt l=20n nfin=8 $ stacked for gain
nload_d1 load_dm mirror vss vss nmos_slvt l=20n nfin=8 $ stacked for gain
nload_o0 out mirror load_om vss nmos_slvt l=20n nfin=8 $ stacked for gain
nload_o1 load_om mirror vss vss nmos_slvt l=20n nfin=8 $ stacked for gain

* OUTPUT HOLD
* The capacitor sets the dominant pole and absorbs the pump charge that lands on dump
* while the amplifier recovers.
chold out vss {0.5p*cscale}

* WIRES
cw_bias_m bias_m vss {cwire}
cw_feed_m feed_m vss {cwire}
cw_tail_ref tail_ref vss {cwire}
cw_tail tail vss {cwire}
cw_mirror mirror vss {cwire}
cw_load_dm load_dm vss {cwire}
cw_load_om load_om vss {cwire}
.ends
