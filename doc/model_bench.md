# Model bench

The model bench measures every block that the phase-domain model needs at one corner and then runs the model. Its driver `benches/model.tcl` and the loop bench's `benches/loop.tcl` both source `benches/corner_blocks.tcl`, which writes the decks and takes the presets, so the two benches measure the band, the calibration and the pump in the same way. Neither bench reads a result of the other, and each measures what it needs at its own corner.

Every deck is a plain ngspice deck that includes the corner header and the bench netlist, with the Tcl driver filling in the corner's values. The decks stay in the run folder and can be run there by hand. Every control into an analog block comes from a kit cell, as in the loop decks.

## Presets

These are shared with the loop bench.

- Ring points. The bias, ring, load bank and buffer run for 3 ns with vctrl from a source, and the frequency is taken over eight periods from the fourth rising edge of `clk`. The divider and corrector inputs on `clk` are replaced by 1 fF. With them as transistors a point costs 3.5 times as much, and in a scratch run at typical the frequency moved by less than 0.001 % (4.14897 against 4.14901 GHz in band 8 at vmid).
- Band. A binary search over the band code at vmid, then the nearer neighbour, as the logic does it. vmid is the bias string's middle tap, 0.275 V times vdd / 0.7 (0.2888 V at fast_cold and 0.2613 V at slow_hot).
- Calibration levels. A DC run of the bias, the pump with `cal` high, its amplifier and the filter, with copies of the ring's header devices as load, gives vctrl at kv = 00, 01 and 10. The held levels include the amplifier's own offset.
- Counts. A ring point at each held level gives the frequency, and the count is floor(f / 4 * 512 / 300 MHz), the 512-cycle window of the logic. The icp code comes from `altone.calibration.icp_code` with D = count(kv = 10) - count(kv = 01). The driver stops when that module's window differs from its own.
- Lock voltage. Two secant steps from the two calibration points. Kvco is the slope at the lock voltage of a least-squares parabola through the band's points, which span the 120 mV of the calibration.
- Pump table. A DC run holds the pump output at the lock voltage and sets each of the 16 codes in turn, with UP alone and then DN alone. The model takes the mean of sink and source for each code.

The header copies (the main header pair on `vbh` and the fine device on vctrl) are read from the ring in the bench netlist, so a change of the ring needs no change of the bench.

## Noise at lock

| Source | Deck | What the model gets |
|---|---|---|
| Pump | `pump_noise.sp`: bias, pump and amplifier at the calibrated code, output held at the lock voltage, UP and DN both on, `.noise` of the current into the hold | on-state current density times the reset pulse's duty |
| Reset pulse | `reset_pulse.sp`: detector and pump with reference and feedback edges together | mean width of UP and DN |
| Filter | the values of R1, C1, C2, R3 and C3 in the bench netlist, times rscale and cscale | the model adds 4kT/R itself |
| Bias and vbh | `vbh_noise.sp`: bias with the header copies as load, `.noise` at `vbh` | voltage density on `vbh` |
| vbh gain | two ring points at the lock voltage with `vbh` held 10 mV below and above its operating point | frequency change per volt |
| Ring sensitivity | `kicks.sp`: one transient of the ring at the lock band and voltage with 44 charge kicks | h at the phase of each kick |
| Ring devices | `ring_noise.sp`: `.noise` of each device group at the terminal voltages of the cycle at each kick phase | current density into the node, one row a phase |

The pump carries current into the filter only while UP and DN are both on, which happens once a reference cycle for the length of the detector's reset pulse. The bench therefore weights the on-state density by the pulse width times f_ref (2.8 % at typical). This holds for the white part and for flicker well below f_ref. The leakage of the idle pump is left out.

### Impulse sensitivity

The kick run starts the ring from its start state and places the first kick at 1.5 ns. Each kick is a 4 ps triangle of 2 fC. There are 24 kicks on `outp0`, one every three cycles, and 20 on the virtual supply `vv`, one every four cycles, because `vv` recovers through its own pole and needs a second cycle to settle. A spare cycle separates the two sets.

For each kick the rising edges of `clk` before it (after the previous kick had settled) and after it (from the second edge on a node, the third on `vv`) are fitted with one period and two intercepts. The step between the intercepts is the kick's time shift dt, and

    h = -2 pi dt / (T q)

so an edge that comes early is a positive phase shift. The phase of a kick is its time after the last rising edge of `clk`, over the period. The arithmetic is in `model/altone/impulse_sensitivity.py`.

### Ring device noise

The bench follows the ring's channels from `outp0` through inner stack nodes to a supply, which gives two groups: the pull-down stack, keeper and start device to ground, and the pull-up stack, keeper and balance device to `vv`. From `vv` it gives the header group to vdd. Each group is copied into `ring_noise.sp` with its node, its return and every gate held by sources at the voltages that the kick run shows at each kick phase, in the cycle just before the first kick. The current into the node's source is the group's noise.

A group carries current from its return into its node, so its sensitivity is h(node) - h(return). The pull-up group therefore returns through `vv` with h(outp0) - h(vv), the header feeds `vv` with h(vv), and the pull-down returns to ground with h(outp0). The value of h(vv) at the node's phases is interpolated over the cycle. The eight ring nodes are alike, so each `outp0` group stands for eight (`count` in the model's parameters). The load bank's devices return their channel charge to the band bits, not to the node, and are left out.

### Stated, not measured

- Reference: the model's own -150 dBc/Hz far out and -130 dBc/Hz at 10 kHz, the figures of the plan.
- Divider and detector floor: -150 dBc/Hz at the detector input. It is not measured. Both switch full-swing edges of about 20 ps, and the value counts them as no quieter than the reference's own floor.
- The bench measures Kvco and the counts at N = 16 only. The model uses them for N = 11 to 15 as well (`bandwidth_n_measured = 1`).

Flicker noise comes from the BSIM-CMG defaults, because the ASAP7 cards set no noise parameters. The model also prints the jitter with flicker 10 dB higher.

## Results

From the clean-clone `.ci/run` at commit f21f3d1 pinned to two cores, schematic, with the ring, pump and amplifier of the gain calibration and its 512-cycle counts, computed from the simulated ring frequencies. Model figures are estimates from simulated sensitivities and device noise.

| Figure | typical | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| band | 6 | 3 | 7 | |
| lock voltage (V) | 0.252 | 0.3011 | 0.2974 | |
| Kvco at the lock point (GHz/V) | -2.175 | -1.402 | -2.858 | |
| counts at kv = 01 / 10, computed | 1951, 2077 | 2037, 2096 | 1953, 2094 | |
| count difference D | 126 | 59 | 141 | |
| icp code, Icp (uA) | 2, 25.11 | 7, 53.85 | 1, 21.54 | |
| icp codes over N = 11 to 16 | 0, 1, 1, 1, 2, 2 | 4, 5, 5, 6, 7, 7 | 0, 0, 1, 1, 1, 1 | |
| loop_gain_ratio | 0.91 | 1.259 | 1.026 | 0.75 to 1.33 (architecture, section Loop) |
| icp code and loop_gain_ratio with D one lower | 2, 0.91 | 8, 1.379 | 1, 1.026 | |
| icp code and loop_gain_ratio with D one higher | 2, 0.91 | 7, 1.259 | 1, 1.026 | |
| bandwidth over N = 11 to 16, least and greatest (MHz) | 5.887, 7.151 | 11.76, 12.96 | 6.484, 7.778 | 4 to 14 |
| phase_margin_deg (lowest over N) | 64.99 | 63.84 | 59.68 | at least 45 |
| jitter_ps | 1.423 | 1.553 | 1.356 | at most 5 |
| jitter with flicker 10 dB higher (ps) | 3.169 | 4.141 | 2.985 | |
| bist_error_pct | 2.216 | 12.15 | 3.862 | at most 15 |
| lock_time_us (stretch) | 10.10 | 10.52 | 10.01 | at most 4 |
| cpu_s | 297.1 | 242.8 | 279.1 | |

The calibration step is what the ladder sets: vctrl moves by 120, 114 and 126 mV at typical, slow_hot and fast_cold. The two 512-cycle counts take 3.41 us of the lock time.

## Crossings

The bench was run once at each of the four crossings, outside CI, at commit d6d3907 (schematic, model figures estimated from simulated sensitivities and device noise). At slow and cold and at fast with R and C at 1.2 the first ring point (band 8 at vmid) runs slower than 4 GHz, so its 12 edges do not fit in the deck's 3 ns. Those two runs were made again in a scratch copy with the ring point lengthened to 4.5 ns, and the table marks them.

| Figure | slow, -40 C (4.5 ns points) | fast, 125 C, 0.665 V | slow, R and C at 0.8 | fast, R and C at 1.2 (4.5 ns points) |
|---|---|---|---|---|
| band, lock voltage (V) | 2, 0.2498 | 9, 0.2824 | 7, 0.3576 | no lock voltage, see below |
| loop_gain_ratio | 0.999 | 1.066 | 0.944 | |
| bandwidth at N = 11, 12, 13, 14, 15, 16 (MHz) | 8.12, 7.36, 6.74, 6.22, 7.91, 7.35 | 8.16, 7.53, 7.97, 7.45, 7.84, 8.17 | 7.57, 7.50, 7.45, 7.40, 7.36, 7.32 | |
| icp codes over N = 11 to 16 | 0, 0, 0, 0, 1, 1 | 3, 3, 4, 4, 5, 6 | 9, 10, 11, 12, 13, 14 | |
| phase margin, least over N (deg) | 67.08 | 61.51 | 61.29 | |
| bandwidth with Icp at -3 and +3 sigma, least and greatest (MHz) | 5.84, 8.67 | 7.15, 8.52 | 6.96, 7.94 | |
| jitter (ps) | 1.419 | 0.921 | 0.934 | |

Every bandwidth at the three finished crossings lies within the plan's 5 to 12 MHz, and within 4 to 14 MHz at the 3-sigma pump currents. At fast with R and C at 1.2 the bench's band search keeps band 2 (4.710 GHz at vmid, against 5.015 GHz for band 1), but band 2 flattens below 4.8 GHz where the limiter caps the fine branch (4.760 GHz at 0.184 V), and the bench stops with no lock voltage inside 0.15 to 0.40 V. The logic would time out on band 2 and try its neighbour, which the bench does not model, so this crossing has no bandwidth figure. It stands in `corner_crossings` in `signoff/pending`.

## CPU time

In the clean-clone CI run at f21f3d1 pinned to two cores the bench took 297, 243 and 279 s at typical, slow_hot and fast_cold, 13.7 CPU-minutes against its line of 12 in the architecture's budget. At typical that is 164 s for the presets (ten ring points of about 10 s and the pump current of all 16 codes, whose operating points each need gmin stepping), 119 s for the kick run and the noise decks, and the model's own time (`model_cpu_s`). Every deck runs through the bench runner, one at a time in a signoff run. The fault reruns the bench at every corner (13.0 CPU-minutes in the same run). The design note "CI time" has every bench's figures.

## Fault

`tests/faults/pump_segment_wrong_bit.patch` wires the gate passes of the 40 uA pump segments to the icp2 bit instead of icp3, as a copy of the third segment would. Codes with icp2 set and icp3 clear gain 40 uA, and codes with icp3 set and icp2 clear lose it. At slow_hot the calibration picks codes 4 to 7 over N = 11 to 16, so every one of them gains 40 uA, and the bandwidth row fails there. Typical and fast_cold pick codes 0 to 2, which the patch does not move. In the CI run at f21f3d1 signoff planted the patch and the bandwidth row failed at slow_hot with 27.40 MHz, while typical and fast_cold stayed at 5.89 and 6.48 MHz.
