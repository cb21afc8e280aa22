# Altone

Altone is the 4.8 GHz transmit clock of a 9.6 Gb/s half-rate serializer on ASAP7. It is an integer-N charge-pump PLL with a 300 MHz reference, a banded four-stage ring oscillator under a split PMOS header, a TSPC multi-modulus divider, and a duty-cycle corrector on its output. Its bandwidth self-test drives the divider from a digital biquad tone through a MASH 1-1, so the closed-loop bandwidth follows from the ratio of two sidebands with no analog test circuit. Every analog block is hand-written SPICE on the ASAP7 predictive models, and the logic is SystemVerilog.

```
 ref_clk 300 MHz                                          vctrl
  --buf--> pfd --up/dn--> cp --> lpf (3rd order) ---------+--> ring + loadbank --> ringbuf --+--> dcc --> clk_out 4.8 GHz
            ^              ^ cal, vmid, icp<2:0>           |   (split PMOS header) band<3:0>  |    (trim legs, RC sense,
            |              |                              bias (constant-gm, vbh)             |     StrongARM)
            +---- fb_clk --+--- mmd (4 TSPC 2/3 cells + extension, N = 8..31) <---------------+
                                   ^ p<4:0> (registered on fb_clk)
 logic (SystemVerilog, ref_clk): tone generator, MASH, p register (sequencer, band search, lock detect, DCC trim and registers to come)
```

## Results

Figures are from the schematic (hand-written transistors, ideal R and C, 0.15 fF on every local net). Nothing is from an extracted layout. Two runs stand behind them:

- "CI run": the `.ci/run` on a clean clone at commit 0d7c384, which was stopped before its loop bench finished. Its `osc`, `mmd` and `logic` benches had completed, and their figures are quoted from their logs. Later commits change none of those benches or blocks, except that the tone spectrum code moved into a shared function, and `tclsh benches/logic.tcl` run by hand after that change gave the same three logic figures.
- "loop runs": `signoff sim signoff/altone.toml loop --corner NAME` at each corner with the loop bench of commit 7ae584d, which closes the loop in the specification's two-run form (`doc/loop.md`).
- "pump runs": `signoff sim signoff/altone.toml pump --corner NAME` at each corner with the pump, amplifier and vmid steps of the gain calibration (`doc/pump.md`). The loop runs above used the earlier pump and amplifier.
- "pfdcp runs": `signoff sim signoff/altone.toml pfdcp --corner NAME` at each corner with the bench of commit 3a8b52b, ten mismatch seeds at icp code 3 (`doc/pump.md`).

| Row | Limit | typical | slow_hot | fast_cold | Source and run |
|---|---|---|---|---|---|
| osc_low (GHz) | at most 3.3 | 3.095 | 3.158 | 3.029 | `osc` bench, CI run |
| osc_high (GHz) | at least 4.9 | 6.129 | 5.342 | 7.159 | `osc` bench, CI run |
| band_overlap (%) | at least 10 | 54.7 | 19.8 | 60.3 | `osc` bench, CI run |
| lock_typical, lock_corners (cycles) | at least 30 | 105 | 66 | 115 | `loop` settling run, loop runs |
| static_phase_error (ps) | within 40 | -8.6 | -10.4 | -7.2 | `loop` settling run, loop runs |
| power (mW) | at most 16 | 1.47 | (1.31) | (1.85) | `loop` transistor runs, loop runs; the row holds at typical |
| model_agreement (%) | at most 20 | 10.0 | 5.7 | 12.7 | `loop` transistor runs against the loop model, loop runs |
| lock_count (miscounted periods) | 0 | 0 | 0 | 0 | `loop` transistor runs, loop runs |
| lock_correction (%) | at least 10 | 76.7 | 47.7 | 91.7 | `loop` transistor runs, loop runs |
| tone_match (bits) | 0 | 0 | | | Icarus against NumPy, `logic` bench, CI run |
| tone_length (samples a tone) | at least 65536 | 131072 | | | `logic` bench, CI run |
| tone_sfdr (dB, stretch) | at least 60 | 67.4 | | | `logic` bench over 131072 samples, CI run (57.3 dB for the 1 MHz tone over 2^20 samples, NumPy only) |
| ref_spur (dBc, worst of ten seeds) | at most -35 | -78.32 | -85.93 | -74.06 | `pfdcp` bench, pfdcp runs; estimated from the vctrl ripple through Kvco |
| static_phase_error_mismatch (ps, worst of ten seeds) | within 40 | -24.25 | -27.32 | -21.07 | `pfdcp` bench, pfdcp runs |
| duty_trimmed, duty_untrimmed | | pending | | | the `dcc` bench with the trim logic is not built |
| bandwidth, phase_margin, jitter, bist_bandwidth, lock_time | | pending | | | the `model` bench is not built (the noise model is, with figures from a test case only) |
| logic_bench, logic_cases, reset_unknowns, flow rows | | pending | | | the rest of the logic is not built |

The project's own rows:

| Row | Limit | typical | slow_hot | fast_cold | Run |
|---|---|---|---|---|---|
| ring_start: frequency after release from the latched state (GHz) | at least 4.5 | 4.799 | 4.800 | 4.801 | CI run |
| mmd_counts: miscounted periods over every transition among 15 to 18 | 0 | 0 | 0 | 0 | CI run |
| mmd_transitions: pairs among 15 to 18 not played | 0 | 0 | 0 | 0 | CI run |
| mmd_speed: highest input frequency counted right at N = 16 (GHz) | at least 7 | 9.0 | 9.0 | 9.0 | CI run |
| loop_drift: drift of the half sum of the two transistor runs (ps a cycle) | at most 0.5 | 0.11 | 0.26 | 0.41 | loop runs |
| pump_match: worst sink and source mismatch at code 15, vctrl 0.15 to 0.40 V (%) | at most 5 | 0.44 | 0.37 | 0.40 | pump runs |
| cal_offset_step: amplifier offset change between the calibration levels (mV) | at most 2 | 0.06 | 0.02 | 0.06 | pump runs |
| cal_settle: vctrl within 1 mV after a kv step (ns) | at most 213 | 50 | 161 | 30 | pump runs |

The settling run keeps the transistor bias, detector, pump, amplifier and filter and replaces the oscillator and divider with a phase integrator fitted at the corner. It starts about 110 ps from lock and runs at least 700 ns. The transistor runs are the whole loop for ten reference cycles, started in lock with a +50 ps and a -50 ps step. The loop gain is not yet calibrated, so every corner runs at Icp code 3 (30 uA), and Kvco at lock is -2.41, -1.02 and -3.72 GHz/V at typical, slow_hot and fast_cold. The loop bench costs about 37 CPU-minutes a corner (`doc/loop.md`).

Random jitter and phase noise are not reported yet. When they are, they will be estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Running it

The project needs the sign-off command `signoff`, which is installed on the design machines. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item stands in `signoff/pending` with its reason.

| Command | What it does |
|---|---|
| `make test` | builds the Python environment (`build/venv`, pinned packages from `requirements.txt`) and runs the unit tests |
| `make lock` | runs the loop bench (settling run and transistor runs) at the typical corner and writes `doc/plots/lock_typical.png` |
| `make osc` | runs the oscillator bench at the typical corner |
| `make pfdcp` | runs the detector-and-pump bench (ten mismatch seeds at lock) at the typical corner |
| `make signoff` | runs `signoff run signoff/altone.toml`, every bench at every corner |

Both `make test` and `make lock` set up what they need on a fresh design machine. They use ngspice, Icarus Verilog and Tcl from the machine, and NumPy, SciPy, matplotlib and pytest from PyPI. `.ci/run` installs the Debian packages for any of the first three that is missing, then runs `make test` and `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, and the levels `vco.sp`, `mmd.sp`, `dcc.sp` and `altone.sp` |
| `benches/` | ngspice decks and the Tcl drivers that signoff runs |
| `rtl/`, `tb/` | SystemVerilog logic and its testbenches |
| `model/altone/` | the Python measurements, references, the loop model and the phase-domain noise model |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet, design notes, failure notes and plots |
| `tests/` | unit tests, with inputs in `tests/cases/` and `tests/fixtures/` |
