# ulutaps

ulutaps is an eight-phase delay-locked loop for the receivers of a four-lane forwarded-clock die-to-die link. It takes the forwarded 2.5 to 4.0 GHz clock and gives eight phases at 45°, each driving a sampler, plus one interpolated clock with 64 codes a cycle. It runs from 0.7 V on the ASAP7 predictive FinFET models and is a pre-layout design simulated in ngspice.

The loop is an analog-digital dual-loop adaptive-bandwidth DLL. A digital search samples the last tap at each reference edge and walks a 4-bit code that switches off binary-weighted banks in every line stage, then holds it. An analog loop then trims the line's regulated supply. The pump current is biased from the regulated supply, and the loop filter's capacitance is switched by the same code as the line, so the bandwidth follows the reference.

## Block diagram

```
 ref ─> reference_buffer ─┬─> stage 0 ─> stage 1 ... stage 8 ─> stage 9 (dummy)       all on vreg, same code
          │ ref_vdd        │    tap 0       taps 1..7    tap 8
          v                │      │            │           │
       divider ─> lclk     │    level_shifter x9 at the tap_p/tap_n crossing, equal loads
                           │      │            │           │
                           │   clock_ls     phase[1:7]   phase[0] ─> sampler loads
                           │      │                        │
                           │   phase_detector <────────────┘        regulator: vreg = 1.8 vctrl
                           │      │ up/dn                                 ^
                           │   charge_pump (bias from vreg) ─> loop_filter (C follows D(code)) = vctrl
                           │
   samplers on clock_ls: late (phase[0]), guard (phase[2], [3], [5], [6]); monitor: two samplers on phase[0]
     clocked by monitor_stage, a replica stage carrying the code, one gate ahead of tap 0's clock path
   samplers on lclk: rail_low (sampler_pmos), rail_high (sampler), vctrl against rail_ladder
   phase_mux x2 on vreg taps ─> interpolator on vreg ─> level_shifter ─> iclk
   reference_detector: reference edges recharge an RC; ref_lost after about 5 ns without edges
   preset_reference: an slvt diode of 13 fins from 6.5 kohm, the preset level for the filter (vreg about 0.49 to 0.52 V)
   ulutaps_logic (SystemVerilog): ulutaps_registers (pclk, APB) and ulutaps_control (lclk)
     ─> code, preset, pump_on, selects, weights; status, code and monitor_count back to pclk
```

Leaf cells are xschem schematics in xschem/, with the reason for each size beside the device. The levels above them (delay_line, phase_generator, ulutaps) are hand-written SPICE in spice/. The logic is in rtl/, one module a file, described with its register map in doc/logic.md. The behavioural model (Verilog-A in va/, fitted by ulutaps/model.py) is described in doc/model.md.

## Results

Corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20 %) and ff (0.735 V, −40 °C, passives −20 %). Every figure below comes from one run of .ci/run in a fresh clone of commit 28e2f1c with an empty HOME and an empty memo, started at 23:12 on 2026-12-21 on this machine's 8 cores, with one other ngspice run (the whole loop at ss) sharing the machine for its first 25 minutes (the CI run). Every figure is from the schematic (transistor netlists with estimated wire loads) unless it says model. No figure comes from an extracted layout. "No figure" means the bench stopped at that corner, with the cause in signoff/pending.

The CI run ended SIGNOFF FAIL: the spec check passed 10 of its 31 items, and besides the rows listed in signoff/pending the logic bench had one unlisted failure (ref_lost_2.5g_to_4g, a known fault of the model after a rate change, now listed as a miss), which also left the planted search bug nothing to catch. Commit 1494c71 differs from 28e2f1c in signoff/pending, in a retry for a high-rail code that misses its window in the line bench (the cause of every line row's missing figure at ss), and in the interp bench's lock point step at ff. It was run through .ci/run once more in a fresh clone, with the first run's memo copied in so that unchanged decks were not simulated again (the check run); its verdict is given below the table.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| range_low | ≤ 2.5 GHz | 1.08 GHz | 1.13 GHz (check run) | 0.48 GHz | met |
| range_high | ≥ 4.0 GHz | 9.64 GHz | 6.56 GHz (check run) | 13.54 GHz | met |
| range_coverage | 100 % | 100 % | 100 % (check run) | 100 % | met |
| code_overlap | ≥ 20 % | 83.1 % | 26.2 % (check run) | 96.2 % | met |
| spacing_4g (5 seeds) | ≤ 4 ps | 2.90 ps | 3.57 ps | 2.31 ps | met |
| spacing_2g5 (5 seeds) | ≤ 6 ps | 4.11 ps | no figure | 5.62 ps | open at ss |
| lock_tt | locked | 1 (4 GHz) | | | met |
| lock | locked | 1 at 4 and 2.5 GHz | 1 at 4 GHz; 2.5 GHz no figure | 1 at 4 and 2.5 GHz | open at ss and 2.5 GHz |
| static_error | ≤ 4 ps | no figure (−0.40 ps, spread 0.50 ps) | no figure (+2.89 ps, spread 0.93 ps) | 1.62 ps | open |
| power | ≤ 3 mW | 1.50 mW (4 GHz) | | | met |
| drift_error (model) | ≤ 8 ps | 1.39 ps | 1.98 ps | 0.91 ps | met |
| drift_lock (model) | 0 drops | 0 | 0 | 0 | met |
| bandwidth_low (model) | ≥ 0.02 | 0.043 | 0.037 | 0.047 | met |
| bandwidth_high (model) | ≤ 0.05 | 0.068 | 0.061 | 0.074 | open |
| one_period (model) | 0 | 0 of 132 | 0 of 192 | 0 of 96 | met |
| model_agreement | ≤ 20 % | | | | open: the agree bench runs in make agree, not run |
| random_jitter | ≤ 2 ps rms | | | | open: bench not built |
| monitor_clear | ≥ 5 ps | 8.06 ps | 7.00 ps | 9.29 ps | met |
| monitor_flag | ≤ 15 ps | 20.13 ps | 26.13 ps | 15.86 ps | open |
| interp_step | ≤ 2 LSB | 1.08 / 1.24 LSB | 1.27 LSB / no figure | 1.19 / 1.58 LSB (check run) | open at ss and 2.5 GHz |
| interp_forward | ≥ 0 LSB | 0.86 / 0.69 LSB | 0.82 LSB / no figure | 0.75 / 0.51 LSB (check run) | open, as interp_step |
| interp_inl (stretch) | ≤ 1 LSB | 0.27 / 0.54 LSB | 0.64 LSB / no figure | 0.49 / 0.89 LSB (check run) | printed |
| supply_ripple (stretch) | ≤ 5 ps | | | | printed unmeasured |
| logic_bench | 0 | 1 unlisted failure (11 of 14 cases pass); 0 in the check run, where ref_lost_2.5g_to_4g is a listed miss | | | met with three listed misses |
| logic_reset | 0 | 0 unknown outputs | | | met |
| logic_route, logic_slack_slow, logic_slack_fast | 0, ≥ 0 ns | | | | open: flow not built |
| rail_flags (project) | 1 | 1 | 1 | 1 | met |
| search_low (project) | ≤ 238 ps | 169.5 ps | 226.5 ps (check run) | 122.9 ps | met |
| search_high (project) | ≥ 420 ps | 630.1 ps | 887.6 ps (check run) | 431.3 ps | met |
| code_steps (project) | ≤ 0.95 | 0.883 | 0.827 (check run) | 1.015 | open at ff |
| lock_supply (project) | ≤ 0.60 V | 0.552 V | 0.522 V (check run) | 0.606 V | open at ff |

The interp figures are at 4 / 2.5 GHz. The check run (.ci/run in a fresh clone of 1494c71, empty HOME, with build/memo copied in from the CI run, started at 00:15 on 2026-12-22) took 717 s of wall time and about 3,390 CPU-s. It simulated again only the line bench's new high-rail retry at ss and the interp bench's replays at ff, besides what the memo does not keep (decks that fail, as the fit's 4 ps attempts at ff do before their 2 ps retries, and signoff's own rail_flags decks). Every figure that both runs printed is the same, except logic_bench, whose failing case is now listed. It ended SIGNOFF OPEN: the spec check passed 17 of its 31 items, every item that failed is in signoff/pending, and the fault check passed (the planted search bug gave 8 unlisted failures of the logic bench). Figures marked check run come from it. The commits after 1494c71 change only signoff/pending (the rows that the check run met at every corner are removed), the README, the design review and the notes. The same check on commit 38715e9 (fresh clone, empty HOME, the check run's memo copied in, started at 00:28) ended SIGNOFF OPEN with the same 17 of 31 spec items, the fault check passed, and it took 790 s and about 3,300 CPU-s. Commit 728e25c then changed the code once more without changing a figure: the memo no longer counts a file that the run itself writes, the interp bench calls the loop bench's lock point and held run instead of a copy of them, and the model takes one regulator curve function. The same check on it (started at 00:43, with the previous check's memo) ended SIGNOFF OPEN with every figure equal to the previous check's, the fault check passed, and it took 1,596 s and about 5,060 CPU-s, since five of the fit's decks at ff ran again under their new keys. Later commits change only the notes and this README.

The delay stage's cross-coupled pair now has lvt units on its pmos half, so the line switches down to vreg 0.25 V at ff and the line bench gives every figure there (doc/notes/delay_stage-low-supply-stall.md). The preset cell's diode went from 16 fins to 13, which gives code 0 at ss its margin to search_low on the chip's loads at the rate (228.8 ps on a two-segment run), but raises vreg at the preset at ff, where code_steps and lock_supply now miss by 7 % and 6 mV (doc/notes/preset-level.md). With that preset and a start code taken from the line bench's own preset sweep, the whole transistor loop from its preset start locks at ss and 4 GHz (doc/notes/loop-whole-ss-start.md), which the design review's R27 found it did not.

The held transistor loop starts at the transistors' own lock point. Its response to a tenth-of-a-period step gives BW/Fref of 0.039 and 0.151 at tt (2.5 and 4 GHz) and 0.050 and 0.091 at ff, where the response's shape fits the assumed correction (a correction reaching the line over three cycles, with an optional slow return, checked against the waveform's overshoot), against the model's 0.061 to 0.074 and the row's 0.05 (design review, R26).

![Lock transient at tt and 4 GHz](doc/lock_transient.png)

The plot is the whole transistor loop at tt and 4 GHz (schematic) from an earlier CI run, on the cells before the Revision 2 repairs, drawn by `python3 -m ulutaps.plots lock` as `make lock` does. It has not been redrawn on the present cells. The search starts at code 10, reads early, steps to code 11, reads late with the guard passing and holds code 11. The pump is enabled at 39.6 ns and pulls tap 8 onto tap 0 within about six reference cycles.

| CI run | Figure |
|---|---|
| wall time of .ci/run, 8 cores, fresh clone of 28e2f1c, empty memo | 3,549 s (build and pytest about 1 minute, spec check 3,468 s, fault check 34 s) |
| CPU of every process it waited for, simulators included (bash times) | 24,180 s user and 504 s system, about 24,700 CPU-s |
| the same with a machine of 2 cores (estimate from the CPU) | about 12,400 s, past CI's 7,200 s |

## Running it

The project needs ngspice 45 with OSDI and d_cosim, xschem, Icarus Verilog, Verilator, OpenVAF, GNU make, Python 3.11 with NumPy, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. Only a run whose last line is SIGNOFF PASS is signed off. This project's run ends SIGNOFF OPEN, because the rows and parts in signoff/pending are not met or not built yet.

The tests, which are also what CI runs (.ci/run): netlists, the Verilated logic, the Verilog-A model, pytest, then `signoff run` on every configuration in signoff/:

```
python3 -m pip install pytest matplotlib && make test
```

Longer runs are make targets outside CI:
- `make sweeps` runs sweeps/ulutaps_sweeps.toml: the spacing, monitor and static-error runs over seeds 1 to 20 at three corners and both rate ends where the row has them, and the whole transistor loop from its preset start at every corner at 4 GHz. It writes doc/sweeps.md (generated by sweeps/report.py), failures included.
- `make agree` runs sweeps/ulutaps_agree.toml: the model against the transistor loop on a reference phase step, at three corners and both rate ends (row model_agreement).
- `make lock` runs the whole transistor loop at tt and 4 GHz from the preset start (bench loop_whole) and draws the lock transient plot.
- `make crossings` runs every block bench at the crossings of the ranges (crossings/ulutaps_crossings.toml) and writes doc/crossings.md.

Block benches run one at a time while designing, for example `signoff sim signoff/ulutaps.toml divider --corner tt`. signoff runs only the benches that a row uses, so the block benches are not part of CI. The command benches keep a pool of single-thread ngspice runs beside the core that signoff counts for them: ULUTAPS_RUNS (line, model, loop, logic), SPACING_WORKERS, ULUTAPS_INTERP_RUNS, MONITOR_POOL and ULUTAPS_PUMP_RUNS, each 2 unless set. SPACING_SEEDS and MONITOR_SEEDS set the mismatch seeds (5 unless set, seeds 1 to N).

## Simulation cost

A whole transistor loop from the preset start to lock takes 38 to 47 s of CPU a simulated ns on a free core (one ngspice thread, trap, 2 ps maximum step, about 1830 devices evaluated after merging parallel unit devices), so 50 to 90 minutes a corner. That is past the 30 minutes a corner after which the specification lets two runs stand in, so the rows lock, lock_tt, static_error and power use the two-run form (ulutaps/two_run.py):
- the settling run is the model fitted to the blocks at the corner, from the preset start one code below the code that the fitted line reads late at the preset, to lock with lock_cycles 8;
- the transistor run first finds the transistors' own lock point for the settled code: the line on its regulator with the chip's vreg loads holds vctrl at the model's lock vctrl and 16 mV under it in one transient, with waits that follow the corner's regulator, and the lock vctrl is solved from their delays (ulutaps/lock_point.py, doc/notes/loop-lock-point-levels.md);
- the whole deck then holds that code with vctrl started and held at the lock point until 20 ps before the pump starts at 3 ns, runs about 2 ns in lock, and then delays every later reference edge by a tenth of a period for eight cycles (ulutaps/in_lock.py, KLU, 2 ps steps, 1.25 ps at ff, where 2 ps stops inside the kit buffer). It must show the line one period long on every cycle and a correction of the right sign after the step. The static error is the mean of the last three cycles before the step, given only when they lie within 0.5 ps, and power is taken over the same cycles. The step's response gives the transistors' own bandwidth, quoted only where the assumed response (a correction reaching the line over three cycles, with an optional slow return) fits the waveform's shape (doc/notes/loop-bandwidth.md);
- at 4 GHz, where static_error is judged, the detector and pump run alone at seeds 1 to 5 (ulutaps/pump_offset.py), and the lock point and the held loop run again at the seed whose offset is largest, every unit with its own threshold draw. That held run stops where the step would start. static_error is the larger of the two runs' errors, and it is given only when both have settled (doc/notes/loop-held-run-cost.md).

Benches share their transistor runs through a memo (ulutaps/memo.py): a deck whose text and every file it reads are the same in content as a deck already run in this build folder is not run again, and its outputs are copied back. The model's fit at a corner is thus run once for the model, loop, spacing, interp and logic benches, and the loop bench's lock point and held run once for the loop, spacing and interp benches. The memo lives in build/memo (ULUTAPS_MEMO names another folder, and ULUTAPS_MEMO=off runs every deck), so a fresh clone starts with an empty memo. Every bench prints its CPU seconds, its simulations included, as bench_cpu_s, and a deck taken from the memo counts 0 s there. The CI run's figures follow. A bench's figure includes the shared runs it happened to reach first (the fit at a corner, the lock point and held run at a corner and rate) and counts 0 s for those it took from the memo, so the figures of one corner add up to that corner's cost but a single figure does not stand for its bench alone.

| Bench | bench_cpu_s a run in the CI run |
|---|---|
| line (two transients at the rate on the chip's loads, 4 ps steps, 2 ps at ff) | 808 (tt), 1,292 (ff); ss stopped |
| model (the fit's remaining temperature-end runs, cold starts at the corner's temperature, six drift ramps, phase steps) | 1,434 (tt), 1,243 (ss), 1,328 (ff) |
| loop, one rate (lock point 4 ps, 2 ps at ff; held run 2 ps, 1.25 ps at ff) | 426 to 1,474 |
| spacing, five seeds, one rate (it reached most corners' fits first) | 780 to 2,797 |
| interp, one rate | 45 to 358 |
| monitor, five seeds, 4 GHz | 518 (tt), 447 (ss), 843 (ff) |
| logic (14 cases around the fit at tt from the memo) | 5 |
| pump offset, five seeds, now run by the loop bench at 4 GHz with 2 ps steps (measured outside CI) | 124 (tt) |

The sign-off costs about twice the 12,000 CPU-s that the plan allows for three corners. It fits CI's 120 minutes on 8 cores with about an hour to spare, but not on a machine of 2 cores (ci-cost in signoff/pending). The largest parts left are the spacing bench's seeds, the model's fit and drift runs and the loop's held runs. The agree bench runs in make agree and not in CI, for its cost.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, ASAP7 device and kit cell symbols, xschemrc |
| spice/ | delay_line, phase_generator and ulutaps levels; spice/behavioural holds the blocks used to close the loop before each was swapped for transistors |
| rtl/ | the logic top, register block, synchronisers, ulutaps_control and the d_cosim wrappers |
| va/ | the model's Verilog-A line, regulator, and pump with filter |
| benches/ | block benches (ngspice decks), the command benches (line, loop, model, agree, logic, spacing, monitor, interp, supply and pump offset), the logic testbenches |
| ulutaps/ | measurement, fitting and model code used by the command benches, the records and the plots |
| signoff/ | ulutaps.toml, the copy of the locked limits, pending |
| sweeps/ | the sweeps configuration and the generator of doc/sweeps.md |
| crossings/ | the crossings configuration and the generator of doc/crossings.md |
| tests/ | pytest tests of the measurements, the model, the logic and the records; tests/cases holds inputs written here, tests/faults the planted-bug patches |
| doc/ | design review, logic and model descriptions, crossings record, design notes (doc/notes), lock transient plot |
