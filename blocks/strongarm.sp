.subckt strongarm inp inn clk swap outp outn vdd vss

* SWAP CONTROL
* Static control, minimum size
nswapn swapb swap vss vss nmos_rvt l=20n nfin=1
nswapp swapb swap vdd vdd pmos_rvt l=20n nfin=1

* INPUT SWAP
ngpdn inp swapb gatep vss nmos_lvt l=20n nfin=2 $ passes a static input near mid-supply
ngpdp inp swap gatep vdd pmos_lvt l=20n nfin=2 $ matches the nmos half of the gate
* Same gate as the direct path
ngpsn inn swap gatep vss nmos_lvt l=20n nfin=2
ngpsp inn swapb gatep vdd pmos_lvt l=20n nfin=2
* Mirror of the gatep switches
ngndn inn swapb gaten vss nmos_lvt l=20n nfin=2
ngndp inn swap gaten vdd pmos_lvt l=20n nfin=2
ngnsn inp swap gaten vss nmos_lvt l=20n nfin=2
ngnsp inp swapb gaten vdd pmos_lvt l=20n nfin=2

* LATCH CORE
ntail tail clk vss vss nmos_lvt l=20n nfin=4 $ carries both input branches at the start of evaluation
ninp drainp gatep tail vss nmos_slvt l=20n nfin=4 $ slvt keeps gain at a 0.33 V common mode, 4 fins for offset
ninn drainn gaten tail vss nmos_slvt l=20n nfin=4 $ matched to ninp
nregnp latp latn drainp vss nmos_lvt l=20n nfin=2 $ regeneration, smaller than the input pair
nregnn latn latp drainn vss nmos_lvt l=20n nfin=2 $ matched to nregnp
nregpp latp latn vdd vdd pmos_lvt l=20n nfin=2 $ regeneration, balanced against nregnp
nregpn latn latp vdd vdd pmos_lvt l=20n nfin=2 $ matched to nregpp

* PRECHARGE
nprelp latp clk vdd vdd pmos_lvt l=20n nfin=1 $ resets within the low phase of a 37.5 MHz clock
npreln latn clk vdd vdd pmos_lvt l=20n nfin=1 $ matched to nprelp
npredp drainp clk vdd vdd pmos_lvt l=20n nfin=1 $ clears the input-pair drains so no decision is remembered
npredn drainn clk vdd vdd pmos_lvt l=20n nfin=1 $ matched to npredp

* LATCH BUFFERS
* Inverters isolate the latch nodes from the SR latch, whose input capacitance depends on the stored state and would otherwise favour the last decision.
* Small, equal load on both latch nodes
nbufpn setp latp vss vss nmos_lvt l=20n nfin=1
nbufpp setp latp vdd vdd pmos_lvt l=20n nfin=1
nbufnn setn latn vss vss nmos_lvt l=20n nfin=1 $ matched to nbufpn
nbufnp setn latn vdd vdd pmos_lvt l=20n nfin=1 $ matched to nbufpp

* OUTPUT SWAP
* The latch inputs are exchanged together with the inputs, so outp always means inp above inn and only the offset changes sign.
* Full-swing logic level, minimum size
nsetdn setp swapb set vss nmos_lvt l=20n nfin=1
nsetdp setp swap set vdd pmos_lvt l=20n nfin=1
nsetsn setn swap set vss nmos_lvt l=20n nfin=1
nsetsp setn swapb set vdd pmos_lvt l=20n nfin=1
nrstdn setn swapb reset vss nmos_lvt l=20n nfin=1
nrstdp setn swap reset vdd pmos_lvt l=20n nfin=1
nrstsn setp swap reset vss nmos_lvt l=20n nfin=1
nrstsp setp swapb reset vdd pmos_lvt l=20n nfin=1

* SR LATCH
* Nor pull-down, drives the logic input
nnsa outn set vss vss nmos_rvt l=20n nfin=2
nnsb outn outp vss vss nmos_rvt l=20n nfin=2
* Two-high nor stack
npsa outn outp sset vdd pmos_rvt l=20n nfin=2
npsb sset set vdd vdd pmos_rvt l=20n nfin=2
* Nor pull-down, drives the logic input
nnra outp reset vss vss nmos_rvt l=20n nfin=2
nnrb outp outn vss vss nmos_rvt l=20n nfin=2
* Two-high nor stack
npra outp outn sreset vdd pmos_rvt l=20n nfin=2
nprb sreset reset vdd vdd pmos_rvt l=20n nfin=2

* WIRE LOADS
cw_swapb swapb vss {cwire}
cw_gatep gatep vss {cwire}
cw_gaten gaten vss {cwire}
cw_tail tail vss {cwire}
cw_drainp drainp vss {cwire}
cw_drainn drainn vss {cwire}
cw_latp latp vss {cwire}
cw_latn latn vss {cwire}
cw_setp setp vss {cwire}
cw_setn setn vss {cwire}
cw_set set vss {cwire}
cw_reset reset vss {cwire}
cw_sset sset vss {cwire}
cw_sreset sreset vss {cwire}
.ends
