# Model bench

The model bench measures every block that the phase-domain model needs at one corner and then runs the model. Its driver `benches/model.tcl` and the loop bench's `benches/loop.tcl` both source `benches/corner_blocks.tcl`, which writes the decks and takes the presets, so the two benches measure the band, the calibration and the pump in the same way. Neither bench reads a result of the other, and each measures what it needs at its own corner.

Every deck is a plain ngspice deck that includes the corner header and the bench netlist, with the Tcl driver filling in the corner's values. The decks stay in the run folder and can be run there by hand. Every control into an analog block comes from a kit cell, as in the loop decks.

## Presets

These are shared with the loop bench.

- Ring points. The bias, ring, load bank and buffer run for 3 ns with vctrl from a source, and the frequency is taken over eight periods from the fourth rising edge of `clk`. The divider and corrector inputs on `clk` are replaced by 1 fF. With them as transistors a point costs 3.5 times as much, and in a scratch run at typical the frequency moved by less than 0.001 % (4.14897 against 4.14901 GHz in band 8 at vmid).
- Shorter ring points. The twelfth rising edge of `clk` comes 11.39 to 11.46 periods after the start at every corner, and the run up to it does not depend on where the run stops. The calibration, secant and vbh gain points, whose frequency is known within 5% beforehand (the band's point at vmid, or 4.8 GHz), therefore stop 12 periods of 95% of that frequency after the start (2.58 to 2.63 ns in the runs below). They print the same values as 3 ns runs, to the ten digits printed. A point whose twelfth edge has not come runs again for 3 ns. The band search keeps 3 ns.
- Band. A binary search over the band code at vmid, then the nearer neighbour, as the logic does it. vmid is the bias string's middle tap, 0.275 V times vdd / 0.7 (0.2888 V at fast_cold and 0.2613 V at slow_hot).
- Calibration levels. A DC run of the bias, the pump with `cal` high, its amplifier and the filter, with copies of the ring's header devices as load, gives vctrl at kv = 00, 01 and 10. The held levels include the amplifier's own offset.
- Counts. A ring point at each held level gives the frequency, and the count is floor(f / 4 * 512 / 300 MHz), the 512-cycle window of the logic. The icp code comes from `altone.calibration.icp_code` with D = count(kv = 10) - count(kv = 01). The driver stops when that module's window differs from its own.
- Lock voltage. Two secant steps from the two calibration points. Kvco is the slope at the lock voltage of a least-squares parabola through the band's points, which span the 120 mV of the calibration.
- Pump table. A DC run holds the pump output at the lock voltage and sets each of the 16 codes in turn, with UP alone and then DN alone. The model takes the mean of sink and source for each code. Its 32 operating points are found by source stepping alone (`.options gminsteps=0`), which costs a fifth to a third of the dynamic gmin stepping, and the currents agree with gmin stepping within 2.6e-4. The loop bench measures its one code with gmin stepping as before.

The header copies (the main header pair on `vbh` and the fine device on vctrl) are read from the ring in the bench netlist, so a change of the ring needs no change of the bench.

The ring points, the kick run and the calibration keep ngspice's dynamic gmin stepping. Source stepping settles `vbh` 60 uV away from it at slow_hot, within ngspice's tolerance, which moves every ring point by 1.6e-4 there (failure note "CPU of the model bench"). The reset pulse and the noise decks below use source stepping. A deck whose source stepping fails runs again with gmin stepping.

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

From scratch `signoff sim signoff/altone.toml model` runs at commit 2b28023, one corner a core beside a run of 943216b on the same core (schematic). The counts are computed from the simulated ring frequencies, not counted. Model figures are estimates from simulated sensitivities and device noise, and jitter is an estimate from simulated sensitivities and device noise with flicker from the BSIM-CMG defaults.

| Figure | typical | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| band | 6 | 3 | 7 | |
| lock voltage (V) | 0.2952 | 0.3022 | 0.3265 | |
| Kvco at the lock point (GHz/V) | -2.685 | -1.409 | -3.700 | |
| counts at kv = 01 / 10, computed | 1996, 2122 | 2037, 2096 | 1993, 2141 | |
| count difference D | 126 | 59 | 148 | |
| icp code, Icp (uA) | 1, 19.30 | 6, 35.94 | 0, 18.66 | |
| icp codes over N = 11 to 16 | 0, 0, 1, 1, 1, 1 | 3, 4, 4, 5, 5, 6 | 0 at every N (`cal_fail` at N = 11 and 12) | |
| loop_gain_ratio | 0.864 | 1.013 | 0.921 | 0.75 to 1.33 (architecture, section Loop) |
| icp code and loop_gain_ratio with a count one off, least and greatest pick | 1, 0.864 and 2, 1.078 | 6, 1.013 both | 0, 0.921 both | |
| bandwidth over N = 11 to 16, least and greatest (MHz) | 6.364, 7.839 | 7.078, 7.881 | 7.160, 10.185 | 4 to 14 |
| phase_margin_deg (lowest over N) | 65.53 | 67.19 | 61.03 | at least 45 |
| bandwidth at the 3-sigma pump currents, least and greatest (MHz) | 6.048, 8.266 | 6.718, 8.301 | 6.802, 10.778 | 4 to 14 |
| phase margin at the 3-sigma pump currents (deg) | 65.19 | 66.99 | 60.36 | at least 45 |
| jitter_ps | 1.262 | 1.153 | 1.359 | at most 5 |
| jitter_ring_ps | 0.785 | 0.846 | 0.866 | |
| jitter with flicker 10 dB higher (ps) | 1.810 | 1.999 | 1.926 | |
| bist_error_pct | 1.986 | 7.377 | 3.335 | at most 15 |
| lock_time_us (stretch) | 25.78 | 26.23 | 25.69 | at most 4 |
| cpu_s | 266.0 | 263.1 | 303.4 | |

Every figure agrees with the run of 943216b beside it within 1e-4. The pump currents moved by up to 5e-5 at the codes the loop uses (bandwidth +0.005% at slow_hot), because source stepping ends at another point within ngspice's tolerance. Every ring point printed the same frequency to ten digits, and the kick run is the same deck, so the impulse sensitivity and `jitter_ring_ps` agree within 2e-5.

The calibration step is what the ladder sets: vctrl moves by 120, 114 and 126 mV at typical, slow_hot and fast_cold.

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

The runs at 2b28023 above and runs of 943216b were made side by side, one of each on every core (three on the slow_hot core, with the fault's run), so that both met the same host. CPU-s of each part:

| Part | typical, 943216b / 2b28023 | slow_hot | fast_cold |
|---|---|---|---|
| kick run (the same deck) | 112.5 / 124.6 | 109.4 / 108.5 | 110.2 / 120.0 |
| eleven ring points | 111.9 / 102.7 | 125.9 / 121.4 | 138.6 / 127.9 |
| pump table | 55.2 / 10.4 | 29.4 / 9.9 | 60.1 / 19.1 |
| reset pulse and noise decks | 11.6 / 4.6 | 8.9 / 4.4 | 18.5 / 7.5 |
| calibration | 6.5 / 6.5 | 4.7 / 4.7 | 8.3 / 8.2 |
| seed run, Python | 9.0 / 10.0 | 6.9 / 6.5 | 8.5 / 8.8 |
| model (`model_cpu_s`) | 11.1 / 7.1 | 9.5 / 7.7 | 13.3 / 8.5 |
| bench (`cpu_s`) | 317.9 / 266.0 | 294.7 / 263.1 | 362.4 / 303.4 |

The bench is 16%, 11% and 16% cheaper, and 31%, 17% and 27% cheaper without the kick run. The same kick deck took up to 11% more CPU in one run than in the other, so these shares carry that much noise. Earlier runs at 943216b on the same cores, with more work on the host, took 431.7, 415.2 and 471.1 CPU-s.

What changed:

- The pump table, the reset pulse and the three noise decks find their operating points by source stepping (section Presets).
- The seven ring points whose frequency is known beforehand stop at 2.58 to 2.63 ns, 12 periods of 95% of that frequency, against 3 ns.
- The model's tone reference (the self-test's biquad over 2^20 samples, in Python) writes its word wraps as masks, which halves its time with the same words and bits.

The kick run is now 40 to 47% of the bench and is unchanged. Its kicks are as close as the shift fit allows, the model takes no fewer than 20 phase points a node, and at fast_cold fewer kicks and a later start moved `jitter_ring_ps` by -13% and +22%, because the quiet cycles there vary by about 0.1 ps (failure note "CPU of the model bench"). The fault reruns the whole bench, so it gains the same. In the fault's run at slow_hot it took 263.5 CPU-s.

## Fault

`tests/faults/pump_segment_wrong_bit.patch` wires the gate passes of the 40 uA pump segments to the icp2 bit instead of icp3, as a copy of the third segment would. Codes with icp2 set and icp3 clear gain 40 uA, and codes with icp3 set and icp2 clear lose it. At slow_hot the calibration picks codes 3 to 7 over N = 11 to 16, and those from 4 up gain 40 uA, so the bandwidth row fails there. Typical and fast_cold pick codes 0 to 2, which the patch does not move. In the CI run at f21f3d1 signoff planted the patch and the bandwidth row failed at slow_hot with 27.40 MHz, while typical and fast_cold stayed at 5.89 and 6.48 MHz. In a scratch copy of 2b28023 with the patch applied, the bench at slow_hot picked codes 3 to 6 over N = 11 to 16 and the bandwidth row failed with 18.66 MHz at N = 12 (schematic, 263.5 CPU-s).
