.subckt dcc in code_up0 code_up1 code_up2 code_up3 code_dn0 code_dn1 code_dn2 code_dn3 cmpclk swap out cmpp cmpn vdd vss
xbuffer in code_up0 code_up1 code_up2 code_up3 code_dn0 code_dn1 code_dn2 code_dn3 out vdd vss dcc_buf
xsense out sense ref vss vdd dcc_sense
xcompare sense ref cmpclk swap cmpp cmpn vdd vss strongarm

cw_sense sense vss {cwire}
cw_ref ref vss {cwire}
.ends
