# Altone datasheet

Altone is a 4.8 GHz integer-N charge-pump PLL for the transmit clock of a 9.6 Gb/s half-rate serializer on ASAP7. It runs from a 300 MHz reference at N = 16, from 0.665 to 0.735 V and from -40 to 125 C. The design is pre-layout. Every figure here comes from the schematic (hand-written transistors on the ASAP7 predictive models with ideal R and C and 0.15 fF of wire on every local net), from the logic, or from NumPy, and says which run made it. No figure comes from an extracted layout, because no analog block is drawn.

## Pins

| Pin | Direction | Function |
|---|---|---|
| ref | in | 300 MHz reference |
| clk_out | out | 4.8 GHz output of the duty-cycle corrector, for eight DFFHQNx1 clock pins and 10 fF |
| fb | out | divided clock (fb_clk) for the logic |
| vctrl | analog | oscillator control voltage, for test |
| b0 to b3 | in | oscillator band, high switches load in (lower frequency) |
| icp0 to icp2 | in | pump current, 15 uA plus 5 uA a code step |
| p0 to p4 | in | divider program word, binary N from 8 to 31 |
| cal | in | forces vctrl to vmid for calibration |
| start | in | high during reset, starts the ring and settles the header bias |
| code_up0 to code_up3, code_dn0 to code_dn3 | in | duty trim, never both non-zero |
| cmpclk, swap | in | duty comparator clock (ref/8) and input swap |
| cmpp, cmpn | out | duty comparator decision, cmpp high when the duty is above 50% |
| vdd, vss | supply | 0.70 V nominal |

`blocks/altone.sp` holds these as the ports of `altone`. The logic will drive every input through kit cells.

## Blocks

| Block | Function | Devices | Note |
|---|---|---|---|
| bias | constant-gm reference, 10 uA outputs, vbh through a 16 kHz filter, vmid | 25 | `doc/bias.md` |
| pfd | NAND three-state detector, 51 ps reset delay at typical | 92 | `doc/pump.md` |
| cp, cp_amp | current-steering pump with replica-matched sink, unity-gain dump amplifier | 90, 12 | `doc/pump.md` |
| lpf | R1 8.5 k, C1 15 pF, C2 0.3 pF, R3 5 k, C3 0.1 pF | 0 | `doc/pump.md` |
| ring, loadbank, ringbuf | four-stage pseudo-differential ring, split header, 4-bit PMOS load bank, level restorer | 55, 4 (x8), 12 | `doc/oscillator.md` |
| div23, mmd_ext | four TSPC 2/3 cells with a parked fourth cell for N below 16 | 42 (x4), 34 | `doc/mmd.md` |
| dcc_buf, dcc_sense, strongarm | trimmed output buffer, two-pole sensor, StrongARM with input swap | 34, 0, 41 | `doc/dcc.md` |

The tone generator, MASH and p register are in `rtl/` and described in `doc/tone_generator.md`.

## Results

DATASHEET_RESULTS

## Open items

The rows and parts that are not built or not met stand in `signoff/pending`, each with its reason. The largest are the phase-domain model (bandwidth, phase margin, jitter, self-test bandwidth, model agreement), the rest of the logic with its bench, reset test and flow, the mismatch benches for the reference spur and the trimmed duty cycle, area, and the margins with doubled wire loads.
