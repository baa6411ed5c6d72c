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

Corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20 %) and ff (0.735 V, −40 °C, passives −20 %). Every figure below comes from one run of .ci/run in a fresh clone of commit e9a1420 with an empty HOME and an empty memo, started at 05:10 on 2026-12-22 on this machine's 8 cores (the CI run). Two single-thread whole-loop runs (loop_whole at ss and ff) shared the machine for its first 40 minutes. Every figure is from the schematic (transistor netlists with estimated wire loads) unless it says model. No figure comes from an extracted layout. "No figure" means the bench gave none at that corner, with the cause in signoff/pending.

The CI run took 5,561 s of wall time and about 23,000 CPU-s. It ended SIGNOFF FAIL only because the pending row of spacing_2g5 had nothing left under it: spacing_2g5 was met at every corner, since the lock point now settles at ss and 2.5 GHz. The spec check passed 22 of its 32 items, every other item that failed is in signoff/pending, and the fault check passed. The next commit, cdbaaf2, removes that row and changes nothing that the benches read. It was run through .ci/run in a fresh clone with an empty HOME and the CI run's memo copied in, so that unchanged decks were not simulated again (the check run, started at 06:49). The check run ended SIGNOFF OPEN: the spec check passed 22 of its 31 items, every item that failed is in signoff/pending, and the fault check passed. Every figure it printed equals the CI run's. It took 590 s of wall time and about 1,680 CPU-s. This checks pass and fail only, and the cost figures are the CI run's. Commits b6de3d7 and f4fb735 then changed code without changing any deck: merge_instances reads a netlist's cells and scopes in one pass, and the held loop takes its ff step from the whole loop's constant. The same check on f4fb735 (started at 07:02, the CI run's memo copied in) ended SIGNOFF OPEN with 22 of 31 spec items, the fault check passed and every figure equal to the CI run's, in 525 s. Later commits change only this README.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| range_low | ≤ 2.5 GHz | 1.08 GHz | 1.13 GHz | 0.48 GHz | met |
| range_high | ≥ 4.0 GHz | 9.64 GHz | 6.56 GHz | 13.54 GHz | met |
| range_coverage | 100 % | 100 % | 100 % | 100 % | met |
| code_overlap | ≥ 20 % | 83.1 % | 26.2 % | 96.2 % | met |
| spacing_4g (5 seeds) | ≤ 4 ps | 2.90 ps | 3.56 ps | 2.29 ps | met |
| spacing_2g5 (5 seeds) | ≤ 6 ps | 4.08 ps | 4.65 ps | 5.57 ps | met |
| lock_tt | locked | 1 (4 GHz) | | | met |
| lock | locked | 1 at 4 and 2.5 GHz | 1 at 4 and 2.5 GHz | 1 at 4 and 2.5 GHz | met |
| static_error (with the worst of 5 detector and pump seeds) | ≤ 4 ps | no figure (nominal −0.41 ps, spread 0.54 ps; seed 4 −4.25 ps, spread 1.04 ps) | no figure (nominal +3.46 ps, spread 0.67 ps) | no figure (nominal −1.65 ps, spread 0.06 ps; seed 4 −4.60 ps, spread 0.51 ps) | open |
| power | ≤ 3 mW | 1.49 mW (4 GHz) | | | met |
| drift_error (model) | ≤ 8 ps | 1.39 ps | 1.98 ps | 0.91 ps | met |
| drift_lock (model) | 0 drops | 0 | 0 | 0 | met |
| bandwidth_low (model) | ≥ 0.02 | 0.042 | 0.037 | 0.047 | met |
| bandwidth_high (model) | ≤ 0.05 | 0.066 | 0.060 | 0.072 | open |
| one_period (model) | 0 | 0 | 0 | 0 | met |
| model_agreement | ≤ 20 % | | | | open: the agree bench runs in make agree, not run |
| random_jitter | ≤ 2 ps rms | | | | open: bench not built |
| monitor_clear (5 seeds) | ≥ 5 ps | 8.10 ps | 6.89 ps | 5.43 ps | met |
| monitor_flag (5 seeds) | ≤ 15 ps | 11.38 ps | 14.27 ps | 12.14 ps | met |
| interp_step | ≤ 2 LSB | 1.08 / 1.24 LSB | 1.27 / 1.14 LSB | 1.19 / 1.58 LSB | met |
| interp_forward | ≥ 0 LSB | 0.86 / 0.69 LSB | 0.81 / 0.80 LSB | 0.75 / 0.51 LSB | met |
| interp_inl (stretch) | ≤ 1 LSB | 0.27 / 0.55 LSB | 0.65 / 0.36 LSB | 0.49 / 0.89 LSB | printed |
| supply_ripple (stretch) | ≤ 5 ps | | | | printed unmeasured |
| logic_bench | 0 | 0 unlisted failures (11 of 14 cases pass, 3 listed misses) | | | met |
| logic_reset | 0 | 0 unknown outputs | | | met |
| logic_route, logic_slack_slow, logic_slack_fast | 0, ≥ 0 ns | | | | open: flow not built |
| rail_flags (project) | 1 | 1 | 1 | 1 | met |
| search_low (project) | ≤ 238 ps | 169.5 ps | 226.5 ps | 122.9 ps | met |
| search_high (project) | ≥ 420 ps | 630.1 ps | 887.6 ps | 431.3 ps | met |
| code_steps (project) | ≤ 0.95 | 0.883 | 0.827 | 1.015 | open at ff |
| lock_supply (project) | ≤ 0.60 V | 0.552 V | 0.522 V | 0.606 V | open at ff |

The interp figures are at 4 / 2.5 GHz. monitor_flag is met after the monitor stage's late shifter outputs lost their extra load (doc/notes/monitor-late-onset.md), though twenty seeds at ff put one late onset at 4.76 ps, under monitor_clear (monitor-sigma in signoff/pending). At ss and 2.5 GHz the lock point now settles (doc/notes/loop-lock-point-levels.md), so lock, spacing_2g5 and the interp rows have their figures there. static_error at 4 GHz is the larger of the nominal loop's and that of the worst of five detector and pump seeds. At tt and ss it has no figure, because the last three errors before the step spread more than 0.5 ps after vctrl is released (doc/notes/loop-static-error-spread.md, loop-held-run-cost.md).

The preset cell's diode of 13 fins gives code 0 at ss its margin to search_low on the chip's loads, but raises vreg at the preset at ff, where code_steps and lock_supply miss by 7 % and 6 mV (doc/notes/preset-level.md). The whole transistor loop from its preset start locks at every corner at 4 GHz (doc/notes/loop-whole-corners.md).

The held transistor loop starts at the transistors' own lock point. Its response to a tenth-of-a-period step gives BW/Fref of 0.158 and 0.044 at tt (4 and 2.5 GHz) and 0.097 and 0.051 (4 and 2.5 GHz) at ff in the CI run. These are quoted where the response's shape fits the assumed correction (a correction reaching the line over three cycles, with an optional slow return, checked against the waveform's overshoot), against the model's 0.060 to 0.072 and the row's 0.05 (design review, R26).

![Lock transient at tt and 4 GHz](doc/lock_transient.png)

The plot is the whole transistor loop at tt and 4 GHz from its preset start (schematic, bench loop_whole on commit af9710c, before the monitor stage's late load changed), drawn by `python3 -m ulutaps.plots lock` as `make lock` does. The search starts at code 8, whose reading is early, steps to code 9 at 25.6 ns, reads 19 ps late with the guard passing and holds code 9. The pump is enabled at 39.6 ns and pulls tap 8 to 1.8 ps ahead of a period within about two nanoseconds, and lock rises at 55.6 ns. The same run locked at ss (code 4) and ff (code 13), with static errors of −1.03 and −1.30 ps (doc/notes/loop-whole-corners.md).

| CI run | Figure |
|---|---|
| wall time of .ci/run, 8 cores, fresh clone of e9a1420, empty memo | 5,561 s (spec check 5,468 s, fault check 41 s); for its first hour the machine also carried two or three other single-thread ngspice runs |
| CPU of every process it waited for, simulators included (bash times) | 22,834 s user and 188 s system, about 23,000 CPU-s |
| the same with a machine of 2 cores (estimate from the CPU) | about 11,500 s, past CI's 7,200 s |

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

Benches share their transistor runs through a memo (ulutaps/memo.py): a deck whose text and every file it reads are the same in content as a deck already run in this build folder is not run again, and its outputs are copied back. The model's fit at a corner is thus run once for the model, loop, spacing, interp and logic benches, and the loop bench's lock point and held run once for the loop, spacing and interp benches. The memo lives in build/memo (ULUTAPS_MEMO names another folder, and ULUTAPS_MEMO=off runs every deck), so a fresh clone starts with an empty memo. Every bench prints its CPU seconds, its simulations included, as bench_cpu_s, and a deck taken from the memo counts 0 s there. The CI run's figures follow. A bench's figure includes the shared runs it happened to reach first (the fit at a corner, the lock point and held run at a corner and rate) and counts 0 s for those it took from the memo, so the figures of one corner add up to that corner's cost but a single figure does not stand for its bench alone. The plan has each bench measure what it needs at its own corner, sharing no results with other benches, so the memo stands as an open item (bench-sharing in signoff/pending) until each bench has lean runs of its own.

| Bench | bench_cpu_s a run in the CI run |
|---|---|
| line (two transients at the rate on the chip's loads, 4 ps steps, 2 ps at ff) | 680 (tt), 804 (ss), 1,270 (ff) |
| model (the fit's remaining temperature-end runs, cold starts, drift ramps and phase steps, lclk as an event-driven ring) | 797 (tt), 516 (ss), 488 (ff) |
| loop at 2.5 GHz (lock point, held run) | 560 (tt), 519 (ss), 1,137 (ff) |
| loop at 4 GHz (lock point, held run, pump offsets over five seeds, lock point and held run at the worst seed) | 1,675 (tt), 1,730 (ss), 2,567 (ff) |
| spacing, five seeds, one rate (it reached most corners' fits first) | 879 to 2,026 |
| interp, one rate | 67 to 113 |
| monitor, five seeds, 4 GHz | 386 (tt), 364 (ss), 504 (ff) |
| logic (14 cases around the fit at tt from the memo) | 7 |

The sign-off still costs nearly twice the 12,000 CPU-s that the plan allows for three corners (ci-cost in signoff/pending). Every bench is cheaper than in the previous CI run of 28e2f1c (about 24,700 CPU-s), but CI now also runs the ss and 2.5 GHz configurations through to their figures and judges static_error over the mismatch run, whose pump offsets, lock point and held run at the worst seed cost about 1,100 to 1,450 CPU-s at each corner. The largest parts left are the spacing bench's seeds, the model's fit, the held runs and the line bench. The agree bench runs in make agree and not in CI, for its cost.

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
