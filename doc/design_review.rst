Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan, and
who worked concrete cases through it by hand and in NumPy. A second reading of the plan and the
specification added cases A1 to A4. The first end-to-end build was then read as a designer would,
which gave cases B1 to B8, and the plan revised after it was read once more, which gave C1 to C5.
The calibrated build was read as a designer would, which gave cases D1 to D10, and the plan
revised after that reading gave E1 to E5. A later run of its oscillator at two more crossings
gave D11, and a reading of its start-up gave D12. The control logic was then read on its own, which gave
L1 to L6. The loop bench's transistor run, changed from a pair of runs at +50 and -50 ps to one
run at +50 ps to keep CI on two cores, was read in the same way, which gave P1 to P6. The table
keeps each failing case, its severity, the fix, and the
test or run that covers it. "Open" means the covering run does not exist yet and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single PMOS header driven by vctrl moves the ring supply by about 0.35 V over the window, so
       Kvco is 15 GHz/V or more and the planned filter leaves 15 to 35 degrees of margin.
     - blocking
     - Split header. A main device on ``vbh`` carries about 95% of the ring current and a fine
       device on vctrl the rest. Window 0.15 to 0.40 V.
     - ``osc`` prints Kvco at both window ends and vmid for every band (covered now). ``loop``
       measures Kvco at its lock point (covered now). The ``model`` bench computes bandwidth and
       margin from Kvco at the lock point at every corner (covered now).
   * - R2
     - C3 of 0.5 pF against C2 of 0.8 pF is no separate pole, so margin falls to 37 to 43 degrees
       at slow_hot.
     - blocking
     - Filter designed as an exact network: R1 8.5 k, C1 15 p, C2 0.3 p, R3 5 k, C3 0.1 p.
     - ``tests/test_loopfilter.py`` compares the model's filter transimpedance with an ngspice AC
       run of ``lpf`` (covered now). The ``model`` bench gives bandwidth and margin over N = 11 to 16
       at every corner with R and C at the corner (covered now).
   * - R3
     - The binary band search ends up to a band away from the target, so with 10% overlap many
       targets need vctrl outside the window and the sequencer hangs.
     - blocking
     - One more window counts the neighbouring band. ``cal_fail`` on a count more than 5 away or a
       lock timeout on both neighbours. 35% band overlap. ``cal`` precharges the filter.
     - The ``loop`` bench picks its band the same way at each corner (covered now). The ``logic``
       bench runs targets 0.3, 0.4 and 0.9 of a step from a band, mirrored, N = 11 and 16 with the
       end bands at 3.3 and 4.9 GHz, targets out of range (``cal_fail``), a lock timeout on both
       bands and a start from a filter at 0 V (covered now). The kept count may lie 10 from 256.
   * - R4
     - Lock detection samples at the aligned edge, so MASH-moved feedback edges make windows read
       63 or 65 and lock drops during the self-test.
     - blocking
     - Sample on the falling reference edge, acquire on exactly 64 four times, hold on 64 plus or
       minus 1, flag only in test mode, fb_clk watchdog.
     - ``logic`` bench cases: test mode with the MASH stream of both tones over 65536 cycles with
       lock held, a mission feedback edge swept 50 ps, the reference stopped while locked
       (covered now).
   * - R5
     - The MASH word changes just after the reference edge while the divider reads it at the end of
       its count, so a torn word can give any N from 8 to 31.
     - serious
     - The MASH output leaves ``ref_clk`` on its falling edge and is registered into ``p`` on
       fb_clk at the start of each count.
     - ``rtl/p_register.sv`` holds the two-edge path. The ``mmd`` bench registers each word on fb
       through kit flip-flops and counts every period on transistors. The ``mmd_stream`` bench plays
       a 16-count stretch of each tone's MASH stream through the register at every corner (row
       ``mmd_stream_counts``, covered now).
   * - R6
     - One tone amplitude cannot serve both tones, a dyadic offset adds spurs, and a gain-only fit
       misses the bandwidth by up to 23%.
     - blocking
     - Per-tone right shift into the MASH, non-dyadic offset, long records in the model.
     - ``tests/test_tone.py`` and the ``logic`` bench match the RTL streams to the NumPy reference
       (covered now). ``tests/test_sideband_test.py`` recovers the bandwidth from a known pair of
       responses at R and C of 0.8 and 1.2 within 7% (covered now). The ``model`` bench gives
       ``bist_bandwidth`` at every corner with the MASH stream in it (covered now).
   * - R7
     - A single 5 ns sensor pole leaves 7 to 12 mV of ripple that a synchronous ref/8 comparator
       samples at one phase, worth 0.5 to 0.8% of duty.
     - minor
     - Second pole of about 1 ns in ``dcc_sense``.
     - The corrector check bench prints the sensed ripple. The ``dcc`` bench comes with the trim
       (open).
   * - A1
     - Noise of the bias device on the main header is missing from the jitter budget. At about
       10 nV/rtHz and 38 GHz/V it alone gives about 7 ps rms against the 5 ps limit.
     - blocking
     - ``vbh`` is taken through an RC low-pass with its pole far below the loop bandwidth, whose
       resistor is bypassed while ``start`` is high. Bias and filter noise join the jitter budget
       through the measured vbh gain.
     - ``benches/bias_noise.sp`` gives 1.65 nV/rtHz at 1 MHz with the filter against 50.7 without
       it (typical, schematic). The ``model`` bench measures vbh noise and the vbh gain at each
       corner and carries them into the jitter row (covered now).
   * - A2
     - With the range extension, the bypassed last 2/3 cell keeps counting while N is 15, so the
       first count of 16 after it is about 8 or 24.
     - serious
     - The bypassed cell is held in its start-of-count state while p4 is low, and fb is taken from
       a node that pulses once per count.
     - The ``mmd`` bench plays every transition among 15 to 18 on transistors at each corner and
       counts every period (rows ``mmd_counts`` and ``mmd_transitions``). The fault
       ``mmd_free_running_cell`` plants the free-running cell and must fail ``mmd_counts``.
   * - A3
     - Lock stays asserted with the output up to 1.5% off frequency, because each window still
       counts 63 or 64.
     - serious
     - From lock onward the difference between feedback and reference counts is accumulated
       without clearing at each window. Lock clears when its magnitude exceeds 1. A logic case runs
       a 0.5% frequency error.
     - ``rtl/lock_detect.sv``. ``logic`` bench cases with a 0.5% error in mission mode (lock
       cleared, band search restarted) and in test mode (flagged only). The fault
       ``lock_window_cleared`` clears the difference each window and must fail ``logic_bench``
       (covered now).
   * - A4
     - The ring of eight inverters has a stable common-mode DC state (stages 0 and 2 high, 1 and 3
       low), so it can power up latched with nothing to start it.
     - blocking
     - A ``start`` input forces the two nodes of stage 0 apart during reset.
     - The ``osc`` bench starts the ring from the latched state at each corner and prints its
       frequency (row ``ring_start``). Without the start pulse the ring stays latched at every
       corner, as the failure note on the latch records.
   * - B1
     - At slow_hot a 240 ns run still leaves -15 ps of the 100 ps step, yet the old lock count
       (within 10 ps of the mean of the last 8 cycles) reports about 40 locked cycles. A loop whose
       pump never fires, preset at the lock voltage, also counts as locked.
     - serious
     - A cycle counts only within 2 ps of the settled error and while the error moves less than
       0.5 ps over the 16 cycles around it, and only when the run removed at least 90% of the step.
       The settling run lasts until the model's step response has settled, and at least 700 ns.
     - ``tests/test_measure.py`` counts zero for a drifting tail, a dead loop and a wrong-sign
       loop, and every settled cycle of a healthy tail with a 30 ps static error (covered now). The
       ``loop`` bench's settling run at every corner (covered now).
   * - B2
     - A fixed 30 uA pump against Kvco of -0.97 to -3.38 GHz/V puts the bandwidth at 3.7 to
       17.0 MHz over the corners and R and C.
     - serious
     - Gain calibration from two ``cal`` counts, ``icp<3:0>`` from 15 to 90 uA.
     - The ``pump`` bench measures all 16 codes and holds code 15 matched within 5% from vctrl
       0.15 to 0.40 V at every corner (covered now). ``rtl/gain_cal.sv`` and the ``logic`` bench cases
       at both ends of the table, beyond it and at slow_hot; the ``model`` and ``loop`` benches
       apply the calibrated code at every corner (covered now). The pump current itself is not
       measured, so its spread with mismatch and at the crossings reaches the loop gain (open).
   * - B3
     - The whole transistor loop costs about 95 CPU-minutes a corner, so CI cannot finish on a
       2-core machine.
     - blocking
     - The two-run form: a settling run with a behavioural oscillator and divider fitted at the
       corner, and a pair of ten-cycle runs of the whole transistor loop.
     - The ``loop`` bench runs the two-run form and prints the CPU time of each part (covered now).
       The loop bench alone still exceeds its line of the CPU budget (``doc/loop.md``).
   * - B4
     - The divider's speed is shown at N = 16 only, where no cell divides by 3.
     - minor
     - Speed sweep at N = 15 as well.
     - ``mmd_speed`` is the worse of N = 15 and 16 (covered now).
   * - B5
     - In the loop deck ``fb`` drives only the detector, while the p register and the Gray counter
       also clock on it.
     - minor
     - ``fb`` carries five DFFHQNx1 clock pins and a gate.
     - Every deck of the ``loop`` bench carries their Liberty input capacitance on ``fb``, because
       as cells they would double its CPU time (covered now). The ``mmd`` bench carries the cells.
       The ``pfdcp`` bench carries the same capacitance on ``fb`` (covered now).
   * - B6
     - The hand-run detector-and-pump and bias-noise decks use typical models at 25 C for figures
       quoted at other corners, and load the headers with other devices than the ring's.
     - minor
     - These checks move into signoff benches on the corner header with the ring's header devices
       as loads.
     - The settling run loads vctrl and vbh with copies of the ring's header devices (covered now).
       The ``pfdcp`` bench runs on the corner header with copies of the ring's header devices,
       taken from its netlist, as the filter's load (covered now). The ``model`` bench measures the
       pump and bias noise on the corner header (covered now).
   * - B7
     - At slow and cold the fastest band reaches only 4.855 GHz, and the operating point fails at
       vctrl 0.40 V.
     - blocking
     - A ring current that does not follow R squared, or a coarse header step, and a wider bank.
       Built so far: a fine header branch capped by a copy of the main header, which lifts the top
       of the range at slow and cold. The header reference still follows R squared.
     - ``osc_fastest`` row osc_high_slow_cold (band 0 on slow_hot at -40 C, met). The operating
       point converges in every band with a node guess and a shunt, one band needing a second guess
       (``osc_operating_point`` in ``signoff/pending``). The ring current still follows R squared,
       so osc_low_fast_hot stays open.
   * - B8
     - At fast and hot at 0.665 V the slowest band stays at 3.709 GHz and two bands leave a gap.
     - blocking
     - As B7. The capped fine branch closes the gap (19.5% overlap). The slowest band still stays
       at 3.81 GHz.
     - ``osc`` rows band_overlap_fast_hot (met) and osc_low_fast_hot (open), on fast_cold at 125 C
       and 0.665 V.
   * - C1
     - A settling run of 3 R1 C1 ends while a healthy loop still moves, and a 10% test measured from
       zero rejects any static error above 10 ps.
     - blocking
     - Run length from the model's step response (settled to 1 ps) and at least 700 ns. The 10% test
       is taken from the settled static error.
     - ``model/altone/loop_response.py`` gives the settling time at the corner's measured Icp and
       Kvco. The ``loop`` bench runs until the model settles within 0.5 ps, plus 40 cycles, with no
       fixed floor, since the model-based length makes one redundant (covered now). The lock-count
       tests above.
   * - C2
     - Ten transistor cycles cannot tell the loop's correction from a preset frequency error, so a
       dead loop with a drifting preset passes.
     - blocking
     - First two ten-cycle runs from the same lock state with +50 ps and -50 ps steps, half their
       difference the response and half their sum the drift. Now one run, with the preset's drift
       measured on the whole oscillator at the preset voltage and taken into the model (P1).
     - The ``loop`` bench's transistor run at every corner, with the project row ``loop_drift``
       on the measured preset (covered now). ``tests/test_step_response.py`` leaves the whole
       step in the model error for a dead loop and a halved gain behind a fast preset.
   * - C3
     - The first build's recorded CPU already fills a 150-minute budget.
     - serious
     - Budget each bench from its printed CPU, mismatch seeds as short runs, the trim checked in
       Icarus on measured staircases.
     - Each bench prints its CPU seconds. The ``pfdcp`` bench runs its seeds as short runs and
       took 383 s over three corners in the clean-clone CI run at f21f3d1 (covered now). The whole
       run is over its budget, the loop bench most (``ci_cpu_budget`` in ``signoff/pending``, the
       design note "CI time"). The ``dcc`` bench is open.
   * - C4
     - The gain table centred on the built Kvco, with a coarse count and the amplifier's offset,
       drives the bandwidth to 14.2 to 14.8 MHz.
     - blocking
     - Table centred on the design gain, a faster divider node for the count, amplifier offset
       moving less than 2 mV between the two levels.
     - The ``pump`` bench holds the offset step under 2 mV and vctrl's settling after a kv step
       within the 64-cycle wait at every corner (covered now). The table is centred on the design
       gain and clk4 is counted with p at 16 (``rtl/gain_cal.sv``). Each count can be one edge
       off, so D can err by up to 2 counts. The windows are 512 cycles, which holds that to 4.0% at
       slow_hot against the plan's 5%, and the ``logic`` bench checks the 5% there (covered now).
   * - C5
     - In test mode a window cleared each time passes a loop that slips by up to 1.56%.
     - serious
     - The accumulating rule in test mode as well.
     - ``logic`` bench case ``test_mode_slip_flagged_without_restart`` (a 0.5% slip flagged within
       1.4 us without a new band search) and its mission twin. The planted fault
       ``lock_window_cleared`` fails both (covered now).
   * - D1
     - The bias sets the pump and ring currents with 2- to 8-fin devices and a core whose two NMOS
       differ by 12 mV in threshold sigma against an I R of 76 mV, so the pump current at code 3
       has a sigma of 35% and the ring's header current 41%. A third of parts at slow_hot would
       have no band at 4.8 GHz, and the bandwidth leaves 4 to 14 MHz at both ends.
     - blocking
     - Every current-setting device of the bias and the pump sized for a current sigma of at most
       3%, a seed run of the bias and pump in the ``pump`` bench, and the model's rows at the
       3-sigma currents.
     - ``pump`` bench rows ``pump_current_sigma`` and ``header_current_sigma`` over 20 seeds, and
       the ``model`` bench rows ``bandwidth_3sigma`` and ``phase_margin_3sigma`` from its own
       20-seed run at the picked code. See the design note "Bias" for the figures and
       ``signoff/pending`` for what is still missed.
   * - D2
     - The calibrated loop gain follows R, because the pump current follows the constant-gm
       core's 1/R^2 while the calibration measures Kvco / N alone, and the chord between the two
       levels reads 1.15 GHz/V where the lock point has 1.40 at slow_hot. The bandwidth at slow_hot
       is 12.96 MHz, 7% inside its limit.
     - serious
     - A vdd/R pump reference, the calibration step a fixed fraction of vdd, and the slope at the
       predicted lock point from a parabola through three counts.
     - ``pump`` bench row ``pump_reference`` (Icp R1 / vdd within 6% of 0.3643), the three-count
       rule in ``rtl/gain_cal.sv`` and ``model/altone/calibration.py`` (checked against each other
       in Icarus by ``tests/test_calibration.py``), and the ``model`` bench's loop gain
       ``loop_gain_ratio`` (Icp R1 Kvco / N against its design value) with bandwidth and phase
       margin over N = 11 to 16 at every corner.
   * - D3
     - At fast and hot at 0.665 V with R and C at 0.8 the slowest band is 3.81 GHz, and no
       reference current reaches 3.3 GHz there.
     - blocking
     - A two-bit coarse header step ``hr<1:0>`` switched at the main header's gates, taken into
       the band search only when it ends on an end band with the count off target.
     - ``osc_steps`` bench rows ``osc_low_fast_hot`` and ``band_overlap_fast_hot``, ``osc_fastest``
       row ``osc_high_slow_cold`` at hr = 11, and ``osc`` row ``coarse_step_overlap`` at every
       corner (covered now). ``logic`` bench cases with the ring 3% and 10% slow and fast at the
       end bands for N = 11 and 16 and with ``hr`` at its end.
   * - D4
     - ``pfdcp`` judges the spur and the static error at code 3 while the loop runs the code the
       calibration picks.
     - minor
     - ``pfdcp`` takes the code that the calibration rule picks at its corner.
     - ``pfdcp`` holds the calibration levels, counts the ring at the three levels and runs the
       rule through ``model/altone/calibration.py``; it prints the code and the counts it came
       from (covered now).
   * - D5
     - The ``pump`` bench loads vctrl with a 20-fin fine device, 400 ohm and 20 pF rather than the
       ring's own header, so cal_settle and cal_offset_step are measured against a load that does
       not exist.
     - minor
     - The ring's header devices as the load, as in the loop and pfdcp decks.
     - The ``pump`` bench copies the ring's header devices and its capacitor on vv from the bench
       netlist (``benches/ring_header.tcl``, shared with the loop, model and pfdcp decks), with a
       resistor for the ring's current (covered now).
   * - D6
     - The corrector check drives an ideal 47% pulse with no seeds, while a 3-sigma comparator
       offset at fast_cold needs more trim range than the buffer has.
     - serious
     - The ``dcc`` bench from the oscillator and its buffer, with thresholds drawn in ``ringbuf``,
       ``dcc_buf`` and ``strongarm``, and the comparator pair and trim step sized for 3 sigma.
     - Open until the ``dcc`` bench covers it (``duty_trimmed`` in ``signoff/pending``).
   * - D7
     - Threshold draws keyed by cell and device name give every instance of a cell the same draws.
     - minor
     - Draws keyed by instance path.
     - ``model/altone/threshold_draws.py`` writes a copy of each seeded instance's cell with draws
       keyed by its path. ``tests/test_threshold_draws.py`` checks that two instances of one cell
       draw differently and that one instance draws the same for the same seed. The ``pfdcp``
       bench places its blocks on those copies (covered now).
   * - D8
     - At fast_cold the settling run starts 0.59% off frequency, so its error first grows from 115
       to 169 ps.
     - minor
     - The settling run takes the transistor run's preset, measured on the whole oscillator.
     - The settling run starts at the preset voltage, where its oscillator runs at the preset's
       measured frequency, and the whole-oscillator points run before it. The ``loop`` bench's project row
       ``loop_start`` holds the growth of the first 12 cycles' error within 10% of the step
       (covered now).
   * - D9
     - The calibration counts are computed from simulated frequencies, and the reference and
       divider floors are stated, yet the figures read as counted and estimated from device noise.
     - minor
     - Say what each figure is, the rule's result at a count one off, and the divider and
       detector floor from ``.noise``.
     - The ``loop`` and ``model`` benches print the counts and their difference with the words
       "computed from simulated ring frequencies", the jitter of the reference and of the divider
       and detector as stated floors, and the rule's code and loop gain with the difference one
       off either way (``tests/test_model.py``, covered now). The ``.noise`` of the detector and
       the divider is not built (``divider_pfd_noise`` and ``reference_noise`` in
       ``signoff/pending``).
   * - D10
     - The divider fault reruns the whole transition sequence, and CI pinned to two cores took 93
       minutes before the corrector and the flow.
     - serious
     - Each fault aimed at the shortest bench whose row it moves, every bench within its line.
     - The divider fault fails ``mmd_steady_counts`` of the 15.7 ns ``mmd_steady`` deck at every
       corner. The clean-clone CI run pinned to two cores is recorded in the design note "CI time",
       with the benches that stay over their lines (``ci_cpu_budget`` in ``signoff/pending``).
   * - D11
     - At fast, 125 C, 0.735 V, and at slow with R and C at 0.8, step 00 bottoms at 3.33 and
       3.39 GHz.
     - major
     - Step 00 at 0.55 of the nominal main current.
     - ``osc_slowest`` rows ``osc_low_fast_hot_high_supply`` and ``osc_low_slow_low_passives``
       (covered now).
   * - D12
     - No document gave reset's least time after power-up; the precharge leaves vbh unsettled, as
       ``start`` bypasses its filter only in reset.
     - major
     - Reset held 0.3 us or more after power-up.
     - ``pump`` start-up deck; open at slow and cold.
   * - E1
     - The parabola's centre count from the band search's 256-cycle fb_clk count is 8 fast counts
       per count, so one count off sets the gain to 0.47 or asks for 123 uA.
     - blocking
     - A third 512-cycle count of clk4 at vmid after the same settle wait, and ``cal_fail`` when
       the curvature term exceeds half the chord. The slope is taken after a second Newton step
       on the parabola from the chord's lock point, D_lock = (Q^2 - 8 k^2 e^2) / (D Q) with
       Q = D^2 - 4 k e, because at fast_cold the first step's slope read 25% above the ring's and
       set the loop gain to 0.740 (failure note "Loop gain after the three-count calibration at
       fast_cold").
     - ``rtl/gain_cal.sv`` counts at vmid + step, vmid - step and vmid. ``logic`` bench cases with
       each count one off at slow_hot and on a ring bent as at fast_cold, the RTL's own pick
       checked against the rule, and the ``model`` bench's ``loop_gain_ratio_count_off_min`` and
       ``_max`` (covered now).
   * - E2
     - A 10-count trigger for the coarse step leaves a part 3% slow at slow_hot locking at
       0.099 V, below the window.
     - serious
     - ``hr`` steps at more than 5 counts off on an end band and the search repeats.
     - ``logic`` bench cases with the ring 3% and 10% slow and fast at the end bands, N = 11 and
       16 (covered now).
   * - E3
     - With a vdd/R reference Icp R1 follows vdd, so rows on Icp R1 alone or on Icp Kvco / N
       would fail good parts.
     - minor
     - Rows on Icp R1 / vdd and on Icp R1 Kvco / N.
     - ``pump`` row ``pump_reference`` and the ``model`` bench's ``loop_gain_ratio``, which
       carries R1 (covered now).
   * - E4
     - Two 512-cycle windows take 3.41 us, and the third window and the coarse steps lengthen
       lock further.
     - minor (stretch row)
     - Budget line corrected, and the search after a coarse step starts again from the end band's
       side.
     - ``model/altone/lock_time.py`` counts the three calibration windows, the proof of lock and
       each coarse step taken; ``lock_time`` stays a missed stretch row.
   * - E5
     - The loop's CPU line left no room for its settling run at the 5 ps step.
     - minor
     - Lines from each bench's printed CPU, the loop at 60 CPU-minutes, the settling run as long
       as the model's response needs to settle within 0.5 ps plus 40 cycles, and a larger step only
       where it runs at every corner.
     - The settling run's new length is in the ``loop`` bench. The larger step with the detector's
       pass gates replaced and tighter charge tolerance is recorded in the failure note on the
       larger loop step. The CPU by bench against its line is in the design note "CI time".
   * - L1
     - Four exact 64-cycle windows pass a free-running clock within 0.39%, so a dead pump 0.3%
       off gave five READY pulses in 100 us with ``cal_fail`` never set.
     - serious
     - READY waits for a proof: the accumulated difference within 1 for 4096 reference cycles.
       Restarts are counted and a second one ends in a failed state with ``cal_fail``.
     - ``logic`` bench cases with a dead pump at 0.05%, 0.2% and 0.3% off target: READY never
       rises and ``cal_fail`` is set (covered now).
   * - L2
     - The tone register accepts words by the ideal biquad's 0 < ab < 4, while the RTL's 15-bit
       datapath overloads long before, and the check of refused words compares Python constants.
     - serious
     - A bound on b and amplitude together that the RTL holds, and the RTL tone run at the
       boundary words.
     - ``rtl/control_registers.sv`` holds a table of the largest clean amplitude by shift and b;
       the ``logic`` bench runs ``tb/tone_word_tb.sv`` at six boundary words and writes the
       refused ones while each runs. A loosened bound in a scratch copy failed 21 checks, as
       recorded in the design note "Logic bench" (covered now).
   * - L3
     - In test mode a loss of lock leaves the MASH running, so ``p`` can be captured mid-change
       while fb_clk slips, and the switch of ``p`` around the calibration has the same hazard.
     - minor
     - The tone runs only while locked, and ``p`` passes through a handshake into fb_clk whenever
       the loop is open.
     - ``rtl/p_register.sv``, and the ``logic`` bench's test-mode slip case that checks every
       captured ``p`` (covered now).
   * - L4
     - A band override written after READY moves the band of the running loop.
     - minor
     - Override writes refused while the loop is closed in mission mode.
     - ``logic`` bench cases writing the band, ``hr`` and icp overrides after READY (covered now).
   * - L5
     - The 50 ps edge-sweep case cannot fail: with the Gray sample moved to the rising edge it
       still passes.
     - minor
     - Lock re-acquired at several static errors in test mode with the tone on, and the RTL's own
       icp pick checked.
     - ``logic`` bench case ``test_mode_relock_at_static_errors``. With the sample moved to the
       rising edge in a scratch copy it failed, as recorded in the design note "Logic bench"
       (covered now).
   * - L6
     - ``kv`` returns to 00 and the loop closes 18 cycles later with vctrl 7 mV below vmid.
     - minor
     - The three counts end at vmid, with a settle wait before the loop closes.
     - Every ``logic`` bench case checks vctrl within 1 mV of vmid when the loop closes (covered
       now).
   * - P1
     - One ten-cycle record cannot tell a preset frequency error from the loop's gain. With the gain
       halved and the preset 0.035 to 0.07% fast, one run would show 60.3% correction and a 1%
       residual, so every limit is met (estimated by hand from the typical records of the pair).
     - blocking
     - The preset is measured on the whole oscillator at the preset voltage itself, and the
       model of the transistor run takes the measured drift as a frequency offset
       (``loop_response.drift_response``). A secant moves the preset while it leaves more than
       0.25 ps a cycle, up to three points.
     - ``tests/test_step_response.py`` (a halved gain behind a preset 0.05% fast gives more than
       20% model error; the drift left out or of the wrong sign shows in the model error), and
       ``tests/test_loop_response.py`` against a delay-line loop with a ramp (covered now).
   * - P2
     - A dead pump with a preset 0.09 to 0.12% fast passes the correction row, because the drift
       alone removes part of the step.
     - blocking
     - As P1. The model then expects the drift, so a dead pump leaves the whole step in the
       residual, and the preset's drift is held by its own row.
     - ``tests/test_step_response.py`` dead-loop case, and the ``loop`` bench's ``loop_drift`` row
       on the measured preset (covered now).
   * - P3
     - The slope of the residual as the drift figure flags a healthy loop whose model error grows
       evenly to 9% and hides a drift of 1 ps a cycle behind a model error of opposite slope.
     - major
     - The residual is not used as drift. ``loop_drift`` reads the preset's measured drift.
     - ``loop`` bench (``drift_ps_per_cycle`` from ``preset_drift_ps_per_cycle``, covered now).
   * - P4
     - A met row that keeps its name but measures something else amounts to a revised row.
     - major
     - ``loop_drift`` keeps its meaning, the drift that a preset away from lock adds to the
       ten-cycle run, now measured on the whole oscillator instead of through a second run.
     - ``signoff/altone.toml`` row text (covered now).
   * - P5
     - An offset between the whole loop's rest and the settling run's static error enters all
       three figures, and scaling the model by the first cycle hides part of it.
     - major
     - The model is scaled by the applied step, so the offset shows in full in the model error, and
       the first cycle's residual is printed as ``rest_offset_ps``. The loop note names the settling
       run as the source of the rest error.
     - ``tests/test_step_response.py`` offset case, ``loop`` bench (covered now).
   * - P6
     - Dropping one run saves 26 to 28 CPU-minutes, which leaves the loop bench at about 92 against
       its line of 60.
     - major
     - None in this change. The line stays unmet in ``ci_cpu_budget``.
     - The clean-clone run at 69a6097 pinned to two cores: the loop bench 84.5 CPU-minutes, the
       whole run 93.1 minutes, recorded in the design note "CI time" (open).
