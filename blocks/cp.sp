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
* Every current device is a stack at one density a stack, whose fins times depth set its share
* of the 3% current sigma at code 3 (see the bias note).
* 10 uA from the bias, 16 deep, at a density that leaves the bias's output 0.2 V at slow_hot
ninput_diode_0 ibias ibias input_diode_m0 vss nmos_lvt l=20n nfin=32
ninput_diode_1 input_diode_m0 ibias input_diode_m1 vss nmos_lvt l=20n nfin=32
ninput_diode_2 input_diode_m1 ibias input_diode_m2 vss nmos_lvt l=20n nfin=32
ninput_diode_3 input_diode_m2 ibias input_diode_m3 vss nmos_lvt l=20n nfin=32
ninput_diode_4 input_diode_m3 ibias input_diode_m4 vss nmos_lvt l=20n nfin=32
ninput_diode_5 input_diode_m4 ibias input_diode_m5 vss nmos_lvt l=20n nfin=32
ninput_diode_6 input_diode_m5 ibias input_diode_m6 vss nmos_lvt l=20n nfin=32
ninput_diode_7 input_diode_m6 ibias input_diode_m7 vss nmos_lvt l=20n nfin=32
ninput_diode_8 input_diode_m7 ibias input_diode_m8 vss nmos_lvt l=20n nfin=32
ninput_diode_9 input_diode_m8 ibias input_diode_m9 vss nmos_lvt l=20n nfin=32
ninput_diode_10 input_diode_m9 ibias input_diode_m10 vss nmos_lvt l=20n nfin=32
ninput_diode_11 input_diode_m10 ibias input_diode_m11 vss nmos_lvt l=20n nfin=32
ninput_diode_12 input_diode_m11 ibias input_diode_m12 vss nmos_lvt l=20n nfin=32
ninput_diode_13 input_diode_m12 ibias input_diode_m13 vss nmos_lvt l=20n nfin=32
ninput_diode_14 input_diode_m13 ibias input_diode_m14 vss nmos_lvt l=20n nfin=32
ninput_diode_15 input_diode_m14 ibias vss vss nmos_lvt l=20n nfin=32
* 30 uA into the PMOS diode, three times the input for its matching
nfeed_0 source_ref ibias feed_m0 vss nmos_lvt l=20n nfin=96
nfeed_1 feed_m0 ibias feed_m1 vss nmos_lvt l=20n nfin=96
nfeed_2 feed_m1 ibias feed_m2 vss nmos_lvt l=20n nfin=96
nfeed_3 feed_m2 ibias feed_m3 vss nmos_lvt l=20n nfin=96
nfeed_4 feed_m3 ibias feed_m4 vss nmos_lvt l=20n nfin=96
nfeed_5 feed_m4 ibias feed_m5 vss nmos_lvt l=20n nfin=96
nfeed_6 feed_m5 ibias feed_m6 vss nmos_lvt l=20n nfin=96
nfeed_7 feed_m6 ibias feed_m7 vss nmos_lvt l=20n nfin=96
nfeed_8 feed_m7 ibias feed_m8 vss nmos_lvt l=20n nfin=96
nfeed_9 feed_m8 ibias feed_m9 vss nmos_lvt l=20n nfin=96
nfeed_10 feed_m9 ibias feed_m10 vss nmos_lvt l=20n nfin=96
nfeed_11 feed_m10 ibias feed_m11 vss nmos_lvt l=20n nfin=96
nfeed_12 feed_m11 ibias feed_m12 vss nmos_lvt l=20n nfin=96
nfeed_13 feed_m12 ibias feed_m13 vss nmos_lvt l=20n nfin=96
nfeed_14 feed_m13 ibias feed_m14 vss nmos_lvt l=20n nfin=96
nfeed_15 feed_m14 ibias vss vss nmos_lvt l=20n nfin=96
* PMOS reference, sets Icp, six deep like the source segments
nsource_diode_0 source_ref source_ref source_diode_m0 vdd pmos_lvt l=20n nfin=78
nsource_diode_1 source_diode_m0 source_ref source_diode_m1 vdd pmos_lvt l=20n nfin=78
nsource_diode_2 source_diode_m1 source_ref source_diode_m2 vdd pmos_lvt l=20n nfin=78
nsource_diode_3 source_diode_m2 source_ref source_diode_m3 vdd pmos_lvt l=20n nfin=78
nsource_diode_4 source_diode_m3 source_ref source_diode_m4 vdd pmos_lvt l=20n nfin=78
nsource_diode_5 source_diode_m4 source_ref vdd vdd pmos_lvt l=20n nfin=78

* REPLICA
* A unit source and a unit sink meet at replica through copies of the steering switches.
* The error amplifier moves the sink gates until replica sits at out, so the two pump
* currents match wherever vctrl is in its window. Each switch copy is four eighteenths of a
* steering switch and carries four eighteenths of the code 15 current, so at 90 uA the
* replica reproduces the segments' drain voltages even where the sinks leave saturation.
* One source unit, four segment units wide for matching, with switch copies to suit
nreplica_source_0 replica_source_d source_ref replica_source_m0 vdd pmos_lvt l=20n nfin=48
nreplica_source_1 replica_source_m0 source_ref replica_source_m1 vdd pmos_lvt l=20n nfin=48
nreplica_source_2 replica_source_m1 source_ref replica_source_m2 vdd pmos_lvt l=20n nfin=48
nreplica_source_3 replica_source_m2 source_ref replica_source_m3 vdd pmos_lvt l=20n nfin=48
nreplica_source_4 replica_source_m3 source_ref replica_source_m4 vdd pmos_lvt l=20n nfin=48
nreplica_source_5 replica_source_m4 source_ref vdd vdd pmos_lvt l=20n nfin=48
nreplica_source_switch replica vss replica_source_d vdd pmos_slvt l=20n nfin=4 $ 4/18 of a source switch, always on
nreplica_sink_switch replica vdd replica_sink_d vss nmos_slvt l=20n nfin=4 $ 4/18 of a sink switch, always on
* One sink unit
nreplica_sink_0 replica_sink_d sink_drive replica_sink_m0 vss nmos_slvt l=20n nfin=48
nreplica_sink_1 replica_sink_m0 sink_drive replica_sink_m1 vss nmos_slvt l=20n nfin=48
nreplica_sink_2 replica_sink_m1 sink_drive replica_sink_m2 vss nmos_slvt l=20n nfin=48
nreplica_sink_3 replica_sink_m2 sink_drive replica_sink_m3 vss nmos_slvt l=20n nfin=48
nreplica_sink_4 replica_sink_m3 sink_drive replica_sink_m4 vss nmos_slvt l=20n nfin=48
nreplica_sink_5 replica_sink_m4 sink_drive vss vss nmos_slvt l=20n nfin=48

* ERROR AMPLIFIER
nerror_tail error_tail source_ref vdd vdd pmos_lvt l=20n nfin=2 $ about 5 uA from the PMOS reference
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
* Six deep at 5 uA for 12 fins
* 15 uA base
nsink_base_0 sink sink_bus sink_base_m0 vss nmos_slvt l=20n nfin=36
nsink_base_1 sink_base_m0 sink_bus sink_base_m1 vss nmos_slvt l=20n nfin=36
nsink_base_2 sink_base_m1 sink_bus sink_base_m2 vss nmos_slvt l=20n nfin=36
nsink_base_3 sink_base_m2 sink_bus sink_base_m3 vss nmos_slvt l=20n nfin=36
nsink_base_4 sink_base_m3 sink_bus sink_base_m4 vss nmos_slvt l=20n nfin=36
nsink_base_5 sink_base_m4 sink_bus vss vss nmos_slvt l=20n nfin=36
nsink_gate0_on_n sink_bus icp0 sink_gate0 vss nmos_lvt l=20n nfin=1
nsink_gate0_on_p sink_bus icp0b sink_gate0 vdd pmos_lvt l=20n nfin=1
nsink_gate0_off sink_gate0 icp0b vss vss nmos_rvt l=20n nfin=1
* 5 uA for icp0
nsink_segment0_0 sink sink_gate0 sink_segment0_m0 vss nmos_slvt l=20n nfin=12
nsink_segment0_1 sink_segment0_m0 sink_gate0 sink_segment0_m1 vss nmos_slvt l=20n nfin=12
nsink_segment0_2 sink_segment0_m1 sink_gate0 sink_segment0_m2 vss nmos_slvt l=20n nfin=12
nsink_segment0_3 sink_segment0_m2 sink_gate0 sink_segment0_m3 vss nmos_slvt l=20n nfin=12
nsink_segment0_4 sink_segment0_m3 sink_gate0 sink_segment0_m4 vss nmos_slvt l=20n nfin=12
nsink_segment0_5 sink_segment0_m4 sink_gate0 vss vss nmos_slvt l=20n nfin=12
nsink_gate1_on_n sink_bus icp1 sink_gate1 vss nmos_lvt l=20n nfin=1
nsink_gate1_on_p sink_bus icp1b sink_gate1 vdd pmos_lvt l=20n nfin=1
nsink_gate1_off sink_gate1 icp1b vss vss nmos_rvt l=20n nfin=1
* 10 uA for icp1
nsink_segment1_0 sink sink_gate1 sink_segment1_m0 vss nmos_slvt l=20n nfin=24
nsink_segment1_1 sink_segment1_m0 sink_gate1 sink_segment1_m1 vss nmos_slvt l=20n nfin=24
nsink_segment1_2 sink_segment1_m1 sink_gate1 sink_segment1_m2 vss nmos_slvt l=20n nfin=24
nsink_segment1_3 sink_segment1_m2 sink_gate1 sink_segment1_m3 vss nmos_slvt l=20n nfin=24
nsink_segment1_4 sink_segment1_m3 sink_gate1 sink_segment1_m4 vss nmos_slvt l=20n nfin=24
nsink_segment1_5 sink_segment1_m4 sink_gate1 vss vss nmos_slvt l=20n nfin=24
nsink_gate2_on_n sink_bus icp2 sink_gate2 vss nmos_lvt l=20n nfin=1
nsink_gate2_on_p sink_bus icp2b sink_gate2 vdd pmos_lvt l=20n nfin=1
nsink_gate2_off sink_gate2 icp2b vss vss nmos_rvt l=20n nfin=1
* 20 uA for icp2
nsink_segment2_0 sink sink_gate2 sink_segment2_m0 vss nmos_slvt l=20n nfin=48
nsink_segment2_1 sink_segment2_m0 sink_gate2 sink_segment2_m1 vss nmos_slvt l=20n nfin=48
nsink_segment2_2 sink_segment2_m1 sink_gate2 sink_segment2_m2 vss nmos_slvt l=20n nfin=48
nsink_segment2_3 sink_segment2_m2 sink_gate2 sink_segment2_m3 vss nmos_slvt l=20n nfin=48
nsink_segment2_4 sink_segment2_m3 sink_gate2 sink_segment2_m4 vss nmos_slvt l=20n nfin=48
nsink_segment2_5 sink_segment2_m4 sink_gate2 vss vss nmos_slvt l=20n nfin=48
nsink_gate3_on_n sink_bus icp3 sink_gate3 vss nmos_lvt l=20n nfin=1
nsink_gate3_on_p sink_bus icp3b sink_gate3 vdd pmos_lvt l=20n nfin=1
nsink_gate3_off sink_gate3 icp3b vss vss nmos_rvt l=20n nfin=1
* 40 uA for icp3
nsink_segment3_0 sink sink_gate3 sink_segment3_m0 vss nmos_slvt l=20n nfin=96
nsink_segment3_1 sink_segment3_m0 sink_gate3 sink_segment3_m1 vss nmos_slvt l=20n nfin=96
nsink_segment3_2 sink_segment3_m1 sink_gate3 sink_segment3_m2 vss nmos_slvt l=20n nfin=96
nsink_segment3_3 sink_segment3_m2 sink_gate3 sink_segment3_m3 vss nmos_slvt l=20n nfin=96
nsink_segment3_4 sink_segment3_m3 sink_gate3 sink_segment3_m4 vss nmos_slvt l=20n nfin=96
nsink_segment3_5 sink_segment3_m4 sink_gate3 vss vss nmos_slvt l=20n nfin=96

* SOURCE SEGMENTS
* Six deep at 5 uA for 12 fins
* 15 uA base
nsource_base_0 source source_bus source_base_m0 vdd pmos_lvt l=20n nfin=36
nsource_base_1 source_base_m0 source_bus source_base_m1 vdd pmos_lvt l=20n nfin=36
nsource_base_2 source_base_m1 source_bus source_base_m2 vdd pmos_lvt l=20n nfin=36
nsource_base_3 source_base_m2 source_bus source_base_m3 vdd pmos_lvt l=20n nfin=36
nsource_base_4 source_base_m3 source_bus source_base_m4 vdd pmos_lvt l=20n nfin=36
nsource_base_5 source_base_m4 source_bus vdd vdd pmos_lvt l=20n nfin=36
nsource_gate0_on_n source_bus icp0 source_gate0 vss nmos_lvt l=20n nfin=1
nsource_gate0_on_p source_bus icp0b source_gate0 vdd pmos_lvt l=20n nfin=1
nsource_gate0_off source_gate0 icp0 vdd vdd pmos_rvt l=20n nfin=1
* 5 uA for icp0
nsource_segment0_0 source source_gate0 source_segment0_m0 vdd pmos_lvt l=20n nfin=12
nsource_segment0_1 source_segment0_m0 source_gate0 source_segment0_m1 vdd pmos_lvt l=20n nfin=12
nsource_segment0_2 source_segment0_m1 source_gate0 source_segment0_m2 vdd pmos_lvt l=20n nfin=12
nsource_segment0_3 source_segment0_m2 source_gate0 source_segment0_m3 vdd pmos_lvt l=20n nfin=12
nsource_segment0_4 source_segment0_m3 source_gate0 source_segment0_m4 vdd pmos_lvt l=20n nfin=12
nsource_segment0_5 source_segment0_m4 source_gate0 vdd vdd pmos_lvt l=20n nfin=12
nsource_gate1_on_n source_bus icp1 source_gate1 vss nmos_lvt l=20n nfin=1
nsource_gate1_on_p source_bus icp1b source_gate1 vdd pmos_lvt l=20n nfin=1
nsource_gate1_off source_gate1 icp1 vdd vdd pmos_rvt l=20n nfin=1
* 10 uA for icp1
nsource_segment1_0 source source_gate1 source_segment1_m0 vdd pmos_lvt l=20n nfin=24
nsource_segment1_1 source_segment1_m0 source_gate1 source_segment1_m1 vdd pmos_lvt l=20n nfin=24
nsource_segment1_2 source_segment1_m1 source_gate1 source_segment1_m2 vdd pmos_lvt l=20n nfin=24
nsource_segment1_3 source_segment1_m2 source_gate1 source_segment1_m3 vdd pmos_lvt l=20n nfin=24
nsource_segment1_4 source_segment1_m3 source_gate1 source_segment1_m4 vdd pmos_lvt l=20n nfin=24
nsource_segment1_5 source_segment1_m4 source_gate1 vdd vdd pmos_lvt l=20n nfin=24
nsource_gate2_on_n source_bus icp2 source_gate2 vss nmos_lvt l=20n nfin=1
nsource_gate2_on_p source_bus icp2b source_gate2 vdd pmos_lvt l=20n nfin=1
nsource_gate2_off source_gate2 icp2 vdd vdd pmos_rvt l=20n nfin=1
* 20 uA for icp2
nsource_segment2_0 source source_gate2 source_segment2_m0 vdd pmos_lvt l=20n nfin=48
nsource_segment2_1 source_segment2_m0 source_gate2 source_segment2_m1 vdd pmos_lvt l=20n nfin=48
nsource_segment2_2 source_segment2_m1 source_gate2 source_segment2_m2 vdd pmos_lvt l=20n nfin=48
nsource_segment2_3 source_segment2_m2 source_gate2 source_segment2_m3 vdd pmos_lvt l=20n nfin=48
nsource_segment2_4 source_segment2_m3 source_gate2 source_segment2_m4 vdd pmos_lvt l=20n nfin=48
nsource_segment2_5 source_segment2_m4 source_gate2 vdd vdd pmos_lvt l=20n nfin=48
nsource_gate3_on_n source_bus icp3 source_gate3 vss nmos_lvt l=20n nfin=1
nsource_gate3_on_p source_bus icp3b source_gate3 vdd pmos_lvt l=20n nfin=1
nsource_gate3_off source_gate3 icp3 vdd vdd pmos_rvt l=20n nfin=1
* 40 uA for icp3
nsource_segment3_0 source source_gate3 source_segment3_m0 vdd pmos_lvt l=20n nfin=96
nsource_segment3_1 source_segment3_m0 source_gate3 source_segment3_m1 vdd pmos_lvt l=20n nfin=96
nsource_segment3_2 source_segment3_m1 source_gate3 source_segment3_m2 vdd pmos_lvt l=20n nfin=96
nsource_segment3_3 source_segment3_m2 source_gate3 source_segment3_m3 vdd pmos_lvt l=20n nfin=96
nsource_segment3_4 source_segment3_m3 source_gate3 source_segment3_m4 vdd pmos_lvt l=20n nfin=96
nsource_segment3_5 source_segment3_m4 source_gate3 vdd vdd pmos_lvt l=20n nfin=96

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
cw_calb calb vss {cwire}
cw_icp0b icp0b vss {cwire}
cw_icp1b icp1b vss {cwire}
cw_icp2b icp2b vss {cwire}
cw_icp3b icp3b vss {cwire}
cw_source_ref source_ref vss {cwire}
cw_replica_source_d replica_source_d vss {cwire}
cw_replica_sink_d replica_sink_d vss {cwire}
cw_replica replica vss {cwire}
cw_error_load_m0 error_load_m0 vss {cwire}
cw_error_out_m0 error_out_m0 vss {cwire}
cw_error_tail error_tail vss {cwire}
cw_error_mirror error_mirror vss {cwire}
cw_sink_drive sink_drive vss {cwire}
cw_error_comp error_comp vss {cwire}
cw_sink_bus sink_bus vss {cwire}
cw_source_bus source_bus vss {cwire}
cw_sink_gate0 sink_gate0 vss {cwire}
cw_sink_gate1 sink_gate1 vss {cwire}
cw_sink_gate2 sink_gate2 vss {cwire}
cw_sink_gate3 sink_gate3 vss {cwire}
cw_sink sink vss {cwire}
cw_source_gate0 source_gate0 vss {cwire}
cw_source_gate1 source_gate1 vss {cwire}
cw_source_gate2 source_gate2 vss {cwire}
cw_source_gate3 source_gate3 vss {cwire}
cw_source source vss {cwire}
cw_input_diode_m0 input_diode_m0 vss {cwire}
cw_input_diode_m1 input_diode_m1 vss {cwire}
cw_input_diode_m2 input_diode_m2 vss {cwire}
cw_input_diode_m3 input_diode_m3 vss {cwire}
cw_input_diode_m4 input_diode_m4 vss {cwire}
cw_input_diode_m5 input_diode_m5 vss {cwire}
cw_input_diode_m6 input_diode_m6 vss {cwire}
cw_input_diode_m7 input_diode_m7 vss {cwire}
cw_input_diode_m8 input_diode_m8 vss {cwire}
cw_input_diode_m9 input_diode_m9 vss {cwire}
cw_input_diode_m10 input_diode_m10 vss {cwire}
cw_input_diode_m11 input_diode_m11 vss {cwire}
cw_input_diode_m12 input_diode_m12 vss {cwire}
cw_input_diode_m13 input_diode_m13 vss {cwire}
cw_input_diode_m14 input_diode_m14 vss {cwire}
cw_feed_m0 feed_m0 vss {cwire}
cw_feed_m1 feed_m1 vss {cwire}
cw_feed_m2 feed_m2 vss {cwire}
cw_feed_m3 feed_m3 vss {cwire}
cw_feed_m4 feed_m4 vss {cwire}
cw_feed_m5 feed_m5 vss {cwire}
cw_feed_m6 feed_m6 vss {cwire}
cw_feed_m7 feed_m7 vss {cwire}
cw_feed_m8 feed_m8 vss {cwire}
cw_feed_m9 feed_m9 vss {cwire}
cw_feed_m10 feed_m10 vss {cwire}
cw_feed_m11 feed_m11 vss {cwire}
cw_feed_m12 feed_m12 vss {cwire}
cw_feed_m13 feed_m13 vss {cwire}
cw_feed_m14 feed_m14 vss {cwire}
cw_source_diode_m0 source_diode_m0 vss {cwire}
cw_source_diode_m1 source_diode_m1 vss {cwire}
cw_source_diode_m2 source_diode_m2 vss {cwire}
cw_source_diode_m3 source_diode_m3 vss {cwire}
cw_source_diode_m4 source_diode_m4 vss {cwire}
cw_replica_source_m0 replica_source_m0 vss {cwire}
cw_replica_source_m1 replica_source_m1 vss {cwire}
cw_replica_source_m2 replica_source_m2 vss {cwire}
cw_replica_source_m3 replica_source_m3 vss {cwire}
cw_replica_source_m4 replica_source_m4 vss {cwire}
cw_replica_sink_m0 replica_sink_m0 vss {cwire}
cw_replica_sink_m1 replica_sink_m1 vss {cwire}
cw_replica_sink_m2 replica_sink_m2 vss {cwire}
cw_replica_sink_m3 replica_sink_m3 vss {cwire}
cw_replica_sink_m4 replica_sink_m4 vss {cwire}
cw_sink_base_m0 sink_base_m0 vss {cwire}
cw_sink_base_m1 sink_base_m1 vss {cwire}
cw_sink_base_m2 sink_base_m2 vss {cwire}
cw_sink_base_m3 sink_base_m3 vss {cwire}
cw_sink_base_m4 sink_base_m4 vss {cwire}
cw_sink_segment0_m0 sink_segment0_m0 vss {cwire}
cw_sink_segment0_m1 sink_segment0_m1 vss {cwire}
cw_sink_segment0_m2 sink_segment0_m2 vss {cwire}
cw_sink_segment0_m3 sink_segment0_m3 vss {cwire}
cw_sink_segment0_m4 sink_segment0_m4 vss {cwire}
cw_sink_segment1_m0 sink_segment1_m0 vss {cwire}
cw_sink_segment1_m1 sink_segment1_m1 vss {cwire}
cw_sink_segment1_m2 sink_segment1_m2 vss {cwire}
cw_sink_segment1_m3 sink_segment1_m3 vss {cwire}
cw_sink_segment1_m4 sink_segment1_m4 vss {cwire}
cw_sink_segment2_m0 sink_segment2_m0 vss {cwire}
cw_sink_segment2_m1 sink_segment2_m1 vss {cwire}
cw_sink_segment2_m2 sink_segment2_m2 vss {cwire}
cw_sink_segment2_m3 sink_segment2_m3 vss {cwire}
cw_sink_segment2_m4 sink_segment2_m4 vss {cwire}
cw_sink_segment3_m0 sink_segment3_m0 vss {cwire}
cw_sink_segment3_m1 sink_segment3_m1 vss {cwire}
cw_sink_segment3_m2 sink_segment3_m2 vss {cwire}
cw_sink_segment3_m3 sink_segment3_m3 vss {cwire}
cw_sink_segment3_m4 sink_segment3_m4 vss {cwire}
cw_source_base_m0 source_base_m0 vss {cwire}
cw_source_base_m1 source_base_m1 vss {cwire}
cw_source_base_m2 source_base_m2 vss {cwire}
cw_source_base_m3 source_base_m3 vss {cwire}
cw_source_base_m4 source_base_m4 vss {cwire}
cw_source_segment0_m0 source_segment0_m0 vss {cwire}
cw_source_segment0_m1 source_segment0_m1 vss {cwire}
cw_source_segment0_m2 source_segment0_m2 vss {cwire}
cw_source_segment0_m3 source_segment0_m3 vss {cwire}
cw_source_segment0_m4 source_segment0_m4 vss {cwire}
cw_source_segment1_m0 source_segment1_m0 vss {cwire}
cw_source_segment1_m1 source_segment1_m1 vss {cwire}
cw_source_segment1_m2 source_segment1_m2 vss {cwire}
cw_source_segment1_m3 source_segment1_m3 vss {cwire}
cw_source_segment1_m4 source_segment1_m4 vss {cwire}
cw_source_segment2_m0 source_segment2_m0 vss {cwire}
cw_source_segment2_m1 source_segment2_m1 vss {cwire}
cw_source_segment2_m2 source_segment2_m2 vss {cwire}
cw_source_segment2_m3 source_segment2_m3 vss {cwire}
cw_source_segment2_m4 source_segment2_m4 vss {cwire}
cw_source_segment3_m0 source_segment3_m0 vss {cwire}
cw_source_segment3_m1 source_segment3_m1 vss {cwire}
cw_source_segment3_m2 source_segment3_m2 vss {cwire}
cw_source_segment3_m3 source_segment3_m3 vss {cwire}
cw_source_segment3_m4 source_segment3_m4 vss {cwire}
.ends
