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

RESULTS_TABLE

Random jitter and phase noise are not reported yet. When they are, they will be estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Running it

The project needs the sign-off command `signoff`, which is installed on the design machines. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item stands in `signoff/pending` with its reason.

| Command | What it does |
|---|---|
| `make test` | builds the Python environment (`build/venv`, pinned packages from `requirements.txt`) and runs the unit tests |
| `make lock` | runs the transistor loop at the typical corner and writes `doc/plots/lock_typical.png` |
| `make osc` | runs the oscillator bench at the typical corner |
| `make signoff` | runs `signoff run signoff/altone.toml`, every bench at every corner |

Both `make test` and `make lock` set up what they need on a fresh design machine. They use ngspice, Icarus Verilog and Tcl from the machine, and NumPy, SciPy, matplotlib and pytest from PyPI. `.ci/run` installs the Debian packages for any of the first three that is missing, then runs `make test` and `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, and the levels `vco.sp`, `mmd.sp`, `dcc.sp` and `altone.sp` |
| `benches/` | ngspice decks and the Tcl drivers that signoff runs |
| `rtl/`, `tb/` | SystemVerilog logic and its testbenches |
| `model/altone/` | the Python measurements and references (and, later, the phase-domain model) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet, design notes, failure notes and plots |
| `tests/` | unit tests, with inputs in `tests/cases/` and `tests/fixtures/` |
