# Control logic

The control logic starts the loop, picks its band and pump current, watches lock, trims the output duty cycle and runs the bandwidth self-test. It is synthesisable SystemVerilog under `rtl/`, one module a file, under the top `altone_logic`. Almost everything runs on the rising edge of ref_clk. The exceptions are small: a Gray-coded feedback counter, a reference watchdog and the capture and handshake stages of the `p` register run on fb_clk, and the calibration counter runs on clk4 (the divider's second cell, a quarter of the oscillator frequency).

Every control that goes to the analog blocks (start, cal, kv, band, hr, icp, p, code_up, code_dn, cmpclk, swap) comes straight from a flip-flop.

## Ports of altone_logic

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | 300 MHz reference |
| fb_clk | in | 1 | divider output |
| clk4 | in | 1 | oscillator over four, counted during the gain calibration |
| reset | in | 1 | asynchronous, active high; hold high for at least 0.3 us after vdd is within its range, because `start` settles the header bias only during reset (the datasheet, section Pins) |
| cmp | in | 1 | comparator `cmpp`, high when the output duty is above 50 % |
| reg_write | in | 1 | register write strobe, sampled on ref_clk |
| reg_address | in | 4 | register address |
| reg_write_data | in | 16 | write data |
| reg_read_data | out | 16 | read data of `reg_address`, registered |
| start | out | 1 | ring start and bias start-up, high in reset |
| cal | out | 1 | pump holds vctrl at vmid |
| kv | out | 2 | vmid + 60 mV (kv0) or vmid - 60 mV (kv1) |
| band | out | 4 | load bank code |
| hr | out | 2 | coarse header step, 10 nominal, higher for more ring current |
| icp | out | 4 | pump current, 15 + 5 icp uA |
| p | out | 5 | divider program word, registered on fb_clk |
| code_up, code_dn | out | 4, 4 | corrector legs from the signed trim code |
| cmpclk | out | 1 | comparator clock, ref_clk / 8, during the trim only |
| swap | out | 1 | comparator input swap, changes only while cmpclk is low |
| lock | out | 1 | loop in lock |
| ready | out | 1 | sequence done, mission clock usable |
| loss_of_lock, cal_fail, dcc_fail, reg_error | out | 1 each | status flags, also in STATUS |

`lock` is the only output that is not a bare flip-flop. It is the lock detector's flag gated by the reference watchdog, which runs on fb_clk, so lock falls even when ref_clk has stopped.

## Registers

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | n<4:0>, test_mode<5>, tone<6> (0 for 1 MHz, 1 for 20 MHz), band_override<7>, icp_override<8>, hr_override<9> | 0x0010 (n = 16) |
| 0x1 | OVERRIDE | rw | band<3:0>, icp<7:4>, hr<9:8> | 0x0230 (band 0, icp 3, hr 10) |
| 0x2 | TONE0_B | rw | digits of b, bits 15:0 | 0x3d68 |
| 0x3 | TONE0_SHIFT | rw | digits of b, bits 23:16 in <7:0>, coefficient shift <10:8>, MASH shift <14:11> | 0x2dc6 |
| 0x4 | TONE0_AMPLITUDE | rw | amplitude<14:0> | 10000 |
| 0x5 to 0x7 | TONE1_B, TONE1_SHIFT, TONE1_AMPLITUDE | rw | as 0x2 to 0x4 | 0x8eac, 0x0093, 7000 |
| 0x8 | STATUS | ro | lock<0>, loss_of_lock<1>, cal_fail<2>, dcc_fail<3>, ready<4>, reg_error<5>, band<9:6>, icp<13:10>, hr<15:14> | 0 |
| 0x9 | CAL_COUNT | ro | signed clk4 count difference D (the chord) of the gain calibration | 0 |
| 0xA | TRIM | ro | applied code<4:0>, direct code<9:5>, swapped code<14:10>, signed | 0 |
| 0xB | CLEAR | wo | a 1 in bit 1 clears loss_of_lock, a 1 in bit 5 clears reg_error | |

The tone resets hold the 1 MHz and 20 MHz settings of the tone generator note. Unused bits read 0, and so do CLEAR and the addresses 0xC to 0xF. A write to a read-only or unused address is ignored. `reg_read_data` is registered, so it shows the register at `reg_address` one ref_clk cycle after the address is applied.

The register block is held in reset for two ref_clk cycles after reset falls (the reset synchroniser), so writes must wait at least that long. STATUS shows the band, hr and icp actually driven, after the overrides. CAL_COUNT is sign-extended to 16 bits and the three trim codes are 5-bit two's complement.

### Refused writes

A write that would break the running loop is refused. The register keeps its value, reg_error is set, and nothing else changes. The checks apply to the register as it would stand after the write:

- CONTROL with test_mode low and n outside 11 to 16;
- CONTROL with test_mode high and n other than 16;
- TONEk_B, TONEk_SHIFT or TONEk_AMPLITUDE when the tone's b, shift and amplitude, as they would stand after the write, lie outside the tone word bound (see Self-test tone);
- OVERRIDE, or CONTROL with a change of band_override, icp_override or hr_override, while the loop is closed in mission mode, because a new band, header step or pump current would move the running loop without a restart.

Because b spans two registers and the bound ties b to the amplitude, a new setting must be written in an order that stays valid after each write. Writing the amplitude to 0 first, then TONEk_SHIFT, TONEk_B and the amplitude, always works when the intermediate b lies between 1 and 8191. An accepted write that changes n restarts the sequence from the precharge, because the band and the pump current both depend on N. A flag raised in the same cycle as its clear stays set.

## Start-up sequence

The sequencer steps through the states below. Cycle counts are reference cycles at the default parameters.

| State | cal | kv | Length (cycles) | Leaves when |
|---|---|---|---|---|
| reset | 1 | 00 | | reset has fallen and the reset synchroniser has released (2 cycles), with start high until then |
| PRECHARGE | 1 | 00 | 150 | the filter sits at vmid; the header bias has settled only after a reset held for its least time (reset pin) |
| SEARCH | 1 | 00 | 1302, and 1300 more for each coarse step | five windows of 256 after 4 settling cycles each |
| CALIBRATE | 1 | 01, 10, 00 | at most 1761 | three settle-and-count steps, the products and the division |
| ACQUIRE | 0 | 00 | 256 to 512 | four exact lock windows, or a timeout after 8 windows |
| PROVE | 0 | 00 | 4096 | lock held for the whole proof |
| RETRY | 1 | 00 | 150 | precharge again on the other band |
| TRIM | 0 | 00 | about 410 | ten comparator steps of 40 cycles |
| READY | 0 | 00 | | |
| FAILED | 0 | 00 | | the loop stays closed and ready stays low |

With band_override set the search is skipped and CALIBRATE follows the precharge. A cal_fail from the search or the calibration does not stop the sequence, because a band slightly outside the capture range can still lock. Only the lock wait decides whether the sequence ends in READY or FAILED. If ACQUIRE times out on the kept band, the sequencer precharges again (RETRY) and tries the band on the other side of the target, which the search measured. A second timeout sets cal_fail and stops in FAILED. A feedback clock that stops during ACQUIRE counts as a timeout.

In mission mode a loss of lock during PROVE, TRIM or READY restarts from PRECHARGE, then the band search. The precharge is repeated because the filter must be back at vmid before the first count. Every such restart is counted until READY is reached, and a loss of lock after one restart ends in FAILED with cal_fail, so a loop that cannot hold lock never raises READY. An accepted change of N restarts without being counted. In test mode a loss of lock is flagged and does not restart the sequence. During PROVE it returns the sequencer to ACQUIRE, and in TRIM or READY the sequencer stays where it is. cal_fail and dcc_fail describe the latest pass: cal_fail is cleared when a pass leaves PRECHARGE, and dcc_fail when a trim starts.

### Lock time from reset

| Step | Cycles | Time |
|---|---|---|
| reset synchroniser and precharge | 152 | 0.51 us |
| band search | 1302 | 4.34 us |
| each coarse step taken | 1300 | 4.33 us |
| gain calibration | at most 1761 | 5.87 us |
| lock acquired, fastest (4 windows) | 256 | 0.85 us |
| lock, total from reset, no coarse step | 3450 to 3730 | 11.5 to 12.4 us |
| proof of lock | 4096 | 13.65 us |
| duty trim to ready | about 410 | 1.4 us |

The fastest lock needs the loop to count exactly from the first window after it closes. The last window of the timeout ends at 512 cycles, so a loop that settles in 256 cycles or less still locks within the timeout. The logic bench sees lock 11.5 to 11.8 us after reset without a coarse step and 14.2 to 16.1 us with one. READY follows the proof and the trim, about 27 us after reset. The specification's stretch row asks for 4 us, which this sequence does not meet.

## Feedback count

The feedback counter is a 4-bit Gray counter on fb_clk. Its value is sampled on the falling edge of ref_clk, half a period (1.67 ns) from the aligned edges, which the MASH moves by at most 208 ps in test mode. In lock the sample is therefore never taken while a bit changes. A second stage on the rising edge gives a sample that went metastable during acquisition half a period to resolve. The difference of successive samples is the number of feedback edges in each reference cycle (`edges`, 0 to 15), which the band search and the lock detector both add up.

## Band search

`cal` holds vctrl at vmid while the search runs. A higher band code adds load and slows the ring, so a window with more than 256 edges keeps the trial bit:

1. A binary search over band<3:0> from 1000, each trial counting feedback edges over 256 cycles after 4 settling cycles.
2. The last trial b|1 lies on one side of the target. One more window counts its neighbour on the other side (b|1 + 1 if the last trial was too fast, b|1 - 1 if it was too slow).
3. The band whose count is nearer 256 is kept (the last trial on a tie), and the other becomes the alternate for the retry.

When even band 15 is too fast there is no neighbour to count, so 15 is kept and 14 becomes the alternate.

The search runs at the nominal header step (hr = 10). When the kept band is an end band (0 or 15) and its count is more than 5 away from 256, hr moves one step toward the target and the whole search repeats at the new step. A slow ring (count below 256 on band 0) needs more current, so hr rises, and a fast ring on band 15 lowers it. One step moves the ring frequency by 4 to 21 %, so five counts (2 % of frequency) keep the lock point inside the window. hr moves one way only, so at most three steps can be taken, and every search from PRECHARGE starts again at 10. A retry on the alternate band keeps the step.

cal_fail is set when a step is needed with hr already at its end (00 or 11), or when the kept count is more than 10 away from 256 otherwise.

## Gain calibration

With `cal` high the logic sets kv = 01 (vmid + 60 mV), waits 64 cycles and counts rising clk4 edges over 512 cycles, then does the same at kv = 10 (vmid - 60 mV) and at kv = 00 (vmid). The count at vmid comes last, so vctrl has sat at vmid for 64 + 512 cycles when the loop closes. The three counts c_high, c_low and c_mid give the parabola's terms

D = c_low - c_high, k = c_low + c_high - 2 c_mid, e = c_mid - 128 N

and, in steps of 60 mV from vmid, the chord's lock point x1 = 2 e / D. The slope over the full span at a point x is D - 2 k x. The chord's point is one Newton step from vmid and falls short of the parabola's root where the ring bends strongly, so the logic takes a second step and the slope there:

x2 = x1 + k x1^2 / (D - 2 k x1), D_lock = D - 2 k x2

The logic carries Q = D^2 - 4 k e and R = Q^2 - 8 k^2 e^2 = D Q D_lock, so every term is an integer, and picks

code = floor((384 N D Q + 5 R) / (10 R)) - 3, Icp = 15 uA + 5 uA code

which is round(38.4 N / D_lock) - 3. With k = 0 this is the chord's rule. D^2 and 4 k e take one cycle, Q and the curvature bound one, R and 384 N D Q one more, and the division is done by repeated subtraction, stopped one step past the table, so it takes at most 20 cycles. The wide terms are 4 BITS + 12 bits, enough for any 12-bit counts. cal_fail is set when D <= 0, Q <= 0 or R <= 0 (code 15), when 8 |k e| > D^2 (the curvature term 2 k x1 above half the chord), or when the unclamped code lies outside 0 to 15 (code 0 or 15). R is positive wherever the curvature bound holds, because Q is then at least D^2 / 2 and 8 k^2 e^2 at most D^4 / 8. D goes to CAL_COUNT. icp<3:0> follows the calibrated code unless icp_override is set. The rule is the same as `icp_code_from_counts` in the model's calibration module, which a test checks against the RTL in Icarus over 108 sets of counts.

The curvature matters at slow_hot, where the chord reads 1.15 GHz/V and a lock point 0.1 V below vmid has 1.40 GHz/V. At fast_cold the ring bends the other way. With the counts of the loop bench at d6d3907 there (schematic, 2050, 2000 and 1908 in band 8, see the failure note "Loop gain after the three-count calibration at fast_cold") the slope at x1 is 85.2 counts against the ring's 68.1, which gave code 4 and a loop gain of 0.740. After the second step the slope is 66.3 counts and the code 6. Typical and slow_hot keep codes 1 and 6. The centre count comes from the same counter and window as the other two, because one count of the band search's 256-cycle window is 0.39 % of frequency, 8 clk4 counts.

Each count can be one clk4 edge above or below the true count, because the enable is synchronised into clk4 at both ends of its window. With each count one off in turn at slow_hot, the loop gain stays within 0.85 to 1.25 of the design gain.

While the counts run, the divider word is 16, whatever N is programmed. The second cell makes floor(N/4) cycles in each count of N, so clk4 is exactly a quarter of the oscillator only when N is a multiple of four (at N = 11 it would be 27 % low). The programmed N returns through the p register's handshake when the mid window ends, at least 10 cycles before the loop closes.

The clk4 counter is a 12-bit binary counter, which holds the 3072 edges of a 1.8 GHz clk4 in one window. It is built of three nibbles, each stepping one clk4 cycle after the carry out of the nibble below, so no carry chain is longer than four bits. It is never cleared. An enable from ref_clk is synchronised into clk4, the counter is read 8 cycles after the enable falls through a two-flop synchroniser on ref_clk, and each window count is the difference of two reads. The counter is stopped when it is read, so every bit is settled. The clk4 domain holds only the counter and its enable synchroniser.

## Lock detect

Lock is acquired when four consecutive windows of 64 cycles each count exactly 64 feedback edges. From then on, the difference between feedback edges and reference cycles is accumulated every cycle and is never cleared at a window end. Lock clears when its magnitude exceeds 1. A 0.5 % frequency error is therefore caught after two slipped edges, within about 300 cycles (1.0 us) of a loop that held its phase. The rule is the same in mission and test mode.

### Proof of lock

A free-running clock within 0.39 % of the target can pass the four exact windows at some phase, so the trim and READY wait for a proof. The sequencer stays in PROVE until lock has held for 4096 reference cycles, which is the accumulated difference staying within 1 over that time. A clock 0.05 % off slips 2.05 edges in 4096 cycles, so it drops lock within the proof whatever its phase when lock rose. A loss of lock during the proof restarts the sequence, and a second one ends in FAILED with cal_fail.

Lock also clears, at once, in two other cases:

- the feedback clock stops (no edge for 8 reference cycles);
- the reference stops. The reference watchdog on fb_clk sees no toggle of a ref_clk / 16 marker for 32 fb_clk cycles and gates the lock output. Its flag is held until the ref_clk domain has seen it, so when the reference returns the lock detector also clears and the sequencer restarts.

The marker is slow on purpose, because a feedback clock near ref_clk / 2 during acquisition would sample a ref_clk / 2 toggle as a constant. Every cleared lock sets the sticky loss_of_lock, which stays until a write to CLEAR.

## Duty trim

The trim runs a successive approximation over a signed code t from -15 to 15 (5-bit two's complement, with -16 clamped to -15), once with `swap` low and once with `swap` high. cmp high means the duty is above 50 %, so the trial bit is dropped. Each search ends on the code just below its crossing, so the applied code is the mean rounded up, (direct + swapped + 1) >> 1, which also cancels the comparator's offset. The code maps to the legs as in the corrector note (t > 0 sets code_up = t, t < 0 sets code_dn = -t, never both).

cmpclk is ref_clk / 8 and runs only during the trim. Codes and `swap` change on the cycle before cmpclk rises, while it is low. The decision for a code is taken from the comparison made 33 cycles (just over 4 comparator periods) after the code changed, because the sense filter settles in about 30 ns. `cmp` passes through a two-flop synchroniser and is read 7 cycles after the comparison. Each step takes 40 cycles.

dcc_fail is set when either search ends at a limit with the comparator one-sided throughout (+15 with cmp always low, or -15 with cmp always high).

## Self-test tone

In test mode the tone generator, MASH and p register run as described in the tone generator note, with the selected tone's digits, shifts and amplitude taken from the registers. These settings pass through one more register, which keeps the register mux off the tone generator's attenuator loop, the longest path in the logic. The tone runs only in READY while lock holds, so the band search never runs on a modulated divider, and a loss of lock in test mode stops the MASH. A change of the tone bit in CONTROL holds the generator for the cycle in which the new settings arrive, so the new tone starts from its peak. Outside test mode `p` is n, except during the gain calibration.

### Tone word bound

The register block accepts a tone word only when the generator's 15-bit words and its attenuator hold it. We chose a bound in logic over a wider datapath, because widening x_a and x_b does not move the attenuator's own overload near an amplitude of 15000 or the 15-bit tone word, so a bound would still be needed.

The rule has two parts:

- b must lie between 1 and 8191. A b of 2^13 or more gives the same tone as b/2 at one shift less, where x_b needs half the headroom, so only tones above ab = 1/2 at shift 0 (34.5 MHz) are lost, together with the half step of frequency that an odd b in the top octave gives at the other shifts;
- the amplitude must not exceed the table entry for the shift and the class of b. There are four classes an octave, the leading one of b and the two bits below it (52 classes for b below 2^13), so the table holds 8 x 52 entries of 15 bits.

Each entry is 0.95 of the smallest amplitude at which any sampled b of its class overflowed. The characterisation ran the generator's bit-exact model (`word_overflow` in the model's tone module) without its wrap for 8192 samples, at both ends of every class and at up to 24 other values of b in it, and took for each b the largest amplitude up to which every amplitude on a grid refined to 1 runs without x_a, x_b, the attenuator's words or the tone word leaving its width. `python -m altone.tone limits` remakes the table from a fixed seed (about 7 CPU-minutes on one core) and prints `table_matches = 1` when it equals the register's. The entries were then checked at fresh random b over every class with the amplitude at the entry and below it: 36096 words over 16384 samples and 6016 words over 65536 samples, none of which overflowed. The two self-test tones sit inside the bound (10000 against 14587 at 1 MHz, 7000 against 7392 at 20 MHz).

The bound is conservative. Over the 6548 sampled b the largest clean amplitude lies a median of 7 % above its class entry (5.3 % of that is the 0.95 factor), 17 % above it at the 90th percentile, and up to 85 % above it. The 2.7 % of b that lie more than 30 % above their entry are all in a few classes of b from 1536 up (classes 42, 45, 46, 49 and 51), where the overflow edge moves most within a class. The cause is that the peak of x_b is its sinusoid plus the attenuator's sawtooth of up to b, and where they add depends on b to within a few counts. A class of b that overflows early at one b therefore sets the entry for its neighbours.

The check is a priority encoder over b, a 416-way selection of the entry and a 15-bit compare on the register write path, inside the one ref_clk cycle of the write. It has not been through the synthesis check of the Timing section.

## Divider word

While the tone runs in lock, the MASH word is launched on the falling edge of ref_clk and taken on fb_clk, as the divider stream bench launches it. Whenever the tone is off (mission mode, the calibration, a loss of lock) `p` is loaded through a handshake instead, because with the loop open fb_clk edges slip past every phase of the reference. The word is held in a ref_clk register, a request toggle crosses into fb_clk through two flops, p is loaded from the held word on the toggle, and the toggle's acknowledge returns through two flops before the next word can be offered. The launch register keeps its last MASH word when the tone stops, and the end of the tone offers the handshake word once more, so fb_clk never samples a word while it changes. A new word reaches p within about 3 fb_clk cycles.

## Clock domains

| Domain | Contents | Crossings |
|---|---|---|
| ref_clk, rising | sequencer, band search, gain calibration, lock detector, trim, registers, tone generator, MASH | reset synchroniser |
| ref_clk, falling | Gray sample, p register launch | from fb_clk (Gray code), to fb_clk (p) |
| fb_clk | Gray counter, reference watchdog, p register capture and handshake | marker, acknowledge, tone running and word request in, each through two flops |
| clk4 | 12-bit counter | enable in through two flops, count out through two flops on ref_clk |

fb_clk clocks 26 flops (Gray counter 4, p register 5, its handshake 5, reference watchdog 12) and clk4 clocks 16 (counter 12, carries 2, enable synchroniser 2). The divider outputs therefore drive clock buffers after clock tree synthesis, not bare flip-flop clock pins.

The constraints must treat these paths as asynchronous:

- the Gray count into the falling-edge sample, which is safe because one bit changes at a time;
- the p register launch on the falling edge of ref_clk into its capture on fb_clk. It is used only while the tone runs in lock, where fb_clk rises within about 0.2 ns of the rising reference edge, half a period from the launch, so this path is held by phase and is excluded from STA;
- the handshake word into p, which is held still from before its request toggles until its acknowledge returns;
- every input of a `synchroniser` instance;
- the raw reset into the fb_clk and clk4 flops. The Gray counter moves one bit at a time and the clk4 counter is disabled when reset is released, so a late release on either is harmless.

The longest path is the tone generator's attenuator loop on ref_clk. A check ahead of the stock flow (Yosys to the ASAP7 RVT slow libraries, OpenROAD global placement, `repair_design` and `repair_timing` at a 5 % late derate, with fb_clk taken at 1500 ps for acquisition) left 7.7 ps of slack on ref_clk, 269 ps on clk4 at 555 ps and over 1 ns on fb_clk. The ref_clk margin is thin, and the routed flow may need the faster threshold cells there.

All ref_clk flops take the synchronised reset, which is asserted at once and released on ref_clk. Every output is defined while reset is high, whatever the other inputs do.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| BIAS_CYCLES | 150 | precharge of the filter to vmid, also before a retry |
| BAND_WINDOW | 256 | band search window and target count |
| BAND_SETTLE | 4 | cycles after each band change |
| CAPTURE_RANGE | 10 | largest distance of the kept count from the target |
| COARSE_RANGE | 5 | largest distance on an end band before hr steps |
| GAIN_SETTLE | 64 | cycles after each kv step |
| GAIN_WINDOW | 512 | clk4 counting window |
| GAIN_STOP | 8 | cycles from a window end to reading the count |
| LOCK_WINDOW | 64 | lock detector window |
| WINDOWS_TO_LOCK | 4 | exact windows in a row to acquire |
| LOCK_TIMEOUT_WINDOWS | 8 | lock wait |
| FEEDBACK_TIMEOUT | 8 | reference cycles without a feedback edge |
| REFERENCE_TIMEOUT | 32 | fb_clk cycles without a reference marker toggle |
| TRIM_SETTLE_PERIODS | 4 | comparator periods between a code change and its decision |
| PROOF_CYCLES | 4096 | lock held before the trim and READY |

The band search compares its count with BAND_WINDOW, so that window can be shortened. The constant 384 of the icp rule is 3 GAIN_WINDOW / 4 and the target count is GAIN_WINDOW N / 4, so GAIN_WINDOW must be a multiple of 4, and no window may hold more than 4095 clk4 edges.

## Verification

`make lint` runs Verilator with `-Wall` on the top and every module, Yosys (`read_slang`, `synth`, `check -assert`) and an Icarus compile. It fails when one of the tools is missing. `tests/test_rtl_lint.py` runs the same tools, checks that the lint catches a width slip, and runs `tb/clk4_counter_tb.sv` over 40 windows of 1 to 4000 clk4 edges at 1.8 GHz. All pass, and the lint needs no waiver.

`tests/test_logic_sequence.py` runs `tb/logic_sequence_tb.sv` in Icarus at the default parameters. Its plant is deliberately simple: the band curve is 6.5 GHz / (1 + 0.05 band) plus Kvco (vctrl - vmid), the closed loop is taken as settled 300 ns after cal falls when the lock voltage lies in the window, and the duty is 50 % + 1.25 % + 0.2 % a code with a comparator offset of 0.7 %. It checks the following:

| Case | Expected | Result |
|---|---|---|
| start-up at -2.0 GHz/V | band 7, D of 101 to 104 with icp from the three-count rule at the logic's own counts, trim codes -10, -3 and -6, lock within 3456 to 3712 cycles, READY at least 4096 cycles later | counts 2106, 2055 and 2003 (D = 103), icp 3, lock at 3586 cycles, READY at 8090 |
| start-up at N = 11 with the band curve at 4.6 GHz / (1 + 0.05 band) | p = 16 throughout the counts, p = 11 after, icp from the rule at N = 11 | counts 1453, 1402 and 1351, icp 1 |
| start-up at -0.97 GHz/V | D of 48 to 51, icp from the rule | counts 2079, 2054 and 2029 (D = 50), icp 9 |
| start-up at -0.3 GHz/V | icp 15 and cal_fail | D = 15, as expected |
| target above every band | cal_fail, band 14 after the retry, no ready | as expected |
| 0.5 % slip in mission mode | loss_of_lock within 420 cycles, restart, ready again | flagged after 307 cycles |
| 0.5 % slip in test mode | loss_of_lock within 420 cycles, no restart | flagged after 296 cycles |
| reference stopped | lock falls within 200 ns, restart when it returns | lock fell after 100 ns |
| refused writes | registers unchanged, reg_error, lock and ready held | as expected |
| trim at +14.5, beyond +15, beyond -15, offset 2.9 % and 3.1 % | dcc_fail only when a search ends at a limit with the comparator one-sided | as expected |

These figures are from Icarus 13 at the commit that carries this note. `tests/test_calibration.py` also runs `tb/gain_cal_tb.sv`, which drives gain_cal with clk4 rates over a grid of chords, bends, lock points and N = 11 and 16 (108 calibrations), and checks every code and cal_fail against `icp_code_from_counts` at the counts the logic itself measured. The closed-loop cases around the model, the MASH stream in lock and the reset bench with unknown inputs belong to the logic and reset benches, which this note does not cover. The tone stream of the tone generator, MASH and p register is checked bit for bit against NumPy by `tests/test_tone.py`. The width casts added to `tone_gen` and `mash11` for the lint change no bit: the logic bench at eea0fc3 gives 0 mismatching bits over 65536 samples of each tone, with SFDR 71.99 dB.
