.subckt cp_amp inp out ibias vdd vss

* BIAS
nbias_0 ibias ibias bias_m vss nmos_lvt l=20n nfin=4 $ 10 uA diode, stacked like the feeds
nbias_1 bias_m ibias vss vss nmos_lvt l=20n nfin=4
nfeed_0 tail_ref ibias feed_m vss nmos_lvt l=20n nfin=8 $ 20 uA into the tail diode
nfeed_1 feed_m ibias vss vss nmos_lvt l=20n nfin=8
ntail_diode tail_ref tail_ref vdd vdd pmos_lvt l=20n nfin=16 $ tail reference, low density for headroom
ntail tail tail_ref vdd vdd pmos_lvt l=20n nfin=16 $ 20 uA tail, low density for headroom
nfeed2_0 source_ref ibias feed2_m vss nmos_lvt l=20n nfin=4 $ 10 uA into the output source diode
nfeed2_1 feed2_m ibias vss vss nmos_lvt l=20n nfin=4
nsource_diode_0 source_ref source_ref source_diode_m0 vdd pmos_lvt l=20n nfin=8 $ stacked like the output source
nsource_diode_1 source_diode_m0 source_ref source_diode_m1 vdd pmos_lvt l=20n nfin=8
nsource_diode_2 source_diode_m1 source_ref vdd vdd pmos_lvt l=20n nfin=8

* INPUT STAGE
* The pair is slvt and weakly inverted so that the tail keeps some drop at 0.45 V in. Its
* stacks of three raise the first stage's gain.
nfb_0 mirror out fb_m0 vdd pmos_slvt l=20n nfin=16 $ feedback side, on the diode
nfb_1 fb_m0 out fb_m1 vdd pmos_slvt l=20n nfin=16
nfb_2 fb_m1 out tail vdd pmos_slvt l=20n nfin=16
ninp_0 first inp inp_m0 vdd pmos_slvt l=20n nfin=16 $ matches the feedback side
ninp_1 inp_m0 inp inp_m1 vdd pmos_slvt l=20n nfin=16
ninp_2 inp_m1 inp tail vdd pmos_slvt l=20n nfin=16
nload_d0 mirror mirror load_dm0 vss nmos_slvt l=20n nfin=8 $ mirror load, 10 uA
nload_d1 load_dm0 mirror load_dm1 vss nmos_slvt l=20n nfin=8
nload_d2 load_dm1 mirror vss vss nmos_slvt l=20n nfin=8
nload_o0 first mirror load_om0 vss nmos_slvt l=20n nfin=8
nload_o1 load_om0 mirror load_om1 vss nmos_slvt l=20n nfin=8
nload_o2 load_om1 mirror vss vss nmos_slvt l=20n nfin=8

* OUTPUT STAGE
* The sink has the mirror load's density, so first rests at the diode's voltage and the
* offset stays flat as the output moves. 60 uA keeps the output resistance low enough for
* vctrl to follow a kv step through R1 within the calibration's wait.
nsecond_0 out first second_m0 vss nmos_slvt l=20n nfin=48 $ 60 uA, density of the load
nsecond_1 second_m0 first second_m1 vss nmos_slvt l=20n nfin=48
nsecond_2 second_m1 first vss vss nmos_slvt l=20n nfin=48
nsource_0 out source_ref source_m0 vdd pmos_lvt l=20n nfin=48 $ 60 uA from the source diode
nsource_1 source_m0 source_ref source_m1 vdd pmos_lvt l=20n nfin=48
nsource_2 source_m1 source_ref vdd vdd pmos_lvt l=20n nfin=48

* COMPENSATION AND HOLD
* The hold capacitor also absorbs the pump charge that lands on dump while the amplifier
* recovers.
rzero first comp {3k*rscale}
ccomp comp out {1p*cscale}
chold out vss {0.5p*cscale}

* WIRES
cw_bias_m bias_m vss {cwire}
cw_feed_m feed_m vss {cwire}
cw_feed2_m feed2_m vss {cwire}
cw_tail_ref tail_ref vss {cwire}
cw_tail tail vss {cwire}
cw_source_ref source_ref vss {cwire}
cw_source_diode_m0 source_diode_m0 vss {cwire}
cw_source_diode_m1 source_diode_m1 vss {cwire}
cw_fb_m0 fb_m0 vss {cwire}
cw_fb_m1 fb_m1 vss {cwire}
cw_inp_m0 inp_m0 vss {cwire}
cw_inp_m1 inp_m1 vss {cwire}
cw_mirror mirror vss {cwire}
cw_load_dm0 load_dm0 vss {cwire}
cw_load_dm1 load_dm1 vss {cwire}
cw_load_om0 load_om0 vss {cwire}
cw_load_om1 load_om1 vss {cwire}
cw_first first vss {cwire}
cw_comp comp vss {cwire}
cw_second_m0 second_m0 vss {cwire}
cw_second_m1 second_m1 vss {cwire}
cw_source_m0 source_m0 vss {cwire}
cw_source_m1 source_m1 vss {cwire}
.ends
