.subckt bias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss

* CONSTANT-GM CORE
nn1_0 nbias nbias n1_m0 vss nmos_lvt l=20n nfin=32 $ unit diode, 16 deep at the single 2-fin device's density, 0.66 mV
nn1_1 n1_m0 nbias n1_m1 vss nmos_lvt l=20n nfin=32
nn1_2 n1_m1 nbias n1_m2 vss nmos_lvt l=20n nfin=32
nn1_3 n1_m2 nbias n1_m3 vss nmos_lvt l=20n nfin=32
nn1_4 n1_m3 nbias n1_m4 vss nmos_lvt l=20n nfin=32
nn1_5 n1_m4 nbias n1_m5 vss nmos_lvt l=20n nfin=32
nn1_6 n1_m5 nbias n1_m6 vss nmos_lvt l=20n nfin=32
nn1_7 n1_m6 nbias n1_m7 vss nmos_lvt l=20n nfin=32
nn1_8 n1_m7 nbias n1_m8 vss nmos_lvt l=20n nfin=32
nn1_9 n1_m8 nbias n1_m9 vss nmos_lvt l=20n nfin=32
nn1_10 n1_m9 nbias n1_m10 vss nmos_lvt l=20n nfin=32
nn1_11 n1_m10 nbias n1_m11 vss nmos_lvt l=20n nfin=32
nn1_12 n1_m11 nbias n1_m12 vss nmos_lvt l=20n nfin=32
nn1_13 n1_m12 nbias n1_m13 vss nmos_lvt l=20n nfin=32
nn1_14 n1_m13 nbias n1_m14 vss nmos_lvt l=20n nfin=32
nn1_15 n1_m14 nbias vss vss nmos_lvt l=20n nfin=32
nn2_0 pbias nbias n2_m0 vss nmos_lvt l=20n nfin=128 $ four times nn1 sets the gm ratio, 0.33 mV
nn2_1 n2_m0 nbias n2_m1 vss nmos_lvt l=20n nfin=128
nn2_2 n2_m1 nbias n2_m2 vss nmos_lvt l=20n nfin=128
nn2_3 n2_m2 nbias n2_m3 vss nmos_lvt l=20n nfin=128
nn2_4 n2_m3 nbias n2_m4 vss nmos_lvt l=20n nfin=128
nn2_5 n2_m4 nbias n2_m5 vss nmos_lvt l=20n nfin=128
nn2_6 n2_m5 nbias n2_m6 vss nmos_lvt l=20n nfin=128
nn2_7 n2_m6 nbias n2_m7 vss nmos_lvt l=20n nfin=128
nn2_8 n2_m7 nbias n2_m8 vss nmos_lvt l=20n nfin=128
nn2_9 n2_m8 nbias n2_m9 vss nmos_lvt l=20n nfin=128
nn2_10 n2_m9 nbias n2_m10 vss nmos_lvt l=20n nfin=128
nn2_11 n2_m10 nbias n2_m11 vss nmos_lvt l=20n nfin=128
nn2_12 n2_m11 nbias n2_m12 vss nmos_lvt l=20n nfin=128
nn2_13 n2_m12 nbias n2_m13 vss nmos_lvt l=20n nfin=128
nn2_14 n2_m13 nbias n2_m14 vss nmos_lvt l=20n nfin=128
nn2_15 n2_m14 nbias source vss nmos_lvt l=20n nfin=128
rs source vss {7.6k*rscale}
np3_0 pbias pbias p3_m0 vdd pmos_lvt l=20n nfin=64 $ mirror diode, 16 deep at the single 4-fin density, 0.47 mV
np3_1 p3_m0 pbias p3_m1 vdd pmos_lvt l=20n nfin=64
np3_2 p3_m1 pbias p3_m2 vdd pmos_lvt l=20n nfin=64
np3_3 p3_m2 pbias p3_m3 vdd pmos_lvt l=20n nfin=64
np3_4 p3_m3 pbias p3_m4 vdd pmos_lvt l=20n nfin=64
np3_5 p3_m4 pbias p3_m5 vdd pmos_lvt l=20n nfin=64
np3_6 p3_m5 pbias p3_m6 vdd pmos_lvt l=20n nfin=64
np3_7 p3_m6 pbias p3_m7 vdd pmos_lvt l=20n nfin=64
np3_8 p3_m7 pbias p3_m8 vdd pmos_lvt l=20n nfin=64
np3_9 p3_m8 pbias p3_m9 vdd pmos_lvt l=20n nfin=64
np3_10 p3_m9 pbias p3_m10 vdd pmos_lvt l=20n nfin=64
np3_11 p3_m10 pbias p3_m11 vdd pmos_lvt l=20n nfin=64
np3_12 p3_m11 pbias p3_m12 vdd pmos_lvt l=20n nfin=64
np3_13 p3_m12 pbias p3_m13 vdd pmos_lvt l=20n nfin=64
np3_14 p3_m13 pbias p3_m14 vdd pmos_lvt l=20n nfin=64
np3_15 p3_m14 pbias vdd vdd pmos_lvt l=20n nfin=64
np4_0 nbias pbias p4_m0 vdd pmos_lvt l=20n nfin=64 $ matches np3
np4_1 p4_m0 pbias p4_m1 vdd pmos_lvt l=20n nfin=64
np4_2 p4_m1 pbias p4_m2 vdd pmos_lvt l=20n nfin=64
np4_3 p4_m2 pbias p4_m3 vdd pmos_lvt l=20n nfin=64
np4_4 p4_m3 pbias p4_m4 vdd pmos_lvt l=20n nfin=64
np4_5 p4_m4 pbias p4_m5 vdd pmos_lvt l=20n nfin=64
np4_6 p4_m5 pbias p4_m6 vdd pmos_lvt l=20n nfin=64
np4_7 p4_m6 pbias p4_m7 vdd pmos_lvt l=20n nfin=64
np4_8 p4_m7 pbias p4_m8 vdd pmos_lvt l=20n nfin=64
np4_9 p4_m8 pbias p4_m9 vdd pmos_lvt l=20n nfin=64
np4_10 p4_m9 pbias p4_m10 vdd pmos_lvt l=20n nfin=64
np4_11 p4_m10 pbias p4_m11 vdd pmos_lvt l=20n nfin=64
np4_12 p4_m11 pbias p4_m12 vdd pmos_lvt l=20n nfin=64
np4_13 p4_m12 pbias p4_m13 vdd pmos_lvt l=20n nfin=64
np4_14 p4_m13 pbias p4_m14 vdd pmos_lvt l=20n nfin=64
np4_15 p4_m14 pbias vdd vdd pmos_lvt l=20n nfin=64
cw_nbias nbias vss {cwire}
cw_pbias pbias vss {cwire}
cw_source source vss {cwire}
cw_n1_m0 n1_m0 vss {cwire}
cw_n1_m1 n1_m1 vss {cwire}
cw_n1_m2 n1_m2 vss {cwire}
cw_n1_m3 n1_m3 vss {cwire}
cw_n1_m4 n1_m4 vss {cwire}
cw_n1_m5 n1_m5 vss {cwire}
cw_n1_m6 n1_m6 vss {cwire}
cw_n1_m7 n1_m7 vss {cwire}
cw_n1_m8 n1_m8 vss {cwire}
cw_n1_m9 n1_m9 vss {cwire}
cw_n1_m10 n1_m10 vss {cwire}
cw_n1_m11 n1_m11 vss {cwire}
cw_n1_m12 n1_m12 vss {cwire}
cw_n1_m13 n1_m13 vss {cwire}
cw_n1_m14 n1_m14 vss {cwire}
cw_n2_m0 n2_m0 vss {cwire}
cw_n2_m1 n2_m1 vss {cwire}
cw_n2_m2 n2_m2 vss {cwire}
cw_n2_m3 n2_m3 vss {cwire}
cw_n2_m4 n2_m4 vss {cwire}
cw_n2_m5 n2_m5 vss {cwire}
cw_n2_m6 n2_m6 vss {cwire}
cw_n2_m7 n2_m7 vss {cwire}
cw_n2_m8 n2_m8 vss {cwire}
cw_n2_m9 n2_m9 vss {cwire}
cw_n2_m10 n2_m10 vss {cwire}
cw_n2_m11 n2_m11 vss {cwire}
cw_n2_m12 n2_m12 vss {cwire}
cw_n2_m13 n2_m13 vss {cwire}
cw_n2_m14 n2_m14 vss {cwire}
cw_p3_m0 p3_m0 vss {cwire}
cw_p3_m1 p3_m1 vss {cwire}
cw_p3_m2 p3_m2 vss {cwire}
cw_p3_m3 p3_m3 vss {cwire}
cw_p3_m4 p3_m4 vss {cwire}
cw_p3_m5 p3_m5 vss {cwire}
cw_p3_m6 p3_m6 vss {cwire}
cw_p3_m7 p3_m7 vss {cwire}
cw_p3_m8 p3_m8 vss {cwire}
cw_p3_m9 p3_m9 vss {cwire}
cw_p3_m10 p3_m10 vss {cwire}
cw_p3_m11 p3_m11 vss {cwire}
cw_p3_m12 p3_m12 vss {cwire}
cw_p3_m13 p3_m13 vss {cwire}
cw_p3_m14 p3_m14 vss {cwire}
cw_p4_m0 p4_m0 vss {cwire}
cw_p4_m1 p4_m1 vss {cwire}
cw_p4_m2 p4_m2 vss {cwire}
cw_p4_m3 p4_m3 vss {cwire}
cw_p4_m4 p4_m4 vss {cwire}
cw_p4_m5 p4_m5 vss {cwire}
cw_p4_m6 p4_m6 vss {cwire}
cw_p4_m7 p4_m7 vss {cwire}
cw_p4_m8 p4_m8 vss {cwire}
cw_p4_m9 p4_m9 vss {cwire}
cw_p4_m10 p4_m10 vss {cwire}
cw_p4_m11 p4_m11 vss {cwire}
cw_p4_m12 p4_m12 vss {cwire}
cw_p4_m13 p4_m13 vss {cwire}
cw_p4_m14 p4_m14 vss {cwire}

* START-UP
npu1 vdd nbias pu1 vdd pmos_rvt l=20n nfin=1 $ weak pull-up stack, about 1 uA when running
* Stack
npu2 pu1 nbias pu2 vdd pmos_rvt l=20n nfin=1
npu3 pu2 nbias kick vdd pmos_rvt l=20n nfin=1
nsense kick nbias vss vss nmos_lvt l=20n nfin=4 $ overpowers the stack once nbias is up
nkick pbias kick nbias vss nmos_lvt l=20n nfin=1 $ injects core current while dead
cw_pu1 pu1 vss {cwire}
cw_pu2 pu2 vss {cwire}
cw_kick kick vss {cwire}

* PUMP REFERENCE
* The amplifier holds rref at tap_mid, 0.393 of vdd, so the pump and amplifier currents follow
* vdd / R. The mirrors are deep stacks at a high current a fin for strong inversion, where a
* threshold error moves the current least. Each figure beside a device is its threshold sigma
* as 15 mV over the root of its fins times its depth.
rref rref vss {25.5k*rscale}
nref_0 rref gate ref_m0 vdd pmos_lvt l=20n nfin=16 $ 10 uA into rref, 16 deep for strong inversion, 0.94 mV
nref_1 ref_m0 gate ref_m1 vdd pmos_lvt l=20n nfin=16
nref_2 ref_m1 gate ref_m2 vdd pmos_lvt l=20n nfin=16
nref_3 ref_m2 gate ref_m3 vdd pmos_lvt l=20n nfin=16
nref_4 ref_m3 gate ref_m4 vdd pmos_lvt l=20n nfin=16
nref_5 ref_m4 gate ref_m5 vdd pmos_lvt l=20n nfin=16
nref_6 ref_m5 gate ref_m6 vdd pmos_lvt l=20n nfin=16
nref_7 ref_m6 gate ref_m7 vdd pmos_lvt l=20n nfin=16
nref_8 ref_m7 gate ref_m8 vdd pmos_lvt l=20n nfin=16
nref_9 ref_m8 gate ref_m9 vdd pmos_lvt l=20n nfin=16
nref_10 ref_m9 gate ref_m10 vdd pmos_lvt l=20n nfin=16
nref_11 ref_m10 gate ref_m11 vdd pmos_lvt l=20n nfin=16
nref_12 ref_m11 gate ref_m12 vdd pmos_lvt l=20n nfin=16
nref_13 ref_m12 gate ref_m13 vdd pmos_lvt l=20n nfin=16
nref_14 ref_m13 gate ref_m14 vdd pmos_lvt l=20n nfin=16
nref_15 ref_m14 gate vdd vdd pmos_lvt l=20n nfin=16
ncp_0 ibias_cp gate cp_m0 vdd pmos_lvt l=20n nfin=16 $ copy of nref, 10 uA to the pump
ncp_1 cp_m0 gate cp_m1 vdd pmos_lvt l=20n nfin=16
ncp_2 cp_m1 gate cp_m2 vdd pmos_lvt l=20n nfin=16
ncp_3 cp_m2 gate cp_m3 vdd pmos_lvt l=20n nfin=16
ncp_4 cp_m3 gate cp_m4 vdd pmos_lvt l=20n nfin=16
ncp_5 cp_m4 gate cp_m5 vdd pmos_lvt l=20n nfin=16
ncp_6 cp_m5 gate cp_m6 vdd pmos_lvt l=20n nfin=16
ncp_7 cp_m6 gate cp_m7 vdd pmos_lvt l=20n nfin=16
ncp_8 cp_m7 gate cp_m8 vdd pmos_lvt l=20n nfin=16
ncp_9 cp_m8 gate cp_m9 vdd pmos_lvt l=20n nfin=16
ncp_10 cp_m9 gate cp_m10 vdd pmos_lvt l=20n nfin=16
ncp_11 cp_m10 gate cp_m11 vdd pmos_lvt l=20n nfin=16
ncp_12 cp_m11 gate cp_m12 vdd pmos_lvt l=20n nfin=16
ncp_13 cp_m12 gate cp_m13 vdd pmos_lvt l=20n nfin=16
ncp_14 cp_m13 gate cp_m14 vdd pmos_lvt l=20n nfin=16
ncp_15 cp_m14 gate vdd vdd pmos_lvt l=20n nfin=16
namp_0 ibias_amp gate amp_m0 vdd pmos_lvt l=20n nfin=8 $ density of nref, 10 uA to the amplifier
namp_1 amp_m0 gate amp_m1 vdd pmos_lvt l=20n nfin=8
namp_2 amp_m1 gate amp_m2 vdd pmos_lvt l=20n nfin=8
namp_3 amp_m2 gate amp_m3 vdd pmos_lvt l=20n nfin=8
namp_4 amp_m3 gate amp_m4 vdd pmos_lvt l=20n nfin=8
namp_5 amp_m4 gate amp_m5 vdd pmos_lvt l=20n nfin=8
namp_6 amp_m5 gate amp_m6 vdd pmos_lvt l=20n nfin=8
namp_7 amp_m6 gate vdd vdd pmos_lvt l=20n nfin=8

* Reference amplifier
nrtail rtail pbias vdd vdd pmos_lvt l=20n nfin=4 $ 10 uA from the core
nrinp_0 rmirror rref rinp_m0 vdd pmos_slvt l=20n nfin=96 $ weak inversion, 1.1 mV
nrinp_1 rinp_m0 rref rtail vdd pmos_slvt l=20n nfin=96
nrinn_0 gate tap_mid rinn_m0 vdd pmos_slvt l=20n nfin=96 $ matches nrinp
nrinn_1 rinn_m0 tap_mid rtail vdd pmos_slvt l=20n nfin=96
nrload_d_0 rmirror rmirror rload_dm0 vss nmos_lvt l=20n nfin=112 $ mirror load, weakly inverted so that gate can fall to 0.15 V, 1.0 mV
nrload_d_1 rload_dm0 rmirror vss vss nmos_lvt l=20n nfin=112
nrload_o_0 gate rmirror rload_om0 vss nmos_lvt l=20n nfin=112 $ matches nrload_d
nrload_o_1 rload_om0 rmirror vss vss nmos_lvt l=20n nfin=112
ccomp gate vdd {1p*cscale} $ dominant pole, returned to vdd like the gate
cw_ref_m0 ref_m0 vss {cwire}
cw_ref_m1 ref_m1 vss {cwire}
cw_ref_m2 ref_m2 vss {cwire}
cw_ref_m3 ref_m3 vss {cwire}
cw_ref_m4 ref_m4 vss {cwire}
cw_ref_m5 ref_m5 vss {cwire}
cw_ref_m6 ref_m6 vss {cwire}
cw_ref_m7 ref_m7 vss {cwire}
cw_ref_m8 ref_m8 vss {cwire}
cw_ref_m9 ref_m9 vss {cwire}
cw_ref_m10 ref_m10 vss {cwire}
cw_ref_m11 ref_m11 vss {cwire}
cw_ref_m12 ref_m12 vss {cwire}
cw_ref_m13 ref_m13 vss {cwire}
cw_ref_m14 ref_m14 vss {cwire}
cw_cp_m0 cp_m0 vss {cwire}
cw_cp_m1 cp_m1 vss {cwire}
cw_cp_m2 cp_m2 vss {cwire}
cw_cp_m3 cp_m3 vss {cwire}
cw_cp_m4 cp_m4 vss {cwire}
cw_cp_m5 cp_m5 vss {cwire}
cw_cp_m6 cp_m6 vss {cwire}
cw_cp_m7 cp_m7 vss {cwire}
cw_cp_m8 cp_m8 vss {cwire}
cw_cp_m9 cp_m9 vss {cwire}
cw_cp_m10 cp_m10 vss {cwire}
cw_cp_m11 cp_m11 vss {cwire}
cw_cp_m12 cp_m12 vss {cwire}
cw_cp_m13 cp_m13 vss {cwire}
cw_cp_m14 cp_m14 vss {cwire}
cw_amp_m0 amp_m0 vss {cwire}
cw_amp_m1 amp_m1 vss {cwire}
cw_amp_m2 amp_m2 vss {cwire}
cw_amp_m3 amp_m3 vss {cwire}
cw_amp_m4 amp_m4 vss {cwire}
cw_amp_m5 amp_m5 vss {cwire}
cw_amp_m6 amp_m6 vss {cwire}
cw_rinp_m0 rinp_m0 vss {cwire}
cw_rinn_m0 rinn_m0 vss {cwire}
cw_rload_dm0 rload_dm0 vss {cwire}
cw_rload_om0 rload_om0 vss {cwire}
cw_rref rref vss {cwire}
cw_gate gate vss {cwire}
cw_rtail rtail vss {cwire}
cw_rmirror rmirror vss {cwire}

* HEADER REFERENCE
nnref_0 href nbias nref_m0 vss nmos_lvt l=20n nfin=124 $ 3.9 times nn1 for 40 uA, which keeps the ring current of the single devices
nnref_1 nref_m0 nbias nref_m1 vss nmos_lvt l=20n nfin=124
nnref_2 nref_m1 nbias nref_m2 vss nmos_lvt l=20n nfin=124
nnref_3 nref_m2 nbias nref_m3 vss nmos_lvt l=20n nfin=124
nnref_4 nref_m3 nbias nref_m4 vss nmos_lvt l=20n nfin=124
nnref_5 nref_m4 nbias nref_m5 vss nmos_lvt l=20n nfin=124
nnref_6 nref_m5 nbias nref_m6 vss nmos_lvt l=20n nfin=124
nnref_7 nref_m6 nbias nref_m7 vss nmos_lvt l=20n nfin=124
nnref_8 nref_m7 nbias nref_m8 vss nmos_lvt l=20n nfin=124
nnref_9 nref_m8 nbias nref_m9 vss nmos_lvt l=20n nfin=124
nnref_10 nref_m9 nbias nref_m10 vss nmos_lvt l=20n nfin=124
nnref_11 nref_m10 nbias nref_m11 vss nmos_lvt l=20n nfin=124
nnref_12 nref_m11 nbias nref_m12 vss nmos_lvt l=20n nfin=124
nnref_13 nref_m12 nbias nref_m13 vss nmos_lvt l=20n nfin=124
nnref_14 nref_m13 nbias nref_m14 vss nmos_lvt l=20n nfin=124
nnref_15 nref_m14 nbias vss vss nmos_lvt l=20n nfin=124
npref_0 href href pref_m0 vdd pmos_lvt l=20n nfin=64 $ header reference, 8 deep at the single 8-fin density, 0.66 mV
npref_1 pref_m0 href pref_m1 vdd pmos_lvt l=20n nfin=64
npref_2 pref_m1 href pref_m2 vdd pmos_lvt l=20n nfin=64
npref_3 pref_m2 href pref_m3 vdd pmos_lvt l=20n nfin=64
npref_4 pref_m3 href pref_m4 vdd pmos_lvt l=20n nfin=64
npref_5 pref_m4 href pref_m5 vdd pmos_lvt l=20n nfin=64
npref_6 pref_m5 href pref_m6 vdd pmos_lvt l=20n nfin=64
npref_7 pref_m6 href vdd vdd pmos_lvt l=20n nfin=64
cw_href href vss {cwire}
cw_nref_m0 nref_m0 vss {cwire}
cw_nref_m1 nref_m1 vss {cwire}
cw_nref_m2 nref_m2 vss {cwire}
cw_nref_m3 nref_m3 vss {cwire}
cw_nref_m4 nref_m4 vss {cwire}
cw_nref_m5 nref_m5 vss {cwire}
cw_nref_m6 nref_m6 vss {cwire}
cw_nref_m7 nref_m7 vss {cwire}
cw_nref_m8 nref_m8 vss {cwire}
cw_nref_m9 nref_m9 vss {cwire}
cw_nref_m10 nref_m10 vss {cwire}
cw_nref_m11 nref_m11 vss {cwire}
cw_nref_m12 nref_m12 vss {cwire}
cw_nref_m13 nref_m13 vss {cwire}
cw_nref_m14 nref_m14 vss {cwire}
cw_pref_m0 pref_m0 vss {cwire}
cw_pref_m1 pref_m1 vss {cwire}
cw_pref_m2 pref_m2 vss {cwire}
cw_pref_m3 pref_m3 vss {cwire}
cw_pref_m4 pref_m4 vss {cwire}
cw_pref_m5 pref_m5 vss {cwire}
cw_pref_m6 pref_m6 vss {cwire}

* HEADER FILTER
* The capacitor returns to vdd so that supply noise above the pole leaves the header's
* gate-source voltage alone. While start is high the resistor is shorted and a second
* reference leg doubles the slew. That leg is switched at its gates, not its drains,
* so that both legs keep the same density and vbh does not step when start falls.
rfilt href vbh {500k*rscale}
cfilt vbh vdd {20p*cscale}
nsw_n href start vbh vss nmos_slvt l=20n nfin=8 $ bypass, low resistance near 0.3 V
nsw_p href startb vbh vdd pmos_slvt l=20n nfin=8 $ bypass, other half
nnboost_0 href boostn nboost_m0 vss nmos_lvt l=20n nfin=124 $ start leg sink, copy of nnref
nnboost_1 nboost_m0 boostn nboost_m1 vss nmos_lvt l=20n nfin=124
nnboost_2 nboost_m1 boostn nboost_m2 vss nmos_lvt l=20n nfin=124
nnboost_3 nboost_m2 boostn nboost_m3 vss nmos_lvt l=20n nfin=124
nnboost_4 nboost_m3 boostn nboost_m4 vss nmos_lvt l=20n nfin=124
nnboost_5 nboost_m4 boostn nboost_m5 vss nmos_lvt l=20n nfin=124
nnboost_6 nboost_m5 boostn nboost_m6 vss nmos_lvt l=20n nfin=124
nnboost_7 nboost_m6 boostn nboost_m7 vss nmos_lvt l=20n nfin=124
nnboost_8 nboost_m7 boostn nboost_m8 vss nmos_lvt l=20n nfin=124
nnboost_9 nboost_m8 boostn nboost_m9 vss nmos_lvt l=20n nfin=124
nnboost_10 nboost_m9 boostn nboost_m10 vss nmos_lvt l=20n nfin=124
nnboost_11 nboost_m10 boostn nboost_m11 vss nmos_lvt l=20n nfin=124
nnboost_12 nboost_m11 boostn nboost_m12 vss nmos_lvt l=20n nfin=124
nnboost_13 nboost_m12 boostn nboost_m13 vss nmos_lvt l=20n nfin=124
nnboost_14 nboost_m13 boostn nboost_m14 vss nmos_lvt l=20n nfin=124
nnboost_15 nboost_m14 boostn vss vss nmos_lvt l=20n nfin=124
nnboost_on nbias start boostn vss nmos_slvt l=20n nfin=1 $ gate pass, low voltage side
npboost_on nbias startb boostn vdd pmos_slvt l=20n nfin=1 $ gate pass, other half
nnboost_off boostn startb vss vss nmos_rvt l=20n nfin=1 $ holds the sink off
npboost_0 href boostp pboost_m0 vdd pmos_lvt l=20n nfin=64 $ start leg diode, copy of npref
npboost_1 pboost_m0 boostp pboost_m1 vdd pmos_lvt l=20n nfin=64
npboost_2 pboost_m1 boostp pboost_m2 vdd pmos_lvt l=20n nfin=64
npboost_3 pboost_m2 boostp pboost_m3 vdd pmos_lvt l=20n nfin=64
npboost_4 pboost_m3 boostp pboost_m4 vdd pmos_lvt l=20n nfin=64
npboost_5 pboost_m4 boostp pboost_m5 vdd pmos_lvt l=20n nfin=64
npboost_6 pboost_m5 boostp pboost_m6 vdd pmos_lvt l=20n nfin=64
npboost_7 pboost_m6 boostp vdd vdd pmos_lvt l=20n nfin=64
nnbooth_on href start boostp vss nmos_slvt l=20n nfin=1 $ gate pass
npbooth_on href startb boostp vdd pmos_slvt l=20n nfin=1 $ gate pass, other half
npbooth_off boostp start vdd vdd pmos_rvt l=20n nfin=1 $ holds the diode copy off
* Local inverter for startb
ninv_n startb start vss vss nmos_rvt l=20n nfin=1
ninv_p startb start vdd vdd pmos_rvt l=20n nfin=1
cw_startb startb vss {cwire}
cw_boostn boostn vss {cwire}
cw_boostp boostp vss {cwire}
cw_nboost_m0 nboost_m0 vss {cwire}
cw_nboost_m1 nboost_m1 vss {cwire}
cw_nboost_m2 nboost_m2 vss {cwire}
cw_nboost_m3 nboost_m3 vss {cwire}
cw_nboost_m4 nboost_m4 vss {cwire}
cw_nboost_m5 nboost_m5 vss {cwire}
cw_nboost_m6 nboost_m6 vss {cwire}
cw_nboost_m7 nboost_m7 vss {cwire}
cw_nboost_m8 nboost_m8 vss {cwire}
cw_nboost_m9 nboost_m9 vss {cwire}
cw_nboost_m10 nboost_m10 vss {cwire}
cw_nboost_m11 nboost_m11 vss {cwire}
cw_nboost_m12 nboost_m12 vss {cwire}
cw_nboost_m13 nboost_m13 vss {cwire}
cw_nboost_m14 nboost_m14 vss {cwire}
cw_pboost_m0 pboost_m0 vss {cwire}
cw_pboost_m1 pboost_m1 vss {cwire}
cw_pboost_m2 pboost_m2 vss {cwire}
cw_pboost_m3 pboost_m3 vss {cwire}
cw_pboost_m4 pboost_m4 vss {cwire}
cw_pboost_m5 pboost_m5 vss {cwire}
cw_pboost_m6 pboost_m6 vss {cwire}

* MID-RAIL REFERENCE
* The taps are fixed fractions of vdd and the selected one reaches vmid through a pass gate
* that carries no DC current, so neither the switches nor rscale move the levels.
rtop vdd tap_high {36.5k*rscale} $ 0.479 vdd, 0.335 V
rstep_high tap_high tap_mid {6k*rscale} $ 0.393 vdd, 0.275 V
rstep_low tap_mid tap_low {6k*rscale} $ 0.307 vdd, 0.215 V
rbottom tap_low vss {21.5k*rscale}
cmid vmid vss {0.2p*cscale}

* TAP SELECT
* kv0 picks the upper tap and kv1 the lower one. kv = 11 is not used, and gives a level
* between the two.
nkv0b_p kv0b kv0 vdd vdd pmos_rvt l=20n nfin=1 $ local inverters, static
nkv0b_n kv0b kv0 vss vss nmos_rvt l=20n nfin=1
nkv1b_p kv1b kv1 vdd vdd pmos_rvt l=20n nfin=1
nkv1b_n kv1b kv1 vss vss nmos_rvt l=20n nfin=1
nnor_p0 nor_m kv0 vdd vdd pmos_rvt l=20n nfin=2 $ NOR picks the middle tap
nnor_p1 midsel kv1 nor_m vdd pmos_rvt l=20n nfin=2
nnor_n0 midsel kv0 vss vss nmos_rvt l=20n nfin=1
nnor_n1 midsel kv1 vss vss nmos_rvt l=20n nfin=1
nmidselb_p midselb midsel vdd vdd pmos_rvt l=20n nfin=1
nmidselb_n midselb midsel vss vss nmos_rvt l=20n nfin=1
nhigh_n tap_high kv0 vmid vss nmos_slvt l=20n nfin=2 $ pass gates, no DC current
nhigh_p tap_high kv0b vmid vdd pmos_slvt l=20n nfin=2
nmid_n tap_mid midsel vmid vss nmos_slvt l=20n nfin=2
nmid_p tap_mid midselb vmid vdd pmos_slvt l=20n nfin=2
nlow_n tap_low kv1 vmid vss nmos_slvt l=20n nfin=2
nlow_p tap_low kv1b vmid vdd pmos_slvt l=20n nfin=2
cw_tap_high tap_high vss {cwire}
cw_tap_mid tap_mid vss {cwire}
cw_tap_low tap_low vss {cwire}
cw_kv0b kv0b vss {cwire}
cw_kv1b kv1b vss {cwire}
cw_nor_m nor_m vss {cwire}
cw_midsel midsel vss {cwire}
cw_midselb midselb vss {cwire}
.ends
