.subckt ring vctrl vbh start outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3 vdd vss

* HEADER
nmain_a main vbh vdd vdd pmos_lvt l=20n nfin=600 $ with nmain_b mirrors the 5 uA a fin reference in bias, about 1.3 mA
nmain_b vv vbh main vdd pmos_lvt l=20n nfin=600 $ 40 nm stack keeps the ratio as vv moves with the corner
nlimit_a limit vbh vdd vdd pmos_lvt l=20n nfin=320 $ with nlimit_b caps the fine branch at about half the main current
nlimit_b fine vbh limit vdd pmos_lvt l=20n nfin=320 $ same stack as the main header, so the cap tracks it
nfine vv vctrl fine vdd pmos_slvt l=20n nfin=60 $ large enough for the gain at slow and hot at 0.665 V
cvv vv vss {1p*cscale} $ holds vv over a cycle, pole near 2 GHz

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
cw_limit limit vss {cwire}
cw_fine fine vss {cwire}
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
