.subckt cp up upb dn dnb cal vmid ibias icp0 icp1 icp2 icp3 out dump amp_in vdd vss

* CONTROL INVERTERS
* Static, minimum size
ncalb_p calb cal vdd vdd pmos_rvt l=20n nfin=1
ncalb_n calb cal vss vss nmos_rvt l=20n nfin=1
nicp0b_p icp0b icp0 vdd vdd pmos_rvt l=20n nfin=1
nicp0b_n icp0b icp0 vss vss nmos_rvt l=20n nfin=1
nicp1b_p icp1b icp1 vdd vdd pmos_rvt l=20n nfin=1
nicp1b_n icp1b icp1 vss vss nmos_rvt l=20n nfin=1
nicp2b_p icp2b icp2 vdd vdd pmos_rvt l=20n nfin=1
nicp2b_n icp2b icp2 vss vss nmos_rvt l=20n nfin=1
nicp3b_p icp3b icp3 vdd vdd pmos_rvt l=20n nfin=1
nicp3b_n icp3b icp3 vss vss nmos_rvt l=20n nfin=1

* REFERENCE MIRRORS
* Every current device is a wide, weakly inverted stack of two over an ideal source resistor.
* The drop across the resistor sets how far a threshold error moves the current, 0.12 V for the
* input mirror, 0.1 V for the sources and 60 mV for the sinks, which must reach 0.15 V. The
* stacks keep the drain-induced shift low, because diode and copy sit 0.1 to 0.15 V apart at
* their drains, and single devices moved Icp by 8% at slow_hot. The PMOS devices are rvt because
* the segments that are off leak at 125 C, and lvt ones added about 1 uA to Icp there.
ninput_diode_0 ibias ibias input_diode_m vss nmos_lvt l=20n nfin=128 $ 10 uA from the bias
ninput_diode_1 input_diode_m ibias input_source vss nmos_lvt l=20n nfin=128
rinput input_source vss {12k*rscale}
nfeed_0 source_ref ibias feed_m vss nmos_lvt l=20n nfin=384 $ three times the input for matching
nfeed_1 feed_m ibias feed_source vss nmos_lvt l=20n nfin=384
rfeed feed_source vss {4k*rscale}
nsource_diode_0 source_ref source_ref source_diode_m vdd pmos_rvt l=20n nfin=192 $ sets Icp, 30 uA
nsource_diode_1 source_diode_m source_ref source_diode_source vdd pmos_rvt l=20n nfin=192
rsource_diode vdd source_diode_source {3.33k*rscale}

* REPLICA
* A unit source and a unit sink meet at replica through copies of the steering switches.
* The error amplifier moves the sink gates until replica sits at out, so the two pump
* currents match wherever vctrl is in its window. Each switch copy is four eighteenths of a
* steering switch and carries four eighteenths of the code 15 current, so at 90 uA the
* replica reproduces the segments' drain voltages even where the sinks leave saturation.
nreplica_source_0 replica_source_d source_ref replica_source_m vdd pmos_rvt l=20n nfin=128 $ 20 uA, four segment units
nreplica_source_1 replica_source_m source_ref replica_source_source vdd pmos_rvt l=20n nfin=128
rreplica_source vdd replica_source_source {5k*rscale}
nreplica_source_switch replica vss replica_source_d vdd pmos_slvt l=20n nfin=4 $ 4/18 of a source switch, always on
nreplica_sink_switch replica vdd replica_sink_d vss nmos_slvt l=20n nfin=4 $ 4/18 of a sink switch, always on
nreplica_sink_0 replica_sink_d sink_drive replica_sink_m vss nmos_slvt l=20n nfin=128 $ one sink unit
nreplica_sink_1 replica_sink_m sink_drive replica_sink_source vss nmos_slvt l=20n nfin=128
rreplica_sink replica_sink_source vss {3k*rscale}

* ERROR AMPLIFIER
nerror_tail error_tail source_ref error_tail_source vdd pmos_rvt l=20n nfin=16 $ 5 uA from the PMOS reference
rerror_tail vdd error_tail_source {20k*rscale}
* Weak inversion for input range
nerror_inp error_mirror replica error_tail vdd pmos_slvt l=20n nfin=8
nerror_inn sink_drive out error_tail vdd pmos_slvt l=20n nfin=8
* Mirror load
nerror_load_0 error_mirror error_mirror error_load_m0 vss nmos_slvt l=20n nfin=4
nerror_load_1 error_load_m0 error_mirror vss vss nmos_slvt l=20n nfin=4
nerror_out_0 sink_drive error_mirror error_out_m0 vss nmos_slvt l=20n nfin=4
nerror_out_1 error_out_m0 error_mirror vss vss nmos_slvt l=20n nfin=4
rerror_zero sink_drive error_comp {10k*rscale}
cerror_comp error_comp replica {0.2p*cscale}

* GATE BUSES
* cal turns every source off, so that the amplifier alone sets the filter voltage. Every gate pass
* is a single-fin transmission gate with a pull-off device that holds its bus or segment off, and
* none of them carries DC current.
nsink_bus_on_n sink_drive calb sink_bus vss nmos_lvt l=20n nfin=1
nsink_bus_on_p sink_drive cal sink_bus vdd pmos_lvt l=20n nfin=1
nsink_bus_off sink_bus cal vss vss nmos_rvt l=20n nfin=1
nsource_bus_on_n source_ref calb source_bus vss nmos_lvt l=20n nfin=1
nsource_bus_on_p source_ref cal source_bus vdd pmos_lvt l=20n nfin=1
nsource_bus_off source_bus calb vdd vdd pmos_rvt l=20n nfin=1

* SINK SEGMENTS
* Two deep of 32 fins and 12 k for each 5 uA, 60 mV across each resistor
nsink_base_0 sink sink_bus sink_base_m vss nmos_slvt l=20n nfin=96 $ 15 uA base
nsink_base_1 sink_base_m sink_bus sink_base_source vss nmos_slvt l=20n nfin=96
rsink_base sink_base_source vss {4k*rscale}
nsink_gate0_on_n sink_bus icp0 sink_gate0 vss nmos_lvt l=20n nfin=1
nsink_gate0_on_p sink_bus icp0b sink_gate0 vdd pmos_lvt l=20n nfin=1
nsink_gate0_off sink_gate0 icp0b vss vss nmos_rvt l=20n nfin=1
nsink_segment0_0 sink sink_gate0 sink_segment0_m vss nmos_slvt l=20n nfin=32 $ 5 uA for icp0
nsink_segment0_1 sink_segment0_m sink_gate0 sink_segment0_source vss nmos_slvt l=20n nfin=32
rsink_segment0 sink_segment0_source vss {12k*rscale}
nsink_gate1_on_n sink_bus icp1 sink_gate1 vss nmos_lvt l=20n nfin=1
nsink_gate1_on_p sink_bus icp1b sink_gate1 vdd pmos_lvt l=20n nfin=1
nsink_gate1_off sink_gate1 icp1b vss vss nmos_rvt l=20n nfin=1
nsink_segment1_0 sink sink_gate1 sink_segment1_m vss nmos_slvt l=20n nfin=64 $ 10 uA for icp1
nsink_segment1_1 sink_segment1_m sink_gate1 sink_segment1_source vss nmos_slvt l=20n nfin=64
rsink_segment1 sink_segment1_source vss {6k*rscale}
nsink_gate2_on_n sink_bus icp2 sink_gate2 vss nmos_lvt l=20n nfin=1
nsink_gate2_on_p sink_bus icp2b sink_gate2 vdd pmos_lvt l=20n nfin=1
nsink_gate2_off sink_gate2 icp2b vss vss nmos_rvt l=20n nfin=1
nsink_segment2_0 sink sink_gate2 sink_segment2_m vss nmos_slvt l=20n nfin=128 $ 20 uA for icp2
nsink_segment2_1 sink_segment2_m sink_gate2 sink_segment2_source vss nmos_slvt l=20n nfin=128
rsink_segment2 sink_segment2_source vss {3k*rscale}
nsink_gate3_on_n sink_bus icp3 sink_gate3 vss nmos_lvt l=20n nfin=1
nsink_gate3_on_p sink_bus icp3b sink_gate3 vdd pmos_lvt l=20n nfin=1
nsink_gate3_off sink_gate3 icp3b vss vss nmos_rvt l=20n nfin=1
nsink_segment3_0 sink sink_gate3 sink_segment3_m vss nmos_slvt l=20n nfin=256 $ 40 uA for icp3
nsink_segment3_1 sink_segment3_m sink_gate3 sink_segment3_source vss nmos_slvt l=20n nfin=256
rsink_segment3 sink_segment3_source vss {1.5k*rscale}

* SOURCE SEGMENTS
* Two deep of 32 fins and 20 k for each 5 uA, 0.1 V across each resistor
nsource_base_0 source source_bus source_base_m vdd pmos_rvt l=20n nfin=96 $ 15 uA base
nsource_base_1 source_base_m source_bus source_base_source vdd pmos_rvt l=20n nfin=96
rsource_base vdd source_base_source {6.67k*rscale}
nsource_gate0_on_n source_bus icp0 source_gate0 vss nmos_lvt l=20n nfin=1
nsource_gate0_on_p source_bus icp0b source_gate0 vdd pmos_lvt l=20n nfin=1
nsource_gate0_off source_gate0 icp0 vdd vdd pmos_rvt l=20n nfin=1
nsource_segment0_0 source source_gate0 source_segment0_m vdd pmos_rvt l=20n nfin=32 $ 5 uA for icp0
nsource_segment0_1 source_segment0_m source_gate0 source_segment0_source vdd pmos_rvt l=20n nfin=32
rsource_segment0 vdd source_segment0_source {20k*rscale}
nsource_gate1_on_n source_bus icp1 source_gate1 vss nmos_lvt l=20n nfin=1
nsource_gate1_on_p source_bus icp1b source_gate1 vdd pmos_lvt l=20n nfin=1
nsource_gate1_off source_gate1 icp1 vdd vdd pmos_rvt l=20n nfin=1
nsource_segment1_0 source source_gate1 source_segment1_m vdd pmos_rvt l=20n nfin=64 $ 10 uA for icp1
nsource_segment1_1 source_segment1_m source_gate1 source_segment1_source vdd pmos_rvt l=20n nfin=64
rsource_segment1 vdd source_segment1_source {10k*rscale}
nsource_gate2_on_n source_bus icp2 source_gate2 vss nmos_lvt l=20n nfin=1
nsource_gate2_on_p source_bus icp2b source_gate2 vdd pmos_lvt l=20n nfin=1
nsource_gate2_off source_gate2 icp2 vdd vdd pmos_rvt l=20n nfin=1
nsource_segment2_0 source source_gate2 source_segment2_m vdd pmos_rvt l=20n nfin=128 $ 20 uA for icp2
nsource_segment2_1 source_segment2_m source_gate2 source_segment2_source vdd pmos_rvt l=20n nfin=128
rsource_segment2 vdd source_segment2_source {5k*rscale}
nsource_gate3_on_n source_bus icp3 source_gate3 vss nmos_lvt l=20n nfin=1
nsource_gate3_on_p source_bus icp3b source_gate3 vdd pmos_lvt l=20n nfin=1
nsource_gate3_off source_gate3 icp3 vdd vdd pmos_rvt l=20n nfin=1
nsource_segment3_0 source source_gate3 source_segment3_m vdd pmos_rvt l=20n nfin=256 $ 40 uA for icp3
nsource_segment3_1 source_segment3_m source_gate3 source_segment3_source vdd pmos_rvt l=20n nfin=256
rsource_segment3 vdd source_segment3_source {2.5k*rscale}

* STEERING
* UP steers the sink to the output and DN the source, so a leading reference lowers out.
nsteer_up out up sink vss nmos_slvt l=20n nfin=18 $ 5 uA a fin at code 15
nsteer_upb dump upb sink vss nmos_slvt l=20n nfin=18 $ matches nsteer_up
nsteer_dn out dnb source vdd pmos_slvt l=20n nfin=18 $ 5 uA a fin at code 15
nsteer_dnb dump dn source vdd pmos_slvt l=20n nfin=18 $ matches nsteer_dn

* CALIBRATION
* The short sits outside the amplifier's loop, so its resistance adds to the source of R1's
* current after a kv step. The NMOS half is wide because the PMOS half conducts little near
* 0.2 V. With cal low both halves see dump at out, so they leak next to nothing.
nshort_n dump cal out vss nmos_slvt l=20n nfin=96 $ about 0.1 k at slow_hot
nshort_p dump calb out vdd pmos_slvt l=20n nfin=24 $ helps above vmid
* Drives a gate only
nfollow_n out calb amp_in vss nmos_lvt l=20n nfin=1
nfollow_p out cal amp_in vdd pmos_lvt l=20n nfin=1
nhold_n vmid cal amp_in vss nmos_lvt l=20n nfin=1
nhold_p vmid calb amp_in vdd pmos_lvt l=20n nfin=1

* WIRES
cw_input_source input_source vss {cwire}
cw_feed_source feed_source vss {cwire}
cw_source_ref source_ref vss {cwire}
cw_source_diode_source source_diode_source vss {cwire}
cw_replica_source_source replica_source_source vss {cwire}
cw_replica_source_d replica_source_d vss {cwire}
cw_replica replica vss {cwire}
cw_replica_sink_d replica_sink_d vss {cwire}
cw_replica_sink_source replica_sink_source vss {cwire}
cw_error_tail_source error_tail_source vss {cwire}
cw_error_tail error_tail vss {cwire}
cw_error_mirror error_mirror vss {cwire}
cw_sink_drive sink_drive vss {cwire}
cw_error_load_m0 error_load_m0 vss {cwire}
cw_error_out_m0 error_out_m0 vss {cwire}
cw_error_comp error_comp vss {cwire}
cw_sink_bus sink_bus vss {cwire}
cw_source_bus source_bus vss {cwire}
cw_calb calb vss {cwire}
cw_icp0b icp0b vss {cwire}
cw_icp1b icp1b vss {cwire}
cw_icp2b icp2b vss {cwire}
cw_icp3b icp3b vss {cwire}
cw_sink_base_source sink_base_source vss {cwire}
cw_sink_gate0 sink_gate0 vss {cwire}
cw_sink_segment0_source sink_segment0_source vss {cwire}
cw_sink_gate1 sink_gate1 vss {cwire}
cw_sink_segment1_source sink_segment1_source vss {cwire}
cw_sink_gate2 sink_gate2 vss {cwire}
cw_sink_segment2_source sink_segment2_source vss {cwire}
cw_sink_gate3 sink_gate3 vss {cwire}
cw_sink_segment3_source sink_segment3_source vss {cwire}
cw_source_base_source source_base_source vss {cwire}
cw_source_gate0 source_gate0 vss {cwire}
cw_source_segment0_source source_segment0_source vss {cwire}
cw_source_gate1 source_gate1 vss {cwire}
cw_source_segment1_source source_segment1_source vss {cwire}
cw_source_gate2 source_gate2 vss {cwire}
cw_source_segment2_source source_segment2_source vss {cwire}
cw_source_gate3 source_gate3 vss {cwire}
cw_source_segment3_source source_segment3_source vss {cwire}
cw_sink sink vss {cwire}
cw_source source vss {cwire}
cw_source_diode_m source_diode_m vss {cwire}
cw_replica_source_m replica_source_m vss {cwire}
cw_source_base_m source_base_m vss {cwire}
cw_source_segment0_m source_segment0_m vss {cwire}
cw_source_segment1_m source_segment1_m vss {cwire}
cw_source_segment2_m source_segment2_m vss {cwire}
cw_source_segment3_m source_segment3_m vss {cwire}
cw_input_diode_m input_diode_m vss {cwire}
cw_feed_m feed_m vss {cwire}
cw_replica_sink_m replica_sink_m vss {cwire}
cw_sink_base_m sink_base_m vss {cwire}
cw_sink_segment0_m sink_segment0_m vss {cwire}
cw_sink_segment1_m sink_segment1_m vss {cwire}
cw_sink_segment2_m sink_segment2_m vss {cwire}
cw_sink_segment3_m sink_segment3_m vss {cwire}
.ends
