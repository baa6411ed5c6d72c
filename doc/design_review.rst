Design review
=============

The plan was reviewed before design by readers who had only the requirements and the plan. Each
finding below is a failing case they worked through by hand. The plan carries the fix, and the
design follows it except where a row says otherwise. Severity: B blocks a row, R risks a row, M is
minor. A key in the last column is an open item in signoff/pending, where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 4 34 34 23

   * - Id
     - Sev
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - B
     - With vctrl held at vdd/2 the line locks at vreg 0.33 to 0.37 V, where S = vreg·gm/Id − 1
       runs 2.5 to 5.7 over corners; with a linear filter against a hyperbolic D(code) the
       bandwidth spreads 3.4:1 against a 2.5:1 window.
     - Regulator gain 1.8 puts the lock near vreg 0.55 V with vctrl near 0.3 V; the pump's bias
       device is an nmos_lvt with its gate on vreg; every line node has an explicit capacitor; the
       filter weights are a minimax fit to D(code). Two departures from the plan: the explicit
       capacitor (4 fF) is about equal to, not larger than, the device capacitance, because the
       search coverage of R4 needs a fast code 0; and a four-bit additive filter follows the
       hyperbolic D(code) within ±14 %, not ±7 %.
     - line bench prints S and D(code); rows bandwidth_low and bandwidth_high are open
       (ulutaps:spec:bandwidth_low, ulutaps:spec:bandwidth_high) until the model exists
   * - R2
     - B
     - The divider and the samplers were clocked from the vreg-swing reference, which TSPC stages
       and sense amplifiers on vdd do not see, so lclk never ran.
     - The reference buffer gives a vdd-level ref_vdd for the divider and the reference detector;
       the late and guard samplers are clocked from tap 0's shifted and buffered edge (clock_ls).
     - divider and reference_buffer benches at three corners; loop bench
   * - R3
     - B
     - Tap 8 drove no stage and the end shifters saw other loads, so the last spacing was 8 to
       14 ps short at 4 GHz.
     - Stage 0 drives the line and gives tap 0; dummy stage 9 loads tap 8; every tap drives one
       stage, one shifter and one multiplexer input (dummies for tap 0 and every tap_n); every
       shifter output drives one INVx3 and every INVx3 an INVx3 and an INVx4; every phase carries
       three sampler inputs, with gate-load dummies where fewer are used.
     - loop bench prints the spacing with no mismatch; rows spacing_4g and spacing_2g5 are open
       (ulutaps:spec:spacing_4g, ulutaps:spec:spacing_2g5)
   * - R4
     - R
     - At the preset the codes did not reach the period: code 15 gave 160 to 410 ps at 2.5 GHz.
     - Taken further than the plan: on ASAP7 the slow corner (hot, low supply, capacitors +20 %)
       runs a fixed stage 2.4 times slower than the fast one, so D(15)/D(0) = 3 cannot put code 0
       under 227 ps at ss and code 15 over 440 ps at ff. The banks are 2, 3, 6 and 12 fins on a
       2-fin main inverter, D(15)/D(0) about 6.5.
     - line bench figures preset_code0_ps and preset_code15_ps, held at every corner by the
       project's rows search_low (at most 238 ps) and search_high (at least 420 ps). The large
       ratio makes the top code steps larger than the analog tuning (R14), which is open
   * - R5
     - B
     - A single late bit aliases: a 0.41T line reads like a 1.1T one, so the search stopped on
       code 0 and restarted for ever without cal_fail.
     - Stop only on an early reading followed by a late one with the guard passing; codes run out,
       a guard failure or a rail flag restart from code 0; a second failure sets cal_fail.
     - logic bench cases b, c, c2, e, f; row one_period is open (ulutaps:spec:one_period)
   * - R6
     - B
     - The guard sampled the middle tap, whose own edge falls on the reference edge at lock.
     - The guard samples phases 2, 3, 5 and 6 and needs 0, 0, 1, 1, which holds only for a line
       of 0.8T to 1.33T.
     - logic bench cases mdl (checked to 6T), d and d3 (stops at 2T and 3T)
   * - R7
     - B
     - The monitor's replica had no code, so its window scaled with the held code, and single
       devices gave an onset sigma near 3.7 ps.
     - monitor_stage holds two replicas of a line stage with the held code; their loads (1.8 and
       12.5 fF) put the clocks 0.32 of a stage delay before and after tap 0, ±10 ps at 4 GHz; the
       shifter and sampler input pairs are arrays of 16 units.
     - rows monitor_clear and monitor_flag are open (ulutaps:spec:monitor_clear,
       ulutaps:spec:monitor_flag) until the monitor bench exists
   * - R8
     - B
     - Single-device shifters switching on slow vreg edges gave a spacing sigma of 3.3 ps at 4 GHz.
     - Shifter input pairs and cross-coupled loads of 16 unit instances; lock near vreg 0.55 V.
     - rows spacing_4g and spacing_2g5 (open)
   * - R9
     - R
     - A mixing node sized for 4 GHz makes the steps at 2.5 GHz uneven (up to 3 LSB).
     - Multiplexers and mixing stage on vreg, so the mixing edge follows the stage delay.
     - interpolator block bench; rows interp_step and interp_forward are open
       (ulutaps:spec:interp_step, ulutaps:spec:interp_forward)
   * - R10
     - R
     - A loop from code 0 with a 64-cycle lock count is about 340 ns at 2.5 GHz, 82 minutes a
       corner.
     - Transistor loops start one code below lock at the preset with lock_cycles = 8; the search
       from code 0 runs in the logic bench. The measured cost is in the README.
     - loop bench prints its CPU seconds and devices
   * - R11
     - M
     - Losing the reference stopped lclk, froze lock high and hung the registers.
     - reference_detector trips after about 5 ns without edges and resets the lclk domain.
     - reference_detector bench; logic bench case g; the pclk registers are open (registers)
   * - R12
     - M
     - The static error allocations summed to exactly 4.0 ps.
     - Allocation 3.0 ps, with tap 0 and tap 8 reaching the detector through equal paths.
     - row static_error (loop bench)

A second reading of the plan found the cases below, again by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 4 34 34 23

   * - Id
     - Sev
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - S1
     - R
     - The interpolator code crosses into lclk bit by bit, so a one-code change (31 to 32) can
       show code 0 or 63 for a cycle, 121 ps away at 4 GHz.
     - icode, start_code and lock_cycles stay in a pclk register and cross into lclk as one
       18-bit word behind a toggle handshake, so lclk never loads a mix of old and new bits.
     - register testbench with the synchroniser's metastability model (icode written 31 to 32
       and back, pclk slower and faster than lclk); logic bench case icode_steps_4g; the
       planted patch that passes icode bit by bit fails the register testbench
   * - S2
     - R
     - A cold start that ends in cal_fail counts as no wrong lock, so one_period reads 0 although
       the part never locks (ss, 4 GHz, code 0 at 255 ps).
     - one_period must count every start that does not end locked at one period, cal_fail
       included, at every corner, rate end and temperature end. The search coverage is held by
       the rows search_low and search_high on the line bench.
     - model bench row one_period: every start that does not end locked at one period counts,
       cal_fail included, at the corner's temperature and at both temperature ends
   * - S3
     - R
     - A monitor onset of 6 ps and a drift error of 7 ps both pass their rows, yet 16 flags in a
       row would drop lock during the temperature ramp.
     - The drift rows must run with the monitor window at the lowest onset found over mismatch at
       that corner.
     - model bench rows drift_error and drift_lock, with a 5 ps window until the monitor bench
       gives the lowest onset over mismatch (bench-monitor, open)
   * - S4
     - R
     - A model regulator without dropout keeps raising vreg, so drift rows pass where the line has
       run out of supply.
     - The line bench drives the line through the regulator cell, so its range rows include the
       dropout and the regulator's floor; the model must use the fitted vreg(vctrl) curve.
     - line bench; the model's regulator is the measured vreg(vctrl) table, dropout and floor
       included, at each temperature end
   * - S5
     - B
     - An NMOS-input sampler cannot resolve with both inputs near 0.07 V, so rail_low never rises.
     - rail_low uses sampler_pmos, a PMOS-input sense amplifier; rail_high uses the NMOS sampler.
       The rail_flags bench then showed both thresholds 0.04 vdd or more inside their targets,
       because comparator kickback moved the ladder taps; each tap now carries 100 fF.
     - project row rail_flags at three corners (rail_flags bench)

Reading the first cells against the plan found the faults below. The plan carries their fixes, and
so do the cells now, each shown by the run in the last column (schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 4 34 34 23

   * - Id
     - Sev
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R13
     - B
     - The review's estimate put the loop gain per cycle near 0.07 at tt and 4 GHz. Measured on the
       whole transistor loop the gain was 0.43 (BW/Fref 0.069) at 4 GHz and 0.23 at 2.5 GHz, so
       the pump was too strong, not too weak: the estimate left out the regulator's gain of 1.7.
     - Pump current set from the measured loop to 20.2 uA at tt, its core scaled at equal current
       density so its match is kept. The held loop at tt and 4 GHz now gives g = 0.23 (BW/Fref
       0.037). The regulator's bandwidth is nine times the loop's at tt and five times at ss.
     - held transistor loop (in_lock) at tt, 4 and 2.5 GHz; the loop bench prints its pull-in gain;
       model rows bandwidth_low and bandwidth_high
   * - R14
     - B
     - Top code steps exceed what vreg can tune from the preset (D(15)/D(14) is 1.64 at tt in the
       line bench). The review's tables put references from 2.53 to 3.07 GHz into cal_fail at ff.
     - Binary banks of 1, 2, 4 and 8 fins (enables 2, 4, 8 and 16) on a 2-fin main inverter with an
       always-on 1-fin stacked pair. D(15)/D(0) is 3.74 to 4.00, the worst step into a held code is
       0.94 of that code's tuning (code 15 at ff), and the held code reaches every period in band
       with vreg at most 0.576 V.
     - project rows code_steps (at most 0.95) and lock_supply (at most 0.60 V) on the line bench at
       three corners; model row one_period, which also starts just above each code boundary
   * - R15
     - R
     - Linear filter steps against a hyperbolic D(code) spread D/CL by 1.49 over the codes used.
     - Weights fitted to the line's delay at the preset over the codes that lock in band at tt, ss
       and ff, by a generator (ulutaps/filter_fit.py). The worst D/CL spread within a corner is
       1.04, and 1.15 to 1.31 across corners.
     - loop_filter bench; the generator's test; model rows bandwidth_low and bandwidth_high
   * - R16
     - R
     - Monitor replicas loaded by scaled capacitors alone, so the window runs 6.2 to 14.9 ps.
     - The replicas are delay_stage instances. The late replica carries tap 0's loads plus one more
       stage input and 2 fF scaled; the early clock is three stages in parallel with a lighter
       clock load. Locked at 4 GHz the offsets are 9.1 to 10.7 ps on both edges at tt, ss and ff.
       At the crossings the old cell missed (late lag 6.7 to 25 ps); the new cell has not been run
       there.
     - monitor_stage bench at three corners; rows monitor_clear and monitor_flag wait for the
       20-seed monitor bench (bench-monitor)
   * - R17
     - B
     - A preset that follows vdd needs D(15)/D(0) of at least 4.3 for coverage, whose top step
       breaks the step rule.
     - The preset comes from preset_reference, 13 kohm into an 8-fin slvt diode, which moves 0.13
       of a change of vdd (the ladder's tap moved 0.44) and gives vreg 0.490, 0.502 and 0.499 V at
       the preset at tt, ss and ff. Its output resistance is 1.2 to 2.4 kohm, against 8.6 kohm
       for the ladder's tap.
     - preset_reference bench at three corners; project rows search_low, search_high,
       code_steps and lock_supply on the line bench

Reading the first whole loop (schematic, every corner) found the faults below. The plan carries
their fixes. R24 to R26 concern the model and the loop gain, which later work mends; their keys in
signoff/pending hold them open until then.

.. list-table::
   :header-rows: 1
   :widths: 5 4 34 34 23

   * - Id
     - Sev
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R18
     - B
     - spacing_4g at tt and 4 GHz with no mismatch: the tap_p rising spacings run −6.55, +6.25,
       −4.75, +4.71, −3.42, +3.56, −2.44 and +2.64 ps, while the tap_p/tap_n crossings of the same
       run lie within 0.22 ps of T/8. A rising edge of tap_p(k) passes through alternate sides of
       alternate stages, so adjacent phases share no device, and the 1-fin cross-coupled pair
       removes only 15 % of a skew a stage.
     - Each phase is taken at the tap_p/tap_n crossing, and the cross-coupled pair is made strong
       enough to pull the two halves together within two stages (6 fins against the 2-fin main
       inverter). The line rows are run again on the new stage.
     - Each tap's shifter is a vdd inverter on each tap with a latch between the sides, so every
       output edge follows both taps; the pair is 6 units of 1 fin. With no mismatch the systematic
       spacing at tt and 4 GHz fell from 5.2 to 1.26 ps (scratch run of the spacing bench's code,
       schematic). Rows spacing_4g and spacing_2g5 on the spacing bench in CI, open
       (ulutaps:spec:spacing_4g, spacing-systematic)
   * - R19
     - B
     - Over eight seeds the worst spacing is 10.6 ps on the tap_p edge (sigma 3.26 ps) and 2.64 ps
       at the crossing (sigma 0.83 ps). The largest sensitivities belong to single instances on
       the measured edges (0.033 to 0.057 ps/mV), and twenty seeds with the 6-fin pair alone give
       about 5.6 ps plus 2 ps systematic.
     - Crossing pick-off, with the main and bank devices drawn as unit arrays, since every instance
       draws its own offset.
     - Main and bank devices are 1-fin unit arrays. Over seeds 1 to 3 at tt the sigma of one
       spacing was 0.99 ps (scratch run). Spacing rows over seeds 1 to 5 in CI, seeds 1 to 20 in
       make sweeps (sweeps-record)
   * - R20
     - R
     - Tap 0 leaves the reference buffer with a 9.3 ps rise/fall skew against 4.2 to 4.6 ps at
       tap 8, which leaves −1.98 ps on spacing 0→1 after R18, because the buffer's last pair gives
       stage 0 slower edges than a stage's own.
     - Stage 0 is driven with a stage's own edge rate.
     - The buffer's last pair is 7:7 units with a 4-unit cross pair, and tap 0's skew fell from
       7.6 to 4.2 ps. reference_buffer bench; spacing 0→1 on the spacing bench
   * - R21
     - B
     - static_error is untrimmed but was judged with no mismatch. The pump's mirrors are single
       instances, so +15 mV moves a current by 6.4 to 6.8 % and the up/down mismatch has a sigma
       near 13 %. Against the detector's reset overlap of 44 ps (tt) and 66 ps (ss) that is a
       static error sigma of about 5.8 and 8.7 ps.
     - Mirrors of 1-fin unit instances (about 2.6 % overall), the detector's own up/down skew
       measured, and static_error judged over the mismatch run: the detector and pump alone over
       the seeds find the seed of largest offset, and the transistor loop runs nominal and at it.
     - Mirrors of 1-fin units (36 and 21 a mirror). The detector's path skew is 0.50, 0.77
       and 0.49 ps at tt, ss and ff (phase_detector bench, loaded by the pump). The detector and pump
       alone give a worst offset of 7.2, 9.2 and 5.1 ps over seeds 1 to 5 (pump offset run). CI now
       runs the loop bench with --mismatch-seeds 5 at 4 GHz, which runs the lock point and the held loop
       at that seed, drawn as the pump offset deck draws it; at tt seed 4's held loop had not settled
       within the window (static-error-mismatch)
   * - R22
     - B
     - monitor_clear and monitor_flag: the samplers decide 9 (ff) to 18 ps (ss) after their
       clock's half-supply crossing, so the window placed at ±10 ps by the clocks' edges sits late
       by that much. The monitor flags at lock at tt and ss and never flags a 20 ps late error.
     - The monitor clocks are placed by the samplers' decision instants, with an advance that
       tracks the decision delay over corners, or the roles swapped so that the delay cancels.
     - Each monitor clock is one vdd gate after its shifter where tap 0 has two, so the advance
       tracks the samplers over corners. Without mismatch the window was centred within 1.5 ps of lock
       at tt, ss and ff on the earlier stage. On the present stage the late shifter's outputs carry
       one INVx2 input each, not two INVx3, so the vdd share of the window no longer puts the late
       onset past 15 ps. Over seeds 1 to 5 (signoff sim) onset_min_ps is 8.10, 6.89 and 5.43 ps
       and onset_max_ps 11.38, 14.27 and 12.14 ps at tt, ss and ff, so both rows are met, with 0.43 ps
       to spare at ff. Twenty seeds at ff give 4.76 ps, and the five-seed sigma is still above the
       plan's 1.2 ps at ss and ff (monitor-sigma)
   * - R23
     - B
     - The sign-off cost about 69,000 CPU-s at three corners (fourteen model fits were 45 % of it),
       and the spacing, monitor and interpolator benches as built would add about 90,000, while CI
       has 120 minutes and must also pass on a machine of 2 cores.
     - Each bench simulates only what its rows need, the mismatch benches run 5 fixed seeds in CI
       and 20 in a recorded make target, parallel single-thread runs inside a bench, and every
       bench prints its CPU seconds.
     - Every bench prints bench_cpu_s. Benches share identical decks through a memo keyed by content,
       so the model's fit runs once a corner and the loop's lock point and held run once a corner and
       rate for the loop, spacing and interp benches; line, fit, lock point and held runs take 4 or
       2 ps steps; the model bench runs cold starts at the corner's own temperature and one ramp a
       drift run; the monitor bench searches each onset within one run and is in CI. The lock point
       takes two levels, the model's lclk is an event-driven ring, and the spacing and monitor seeds
       run on merged units. .ci/run in a fresh clone of fafb007, which also runs static_error over
       the mismatch run at 4 GHz and every ss and 2.5 GHz configuration to its figures, took 2,389 s
       on 8 cores and about 11,780 CPU-s, inside the 12,000. Open: the memo shares runs between
       benches, which the plan's benches do not (bench-sharing)
   * - R24
     - B
     - model_agreement 101 % (2.5 GHz) and 113 % (4 GHz) at tt. The model acts continuously, so it
       has none of the one to two cycles of latency that the detector's once-a-cycle action gives
       after a step, and its one-pole regulator misses the transistors' overshoot.
     - The model's detector acts once a cycle through a gate pulse source at the reference rate,
       and the regulator's step is fitted as a second-order response from its block bench.
     - later work; ulutaps:spec:model_agreement
   * - R25
     - R
     - one_period at ss: a cold start at code 15 with vctrl at the low ladder tap fails its first
       step, and the restart from code 0 reads while the preset is still pulling vctrl up, so the
       search walks the aliases to two periods and ends in cal_fail.
     - The preset's output resistance is measured on its bench and used by the model, and the
       search waits for the preset to settle after a restart as after reset.
     - later work; ulutaps:spec:one_period
   * - R26
     - B
     - bandwidth_high on transistors at tt and 4 GHz: read edge by edge, the held loop overshoots
       by about 10 % and rings with a period of about ten cycles, poles near 0.53 ± 0.38j, a
       bandwidth near 0.1 of the reference. At ss and 4 GHz it overshoots by about 30 %, which
       places the regulator's pole inside the loop.
     - The pump current comes down, about halved, trimmed from the agreeing model, and the
       regulator's pole is kept well outside the loop; the loop bench reports the transistors'
       own bandwidth from the phase step.
     - later work; ulutaps:spec:bandwidth_high, ss-loop-gain
   * - R27
     - B
     - lock at ss and 4 GHz on the whole transistor loop from its preset start: the regulator gives
       the line 26 mV less in the chip than on the line bench at the same vctrl, because the line
       runs at the rate and the other vreg loads also draw, so the start code reads 31 ps late and
       the search steps up through codes 4 to 7, each read late, without enabling the pump.
     - The plan gave the line a supply that the other vreg loads do not pull down. Measured, the
       muxes and the interpolator move vreg by under 1 mV at every corner, and the 26 mV came from
       the line bench's single edges, which left the regulator nearly unloaded (vreg 0.502 V at ss
       against 0.465 V with the line at 4 GHz). So the regulator is unchanged, the line bench and
       the model's fit are to carry the chip's own loads at the rate, and the preset must settle
       before the search's first reading.
     - The line bench runs at the rate on the chip's own vreg loads. The interpolator moves vreg
       by 0.58 mV at ss (supply bench); the monitor stage stays on the line's supply, since it
       replicates stage 0, and the line bench carries it. The preset settles in 3.6 ns at ss (preset
       bench), and its diode of 13 fins in place of 16 gives code 0 at ss 228.8 ps at the preset on
       the chip's loads. The whole loop takes its start code from the line bench's preset sweep and,
       on commit c806a45, locks from its preset start at ss and 4 GHz (loop-whole-ss-start). Open: the
       model's fit on the chip's loads and the whole loop at tt and ff (model-fit-chip-loads,
       sweeps-record)
   * - R28
     - B
     - ff: code 15, held from -40 °C, stays 13.5 ps long at 125 °C with vctrl at the high rail flag.
     - The preset cell leans with temperature, about 25 mV of vreg lower at -40 °C.
     - make drift, row drift_codes
   * - R29
     - R
     - ff: the search now holds code 11, where seed 8 of twenty flags a held 4.92 ps error.
     - The late window comes from the replica's stage inputs, not vdd loads.
     - make monitor
