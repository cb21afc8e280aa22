.subckt loadbank node b0 b1 b2 b3 vss

* SWITCHED LOADS
* Each load is a PMOS whose gate is the ring node and whose channel terminals are the band bit.
* A high bit inverts the channel under the whole swing of the node, a low bit leaves only the
* overlap and fringe capacitance. No node is left floating, so the bank needs no switch device.
nload0 b0 node b0 b0 pmos_slvt l=20n nfin=88 $ one step is 4 to 5% of frequency in band 0
nload1 b1 node b1 b1 pmos_slvt l=20n nfin=176 $ 2 units
nload2 b2 node b2 b2 pmos_slvt l=20n nfin=352 $ 4 units
nload3 b3 node b3 b3 pmos_slvt l=20n nfin=704 $ 8 units

* BIT DECOUPLING
* The loads return their channel charge through the band bits. A local capacitor on each bit
* keeps the bit a quiet AC ground while the ring starts from an uneven state.
cdec0 b0 vss {125f*cscale} $ 1 pF on each bit line over the eight banks
cdec1 b1 vss {125f*cscale} $ 1 pF on each bit line over the eight banks
cdec2 b2 vss {125f*cscale} $ 1 pF on each bit line over the eight banks
cdec3 b3 vss {125f*cscale} $ 1 pF on each bit line over the eight banks
.ends
