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
