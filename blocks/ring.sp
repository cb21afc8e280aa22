.subckt ring vctrl vbh start hr0 hr1 outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3 vdd vss

* HEADER
* The main header, the limiter and the fine device are each a fixed part and two segments switched
* by gate buses. The stacks are pmos_lvt at 40 nm and mirror the 5 uA a fin reference in bias.
* hr = 10 is nominal and has the 600, 320 and 60 fins of the unsplit header.
nmain_a main vbh vdd vdd pmos_lvt l=20n nfin=330 $ with nmain_b 0.55 of the nominal main current, for 3.3 GHz at fast, hot and 0.735 V
nmain_b vv vbh main vdd pmos_lvt l=20n nfin=330 $ the stack keeps the ratio as vv moves with the corner
nsegment0_a segment0 gate0 vdd vdd pmos_lvt l=20n nfin=90 $ with nsegment0_b 0.15, on with hr0
nsegment0_b vv gate0 segment0 vdd pmos_lvt l=20n nfin=90
nsegment1_a segment1 gate1 vdd vdd pmos_lvt l=20n nfin=270 $ with nsegment1_b 0.45, on with hr1
nsegment1_b vv gate1 segment1 vdd pmos_lvt l=20n nfin=270
nlimit_a limit vbh vdd vdd pmos_lvt l=20n nfin=224 $ the limiter caps the fine branch at about half the main current
nlimit_b fine vbh limit vdd pmos_lvt l=20n nfin=224 $ same stack as the main header, so the cap tracks it
nlimit_segment0_a limit_segment0 gate0 vdd vdd pmos_lvt l=20n nfin=80
nlimit_segment0_b fine_segment0 gate0 limit_segment0 vdd pmos_lvt l=20n nfin=80
nlimit_segment1_a limit_segment1 gate1 vdd vdd pmos_lvt l=20n nfin=96
nlimit_segment1_b fine_segment1 gate1 limit_segment1 vdd pmos_lvt l=20n nfin=96
nfine vv vctrl fine vdd pmos_slvt l=20n nfin=42 $ 60 fins at hr = 10, large enough for the gain at slow and hot at 0.665 V
nfine_segment0 vv vctrl fine_segment0 vdd pmos_slvt l=20n nfin=30 $ each fine segment runs only under its limiter segment
nfine_segment1 vv vctrl fine_segment1 vdd pmos_slvt l=20n nfin=18
cvv vv vss {1p*cscale} $ holds vv over a cycle, pole near 2 GHz

* COARSE STEP GATES
* A segment's bus passes vbh when its bit is high and is pulled to vdd when it is low, so vbh sees
* only gate charge when hr moves. The pass carries the segments' gate leakage, and a one-fin pass
* dropped enough of vbh to lower the frequency by 0.1%, so each pass has a fin for about 50 gate fins.
ninvert0_up hr0b hr0 vdd vdd pmos_rvt l=20n nfin=1
ninvert0_dn hr0b hr0 vss vss nmos_rvt l=20n nfin=1
npass0_n gate0 hr0 vbh vss nmos_rvt l=20n nfin=6
npass0_p gate0 hr0b vbh vdd pmos_rvt l=20n nfin=6
ngate0_off gate0 hr0 vdd vdd pmos_rvt l=20n nfin=1
ninvert1_up hr1b hr1 vdd vdd pmos_rvt l=20n nfin=1
ninvert1_dn hr1b hr1 vss vss nmos_rvt l=20n nfin=1
npass1_n gate1 hr1 vbh vss nmos_rvt l=20n nfin=15
npass1_p gate1 hr1b vbh vdd pmos_rvt l=20n nfin=15
ngate1_off gate1 hr1 vdd vdd pmos_rvt l=20n nfin=1

* START
nstart_dn outp0 start vss vss nmos_slvt l=20n nfin=96 $ full-supply gate, outvotes the stage 0 pull-up
nstart_up vv start outn0 vss nmos_slvt l=20n nfin=96 $ full-supply gate, outvotes the stage 0 pull-down
nbalance_dn outn0 vss vss vss nmos_slvt l=20n nfin=96 $ off, matches the load of nstart_dn
nbalance_up vv vss outp0 vss nmos_slvt l=20n nfin=96 $ off, matches the load of nstart_up

* INVERTERS
* The return is crossed, outp3 to outn0 and outn3 to outp0, so the loop inverts differentially.
* Each pull-up and pull-down is two 160-fin devices in series, a 40 nm gate against flicker noise.
* The pull-ups are sized so that vv sits near 0.44 V, and the pull-downs match them at this swing.
noutp0_pu_a outp0_pu outn3 vv vv pmos_slvt l=20n nfin=160
noutp0_pu_b outp0 outn3 outp0_pu vv pmos_slvt l=20n nfin=160
noutp0_pd_a outp0 outn3 outp0_pd vss nmos_slvt l=20n nfin=160
noutp0_pd_b outp0_pd outn3 vss vss nmos_slvt l=20n nfin=160
noutn0_pu_a outn0_pu outp3 vv vv pmos_slvt l=20n nfin=160
noutn0_pu_b outn0 outp3 outn0_pu vv pmos_slvt l=20n nfin=160
noutn0_pd_a outn0 outp3 outn0_pd vss nmos_slvt l=20n nfin=160
noutn0_pd_b outn0_pd outp3 vss vss nmos_slvt l=20n nfin=160
noutp1_pu_a outp1_pu outp0 vv vv pmos_slvt l=20n nfin=160
noutp1_pu_b outp1 outp0 outp1_pu vv pmos_slvt l=20n nfin=160
noutp1_pd_a outp1 outp0 outp1_pd vss nmos_slvt l=20n nfin=160
noutp1_pd_b outp1_pd outp0 vss vss nmos_slvt l=20n nfin=160
noutn1_pu_a outn1_pu outn0 vv vv pmos_slvt l=20n nfin=160
noutn1_pu_b outn1 outn0 outn1_pu vv pmos_slvt l=20n nfin=160
noutn1_pd_a outn1 outn0 outn1_pd vss nmos_slvt l=20n nfin=160
noutn1_pd_b outn1_pd outn0 vss vss nmos_slvt l=20n nfin=160
noutp2_pu_a outp2_pu outp1 vv vv pmos_slvt l=20n nfin=160
noutp2_pu_b outp2 outp1 outp2_pu vv pmos_slvt l=20n nfin=160
noutp2_pd_a outp2 outp1 outp2_pd vss nmos_slvt l=20n nfin=160
noutp2_pd_b outp2_pd outp1 vss vss nmos_slvt l=20n nfin=160
noutn2_pu_a outn2_pu outn1 vv vv pmos_slvt l=20n nfin=160
noutn2_pu_b outn2 outn1 outn2_pu vv pmos_slvt l=20n nfin=160
noutn2_pd_a outn2 outn1 outn2_pd vss nmos_slvt l=20n nfin=160
noutn2_pd_b outn2_pd outn1 vss vss nmos_slvt l=20n nfin=160
noutp3_pu_a outp3_pu outp2 vv vv pmos_slvt l=20n nfin=160
noutp3_pu_b outp3 outp2 outp3_pu vv pmos_slvt l=20n nfin=160
noutp3_pd_a outp3 outp2 outp3_pd vss nmos_slvt l=20n nfin=160
noutp3_pd_b outp3_pd outp2 vss vss nmos_slvt l=20n nfin=160
noutn3_pu_a outn3_pu outn2 vv vv pmos_slvt l=20n nfin=160
noutn3_pu_b outn3 outn2 outn3_pu vv pmos_slvt l=20n nfin=160
noutn3_pd_a outn3 outn2 outn3_pd vss nmos_slvt l=20n nfin=160
noutn3_pd_b outn3_pd outn2 vss vss nmos_slvt l=20n nfin=160

* KEEPERS
* Each keeper is a quarter of the stacked pull-up or pull-down.
noutp0_kpu outp0 outn0 vv vv pmos_slvt l=20n nfin=20
noutp0_kpd outp0 outn0 vss vss nmos_slvt l=20n nfin=20
noutn0_kpu outn0 outp0 vv vv pmos_slvt l=20n nfin=20
noutn0_kpd outn0 outp0 vss vss nmos_slvt l=20n nfin=20
noutp1_kpu outp1 outn1 vv vv pmos_slvt l=20n nfin=20
noutp1_kpd outp1 outn1 vss vss nmos_slvt l=20n nfin=20
noutn1_kpu outn1 outp1 vv vv pmos_slvt l=20n nfin=20
noutn1_kpd outn1 outp1 vss vss nmos_slvt l=20n nfin=20
noutp2_kpu outp2 outn2 vv vv pmos_slvt l=20n nfin=20
noutp2_kpd outp2 outn2 vss vss nmos_slvt l=20n nfin=20
noutn2_kpu outn2 outp2 vv vv pmos_slvt l=20n nfin=20
noutn2_kpd outn2 outp2 vss vss nmos_slvt l=20n nfin=20
noutp3_kpu outp3 outn3 vv vv pmos_slvt l=20n nfin=20
noutp3_kpd outp3 outn3 vss vss nmos_slvt l=20n nfin=20
noutn3_kpu outn3 outp3 vv vv pmos_slvt l=20n nfin=20
noutn3_kpd outn3 outp3 vss vss nmos_slvt l=20n nfin=20

* WIRES
cw_main main vss {cwire}
cw_segment0 segment0 vss {cwire}
cw_segment1 segment1 vss {cwire}
cw_gate0 gate0 vss {cwire}
cw_gate1 gate1 vss {cwire}
cw_hr0b hr0b vss {cwire}
cw_hr1b hr1b vss {cwire}
cw_limit limit vss {cwire}
cw_limit_segment0 limit_segment0 vss {cwire}
cw_limit_segment1 limit_segment1 vss {cwire}
cw_fine fine vss {cwire}
cw_fine_segment0 fine_segment0 vss {cwire}
cw_fine_segment1 fine_segment1 vss {cwire}
cw_vv vv vss {cwire}
cw_outp0_pu outp0_pu vss {cwire}
cw_outp0_pd outp0_pd vss {cwire}
cw_outn0_pu outn0_pu vss {cwire}
cw_outn0_pd outn0_pd vss {cwire}
cw_outp1_pu outp1_pu vss {cwire}
cw_outp1_pd outp1_pd vss {cwire}
cw_outn1_pu outn1_pu vss {cwire}
cw_outn1_pd outn1_pd vss {cwire}
cw_outp2_pu outp2_pu vss {cwire}
cw_outp2_pd outp2_pd vss {cwire}
cw_outn2_pu outn2_pu vss {cwire}
cw_outn2_pd outn2_pd vss {cwire}
cw_outp3_pu outp3_pu vss {cwire}
cw_outp3_pd outp3_pd vss {cwire}
cw_outn3_pu outn3_pu vss {cwire}
cw_outn3_pd outn3_pd vss {cwire}
.ends
