.subckt div23 in mod_in p mod_out out vdd vss

* MODULUS INPUT
* Drives one gate pair only
nmod_in_p mod_in_b mod_in vdd vdd pmos_rvt l=20n nfin=1
nmod_in_n mod_in_b mod_in vss vss nmos_rvt l=20n nfin=1

* COUNT FLIP-FLOP, FIRST STAGE
* count_pre = !(out | p & mod_out), charged only while in is low
* Third device of a three-high stack
ncount_p1 count_s1 p vdd vdd pmos_rvt l=20n nfin=2
ncount_p2 count_s1 mod_out vdd vdd pmos_rvt l=20n nfin=2
ncount_p3 count_s2 out count_s1 vdd pmos_rvt l=20n nfin=2 $ three-high stack charges within half of a 7 GHz period
ncount_p4 count_pre in count_s2 vdd pmos_rvt l=20n nfin=2 $ clock device next to the output to limit charge sharing
ncount_n1 count_pre out vss vss nmos_rvt l=20n nfin=1 $ single device, discharge is not timing critical
* Discharge is not timing critical
ncount_n2 count_pre p count_s3 vss nmos_rvt l=20n nfin=1
ncount_n3 count_s3 mod_out vss vss nmos_rvt l=20n nfin=1

* COUNT FLIP-FLOP, SECOND STAGE
ncount_p5 count_eval in vdd vdd pmos_rvt l=20n nfin=1 $ precharge has the whole low phase
* Must discharge before count_pre falls after the edge
ncount_n4 count_eval count_pre count_s4 vss nmos_rvt l=20n nfin=2
ncount_n5 count_s4 in vss vss nmos_rvt l=20n nfin=2

* COUNT FLIP-FLOP, THIRD STAGE
ncount_p6 count_q count_eval vdd vdd pmos_rvt l=20n nfin=2 $ overrides the keeper on a rising count
* Two-high stack overrides the keeper
ncount_n6 count_q count_eval count_s5 vss nmos_rvt l=20n nfin=2
ncount_n7 count_s5 in vss vss nmos_rvt l=20n nfin=2

* COUNT KEEPER AND OUTPUT
* Light load on the dynamic node
ncount_p7 count_qb count_q vdd vdd pmos_rvt l=20n nfin=1
ncount_n8 count_qb count_q vss vss nmos_rvt l=20n nfin=1
* Weak keeper, two in series
ncount_p8 count_k1 count_qb vdd vdd pmos_rvt l=20n nfin=1
ncount_p9 count_q count_qb count_k1 vdd pmos_rvt l=20n nfin=1
ncount_n9 count_q count_qb count_k2 vss nmos_rvt l=20n nfin=1
ncount_n10 count_k2 count_qb vss vss nmos_rvt l=20n nfin=1
* Drives the next cell clock and this cell
ncount_p10 out count_qb vdd vdd pmos_rvt l=20n nfin=2
ncount_n11 out count_qb vss vss nmos_rvt l=20n nfin=2

* MODULUS FLIP-FLOP, FIRST STAGE
* mod_pre = !(count_qb | mod_in_b), the count output and the modulus input
nmod_p1 mod_s1 mod_in_b vdd vdd pmos_rvt l=20n nfin=2 $ third device of a three-high stack
nmod_p2 mod_s2 count_qb mod_s1 vdd pmos_rvt l=20n nfin=2 $ three-high stack charges within half of a 7 GHz period
nmod_p3 mod_pre in mod_s2 vdd pmos_rvt l=20n nfin=2 $ clock device next to the output to limit charge sharing
* Discharge is not timing critical
nmod_n1 mod_pre count_qb vss vss nmos_rvt l=20n nfin=1
nmod_n2 mod_pre mod_in_b vss vss nmos_rvt l=20n nfin=1

* MODULUS FLIP-FLOP, SECOND STAGE
nmod_p4 mod_eval in vdd vdd pmos_rvt l=20n nfin=1 $ precharge has the whole low phase
* Must discharge before mod_pre falls after the edge
nmod_n3 mod_eval mod_pre mod_s3 vss nmos_rvt l=20n nfin=2
nmod_n4 mod_s3 in vss vss nmos_rvt l=20n nfin=2

* MODULUS FLIP-FLOP, THIRD STAGE
nmod_p5 mod_q mod_eval vdd vdd pmos_rvt l=20n nfin=2 $ overrides the keeper on a rising modulus
* Two-high stack overrides the keeper
nmod_n5 mod_q mod_eval mod_s4 vss nmos_rvt l=20n nfin=2
nmod_n6 mod_s4 in vss vss nmos_rvt l=20n nfin=2

* MODULUS KEEPER AND OUTPUT
* Light load on the dynamic node
nmod_p6 mod_qb mod_q vdd vdd pmos_rvt l=20n nfin=1
nmod_n7 mod_qb mod_q vss vss nmos_rvt l=20n nfin=1
* Weak keeper, two in series
nmod_p7 mod_k1 mod_qb vdd vdd pmos_rvt l=20n nfin=1
nmod_p8 mod_q mod_qb mod_k1 vdd pmos_rvt l=20n nfin=1
nmod_n8 mod_q mod_qb mod_k2 vss nmos_rvt l=20n nfin=1
nmod_n9 mod_k2 mod_qb vss vss nmos_rvt l=20n nfin=1
* Drives the previous cell and the extension
nmod_p9 mod_out mod_qb vdd vdd pmos_rvt l=20n nfin=2
nmod_n10 mod_out mod_qb vss vss nmos_rvt l=20n nfin=2

* WIRE LOADS
cw_mod_in_b mod_in_b vss {cwire}
cw_count_s1 count_s1 vss {cwire}
cw_count_s2 count_s2 vss {cwire}
cw_count_s3 count_s3 vss {cwire}
cw_count_s4 count_s4 vss {cwire}
cw_count_s5 count_s5 vss {cwire}
cw_count_pre count_pre vss {cwire}
cw_count_eval count_eval vss {cwire}
cw_count_q count_q vss {cwire}
cw_count_qb count_qb vss {cwire}
cw_count_k1 count_k1 vss {cwire}
cw_count_k2 count_k2 vss {cwire}
cw_mod_s1 mod_s1 vss {cwire}
cw_mod_s2 mod_s2 vss {cwire}
cw_mod_s3 mod_s3 vss {cwire}
cw_mod_s4 mod_s4 vss {cwire}
cw_mod_pre mod_pre vss {cwire}
cw_mod_eval mod_eval vss {cwire}
cw_mod_q mod_q vss {cwire}
cw_mod_qb mod_qb vss {cwire}
cw_mod_k1 mod_k1 vss {cwire}
cw_mod_k2 mod_k2 vss {cwire}

.ends div23
