# Altone

Altone is the 4.8 GHz transmit clock of a 9.6 Gb/s half-rate serializer on ASAP7. It is an integer-N charge-pump PLL with a 300 MHz reference, a banded four-stage ring oscillator under a split PMOS header, a TSPC multi-modulus divider, and a duty-cycle corrector on its output. Its bandwidth self-test drives the divider from a digital biquad tone through a MASH 1-1, so the closed-loop bandwidth follows from the ratio of two sidebands with no analog test circuit. A gain calibration counts the oscillator at three control voltages at start-up and sets the pump current from the slope at the predicted lock point. The pump's reference follows vdd/R, so the calibrated loop gain follows neither the resistors nor the supply, and the bias is sized so that mismatch moves the pump and header currents by less than 3% (one sigma). A coarse header step `hr<1:0>` extends the oscillator's range where the 16 bands of the nominal step run out, down to 3.3 GHz at the fastest crossings. Every analog block is hand-written SPICE on the ASAP7 predictive models, and the control logic is SystemVerilog.

```
 ref_clk 300 MHz                                          vctrl
  --buf--> pfd --up/dn--> cp --> lpf (3rd order) ---------+--> ring + loadbank --> ringbuf --+--> dcc --> clk_out 4.8 GHz
            ^              ^ cal, vmid, icp<3:0>           |   (split PMOS header) band<3:0>, hr<1:0>  |  (trim legs, RC sense,
            |              |                    bias (vdd/R pump reference, constant-gm vbh, vmid, kv<1:0>)   |   StrongARM)
            +---- fb_clk --+--- mmd (4 TSPC 2/3 cells + extension, N = 8..31, clk4 out) <---------------+
                                   ^ p<4:0> (registered on fb_clk)
 logic (SystemVerilog, ref_clk): sequencer, band search, gain calibration, lock detect, DCC trim, registers, tone generator, MASH
```

## Sign-off

The project's sign-off is the command `signoff`, installed on the design machines. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Results

Every figure below comes from the `.ci/run` on a clean clone at commit 69a6097, pinned to two cores ("CI run"), unless its source names another run. Analog figures are from the schematic (hand-written transistors, ideal R and C, 0.15 fF on every local net), model figures from the phase-domain model with its parameters measured at the same corner in the same bench, and logic figures from Icarus. Nothing is from an extracted layout. Jitter is an estimate from simulated sensitivities and device noise, with flicker from the BSIM-CMG defaults because the ASAP7 cards set no noise parameters.

| Row | Limit | typical | slow_hot | fast_cold | Source |
|---|---|---|---|---|---|
| osc_low (GHz) | at most 3.3 | 3.286 | 3.265 | 3.240 | `osc`, schematic |
| osc_high (GHz) | at least 4.9 | 6.504 | 5.584 | 7.246 | `osc`, schematic |
| band_overlap (%) | at least 10 | 57.22 | 35.84 | 45.64 | `osc`, schematic |
| ref_spur (dBc, worst of ten seeds) | at most -35 | -84.57 | -84.24 | -82.71 | `pfdcp`, schematic, estimated from the vctrl ripple through Kvco |
| static_phase_error_mismatch (ps, worst of ten seeds) | within 40 | -10.81 | -17.72 | 8.649 | `pfdcp`, schematic |
| lock_typical, lock_corners (cycles) | at least 30 | 62 | 76 | 32 | `loop` settling run, schematic |
| static_phase_error (ps) | within 40 | -3.087 | -10.18 | 1.115 | `loop` settling run, schematic |
| power (mW) | at most 16 at typical | 1.719 | | | `loop` transistor run, schematic |
| model_agreement (%) | at most 20 | 6.973 | 7.487 | 7.166 | `loop` transistor run against the model |
| lock_count (miscounted periods) | 0 | 0 | 0 | 0 | `loop` transistor run, schematic |
| lock_correction (%) | at least 10 | 60.61 | 63.84 | 64.51 | `loop` transistor run, schematic |
| bandwidth (MHz, N = 11 to 16) | 4 to 14 | 6.364 | 7.078 | 7.160 | `model`, worst over N |
| phase_margin (deg, N = 11 to 16) | at least 45 | 65.53 | 67.19 | 61.03 | `model`, least over N |
| jitter (ps, 10 kHz to 150 MHz) | at most 5 | 1.262 | 1.153 | 1.359 | `model`, estimate from device noise |
| bist_bandwidth (% error) | at most 15 | 1.986 | 7.377 | 3.335 | `model`, with the MASH stream |
| lock_time (us, stretch) | at most 4 | 25.78 | 26.23 | 25.69 | `model`, unmet (the sequencer's windows, the 4096-cycle proof of lock among them) |
| logic_bench (failed checks) | 0 | 0 | | | `logic`, Icarus |
| logic_cases | at least 8 | 51 | | | `logic` |
| tone_match (bits) | 0 | 0 | | | `logic`, Icarus against NumPy |
| tone_length (samples a tone) | at least 65536 | 65536 | | | `logic` |
| tone_sfdr (dB, stretch) | at least 60 | 71.99 | | | `logic` |
| reset_unknowns | 0 | 0 | | | `reset`, Icarus |
| duty_trimmed (%, worst of eight seeds) | 48 to 52 | 49.42 | 49.58 | 49.56 | `dcc`, scratch runs at 2adbf1d |
| duty_untrimmed (%, worst of eight seeds) | reported | 53.30 | 47.92 | 53.48 | `dcc`, scratch runs at 2adbf1d |
| route_violations, setup_slack, hold_slack, logic_area | | pending | | | the flow script is not built |

The project's own rows:

| Row | Limit | typical | slow_hot | fast_cold | Source |
|---|---|---|---|---|---|
| ring_start: frequency after release from the latched state (GHz) | at least 4.5 | 4.802 | 4.804 | 4.824 | `osc` |
| coarse_step_overlap: overlap of adjacent coarse steps' ranges (%) | at least 10 | 268.9 | 335.2 | 326.0 | `osc`, scratch runs at 9cedd50 |
| osc_high_slow_cold (GHz, every step's band 0 at slow_hot and -40 C) | at least 4.9 | | 5.928 | | `osc_fastest` |
| osc_low_fast_hot (GHz, fast_cold at 125 C and 0.665 V, every step) | at most 3.3 | | | 2.836 | `osc_steps`, scratch run at 9cedd50 |
| band_overlap_fast_hot (%, fast_cold at 125 C and 0.665 V, every step) | at least 10 | | | 12.01 | `osc_steps`, scratch run at 9cedd50 |
| osc_low_fast_hot_high_supply (GHz, fast_cold at 125 C, band 15 at hr = 00 and 0.40 V) | at most 3.3 | | | 2.987 | `osc_slowest`, scratch run at 9cedd50 |
| osc_low_slow_low_passives (GHz, slow_hot with R and C at 0.8, band 15 at hr = 00 and 0.40 V) | at most 3.3 | | 3.085 | | `osc_slowest`, scratch run at 9cedd50 |
| mmd_counts: miscounted periods over every pair among 15 to 18 and steady 11 to 16 | 0 | 0 | 0 | 0 | `mmd` |
| mmd_steady_counts: miscounted periods over two counts of 15 and the 16 after them | 0 | 0 | 0 | 0 | `mmd_steady` |
| mmd_transitions: pairs among 15 to 18 not played | 0 | 0 | 0 | 0 | `mmd` |
| mmd_stream_counts: miscounted periods over the MASH stretch | 0 | 0 | 0 | 0 | `mmd_stream` |
| mmd_stream: MASH stretches not registered whole | 0 | 0 | 0 | 0 | `mmd_stream` |
| mmd_speed: highest input frequency counted right at N = 15 and 16 (GHz) | at least 7 | 9 | 7 | 9 | `mmd_stream` |
| pump_match: sink and source mismatch at code 15, vctrl 0.15 to 0.40 V (%) | at most 5 | 0.25 | 0.4 | 0.18 | `pump` |
| cal_offset_step: amplifier offset change between the calibration levels (mV) | at most 2 | 0.059 | 0.329 | 0.063 | `pump` |
| cal_settle: vctrl within 1 mV after a kv step (ns) | at most 213 | 48.6 | 124.4 | 27.4 | `pump` |
| pump_current_sigma: pump current at code 3 over 20 seeds (%) | at most 3 | 1.62 | 1.49 | 1.63 | `pump` |
| header_current_sigma: header reference current over 20 seeds (%) | at most 3 | 1.02 | 0.46 | 2.2 | `pump` |
| pump_reference: Icp R1 / vdd against its design value (%) | within 6 | 3.59 | 3.27 | 4.88 | `pump` |
| bias_start: bias branches not started from a 0 V ramp | 0 | 0 | 0 | 0 | `pump` |
| pump_code_steps: largest departure of a code step from the mean step (%) | at most 10 | 0.5 | | | `pump`, scratch run at typical, 08ccabd |
| dcc_trim_fail: seeds whose trim search ends one-sided | 0 | 0 | 0 | 0 | `dcc`, scratch runs at 2adbf1d |
| bandwidth_3sigma (MHz, pump current at its 3-sigma extremes) | 4 to 14 | 6.048 | 6.718 | 6.802 | `model` |
| phase_margin_3sigma (deg, the same extremes) | at least 45 | 65.19 | 66.99 | 60.36 | `model` |
| loop_drift: the preset's feedback period less the reference period (ps a cycle) | at most 0.5 | 0.036 | 0.0111 | 0.0237 | `loop`, whole oscillator at the preset |
| loop_start: growth of the settling run's error over its first 12 cycles (% of the step) | at most 10 | 0 | 0 | 0 | `loop` |

The gain calibration (`model` and `loop` benches, the rule of `rtl/gain_cal.sv`) counts clk4 over three 512-cycle windows at vmid and 60 mV either side. The counts' chords were 126, 59 and 148 at typical, slow_hot and fast_cold, and the rule's slope at its predicted lock point picked icp codes 1, 6 and 0 (19.3, 35.9 and 18.7 uA) against Kvco of -2.69, -1.41 and -3.70 GHz/V at the lock point. The loop gain landed at 0.864, 1.013 and 0.921 of the design gain (30 uA, 8.5 kohm, -2.0 GHz/V, N = 16), and the bandwidth over N = 11 to 16 at 6.36 to 7.84, 7.08 to 7.88 and 7.16 to 10.19 MHz. The jitter at typical is 0.79 ps from the ring and 0.39 ps from the pump.

The planted faults, each a patch applied by signoff to a copy: `mmd_free_running_cell` (the divider's fourth cell left running while bypassed) must fail `mmd_steady_counts`, `pump_segment_wrong_bit` (the 40 uA pump segment wired to the icp2 bit) must fail the pump's `pump_code_steps` (1600 % in a scratch run at typical), and `lock_window_cleared` (the lock detector clearing its count difference every window) must fail `logic_bench`. In the CI run at 69a6097, when the pump fault still aimed at the model's bandwidth, signoff caught all three: the divider fault gave 1 miscounted period at every corner, the pump fault 18.66 MHz of bandwidth at slow_hot, and the logic fault 14 failed checks.

Every bench starts ngspice through one runner (`benches/runner.tcl`), which prints a line as each deck starts and ends. `.ci/run` prints the CPU seconds of every bench run, then the sum of each bench over its corners, of each fault and of the whole run. The CI run printed 164.8 CPU-minutes, the loop bench 84.5 of them against its line of 60, and took 93.1 minutes on two cores. The design note "CI time" (`doc/ci.md`) gives the CPU of every bench against its line, the two-core runs and why the loop bench stays over its line (`ci_cpu_budget` in `signoff/pending`).

## Running it

| Command | What it does |
|---|---|
| `make test` | builds the Python environment (`build/venv`, pinned packages from `requirements.txt`) and runs the unit tests, the RTL lint among them |
| `make lint` | Verilator lint, Yosys synthesis (`read_slang`) and an Icarus compile of the logic |
| `make lock` | runs the loop bench at the typical corner, shows each deck as it starts and ends, and writes `doc/plots/lock_typical.png` |
| `make lock-corners` | runs the whole transistor loop to lock at the three corners side by side (two to three CPU-hours each, outside CI; `LOCK_CORES="5 6 7"` pins one corner a core), prints a table and writes `doc/plots/lock_corners.png` (design note "Closed loop", section Whole loop at every corner) |
| `make model` | runs the model bench at the typical corner, shows each deck as it starts and ends, and writes `doc/plots/phase_noise_typical.png` |
| `make osc`, `make pfdcp` | run the oscillator or the detector-and-pump bench at the typical corner |
| `make signoff` | runs `signoff run signoff/altone.toml`, every bench at every corner |

They use ngspice, Icarus Verilog, Verilator, Yosys and Tcl from the machine, and NumPy, SciPy, matplotlib, Pillow, pytest, pytest-xdist and cocotb from PyPI. Yosys must have the `read_slang` command built in (yosys-slang), which Debian's package lacks. `.ci/run` stops with a line that names it when it is missing, as it does without `signoff`. For make, git, patch, Tcl, ngspice, Icarus Verilog, Verilator, python3 and python3-venv it installs the Debian package when the tool is missing. It then runs `make test` and `signoff run` on each configuration in `signoff/`, prints the pending list and the CPU time, and fails on any verdict but `SIGNOFF PASS` or `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, and the levels `vco.sp`, `mmd.sp`, `dcc.sp` and `altone.sp` |
| `benches/` | the Tcl driver of each signoff bench, named after it, their shared deck procedures, and the runner (`runner.tcl`) through which every bench starts ngspice |
| `rtl/`, `tb/` | SystemVerilog logic and its testbenches (`tb/logic/` holds the cocotb bench and its stand-ins) |
| `model/altone/` | the Python measurements, references, the loop model and the phase-domain noise model |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet, design notes, failure notes and plots |
| `tests/` | unit tests, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |

The inputs in `tests/cases/` were written for the tests. Files taken from elsewhere would go in `tests/fixtures/`, and there are none yet.
