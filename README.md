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
   preset_reference: an slvt diode of 10 fins from 3.9 kohm beside a triode lvt load, the preset level for the filter
     (vreg about 0.49 V at the corners, about 25 mV lower at -40 C than at 125 C)
   ulutaps_logic (SystemVerilog): ulutaps_registers (pclk, APB) and ulutaps_control (lclk)
     ─> code, preset, pump_on, selects, weights; status, code and monitor_count back to pclk
```

Leaf cells are xschem schematics in xschem/, with the reason for each size beside the device. The levels above them (delay_line, phase_generator, ulutaps) are hand-written SPICE in spice/. The logic is in rtl/, one module a file, described with its register map in doc/logic.md. The behavioural model (Verilog-A in va/, fitted by ulutaps/model.py) is described in doc/model.md.

## Results

Corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20 %) and ff (0.735 V, −40 °C, passives −20 %). Every figure is from the schematic (transistor netlists with estimated wire loads) unless it says model. No figure comes from an extracted layout. "No figure" means the bench gave none at that corner, with the cause in signoff/pending.

The monitor stage changed (its late window now comes from the replica's line side), and it loads vreg, so every bench ran again. The figures below come from `.ci/run` in a fresh clone of fafb007 with an empty HOME and an empty memo, on this machine's 8 cores (the CI run of fafb007):

| Run | Commit | Memo | Wall time | CPU (bash times) | Verdict |
|---|---|---|---|---|---|
| 1 | 7940ca7 | empty | 2,561 s | 10,637 s user, 54 s system | SIGNOFF FAIL: the spacing bench at ss and 2.5 GHz stopped on a seed's regulator sweep (doc/notes/spacing-regulator-sweep-tolerance.md); `make drift` shared the machine for its first 25 minutes |
| 2 | fafb007 | empty | 2,389 s | 11,717 s user, 59 s system | SIGNOFF OPEN: 24 of 31 spec items passed, every item that failed is in signoff/pending, and the fault check passed |

Run 2 is the CI run of fafb007. The commits after it change documents, a test and the Makefile's recipes for the runs outside CI, and no deck: a check of 182da41 from run 2's memo ended SIGNOFF OPEN with the same figures in 550 s.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| range_low | ≤ 2.5 GHz | 1.06 GHz | 1.12 GHz | 0.48 GHz | met |
| range_high | ≥ 4.0 GHz | 9.67 GHz | 6.55 GHz | 13.53 GHz | met |
| range_coverage | 100 % | 100 % | 100 % | 100 % | met |
| code_overlap | ≥ 20 % | 83.5 % | 27.4 % | 96.2 % | met |
| spacing_4g (5 seeds) | ≤ 4 ps | 2.95 ps | 3.22 ps | 3.21 ps | met |
| spacing_2g5 (5 seeds) | ≤ 6 ps | 3.85 ps | 4.56 ps | 5.23 ps | met |
| lock_tt | locked | 1 (4 GHz) | | | met |
| lock | locked | 1 at 4 and 2.5 GHz | 1 at 4 and 2.5 GHz | 1 at 4 and 2.5 GHz | met |
| static_error (with the worst of 5 detector and pump seeds) | ≤ 4 ps | no figure (nominal −0.08 ps, spread 0.73 ps; seed 4 −4.24 ps, spread 1.10 ps) | no figure (nominal +4.57 ps, spread 0.76 ps; seed 4 +2.24 ps, spread 0.52 ps) | −5.35 ps (seed 4, spread 0.30 ps; nominal −1.61 ps, spread 0.11 ps) | open: missed at ff |
| power | ≤ 3 mW | 1.53 mW (4 GHz) | | | met |
| drift_error (model) | ≤ 8 ps | 1.52 ps | 1.88 ps | 0.94 ps | met in the model; on transistors every held code reaches one period at the other temperature end (make drift, below), and the model does not reproduce the earlier cell's miss (model-drift-reach) |
| drift_lock (model) | 0 drops | 0 | 0 | 0 | met in the model, as drift_error |
| bandwidth_low (model) | ≥ 0.02 | 0.052 | 0.038 | 0.044 | met |
| bandwidth_high (model) | ≤ 0.05 | 0.079 | 0.067 | 0.085 | open |
| one_period (model) | 0 | 0 | 0 | 0 | met |
| model_agreement | ≤ 20 % | | | | open: the agree bench runs in make agree, not run |
| random_jitter | ≤ 2 ps rms | | | | open: bench not built |
| monitor_clear (5 seeds) | ≥ 5 ps | 8.04 ps | 6.42 ps | 6.94 ps | met; over 20 seeds (make monitor) 6.98, 5.43 and 6.10 ps |
| monitor_flag (5 seeds) | ≤ 15 ps | 11.67 ps | 13.38 ps | 11.59 ps | met; over 20 seeds (make monitor) 11.67, 13.61 and 11.59 ps |
| interp_step | ≤ 2 LSB | 1.08 / 1.25 LSB | 1.42 / 1.13 LSB | 1.16 / 1.60 LSB | met |
| interp_forward | ≥ 0 LSB | 0.87 / 0.69 LSB | 0.72 / 0.80 LSB | 0.79 / 0.51 LSB | met |
| interp_inl (stretch) | ≤ 1 LSB | 0.27 / 0.53 LSB | 0.82 / 0.38 LSB | 0.41 / 0.85 LSB | printed |
| supply_ripple (stretch) | ≤ 5 ps | | | | printed unmeasured |
| logic_bench | 0 | 0 unlisted failures (11 of 14 cases pass, 3 listed misses) | | | met |
| logic_reset | 0 | 0 unknown outputs | | | met |
| logic_route, logic_slack_slow, logic_slack_fast | 0, ≥ 0 ns | | | | open: flow not built |
| drift_codes (make drift) | ≥ 0 ps | 0.84 ps | 0.09 ps | 7.18 ps | met (doc/drift.md, commit c69668f); the tt and ss figures are the 125 °C preset readings of a code held from −40 °C, which already reach its longest held period, so they bound the slow side from below |
| rail_flags (project) | 1 | 1 | 1 | 1 | met |
| search_low (project) | ≤ 238 ps | 182.2 ps | 228.1 ps | 137.1 ps | met |
| search_high (project) | ≥ 420 ps | 670.2 ps | 892.5 ps | 472.4 ps | met |
| code_steps (project) | ≤ 0.95 | 0.827 | 0.822 | 0.922 | met |
| lock_supply (project) | ≤ 0.60 V | 0.528 V | 0.516 V | 0.564 V | met |

The interp figures are at 4 / 2.5 GHz. The monitor's late window comes from its replica's line side: the late replica carries two dummy stage inputs and 2 fF more than tap 0, and its shifter no load beyond the early side's (doc/notes/monitor-late-window-corners.md). Over seeds 1 to 20 at the code the search holds at the preset (`make monitor` on 8677186, doc/monitor.md) the smallest onset is 6.98, 5.43 and 6.10 ps and the largest 11.67, 13.61 and 11.59 ps at tt, ss and ff, so monitor_clear and monitor_flag are met at every corner, though the onset sigma at ss is over the plan's 1.2 ps (monitor-sigma in signoff/pending). At ss and 2.5 GHz the lock point now settles (doc/notes/loop-lock-point-levels.md), so lock, spacing_2g5 and the interp rows have their figures there. static_error at 4 GHz is the larger of the nominal loop's and that of the worst of five detector and pump seeds. At ff the worst seed (4) settles at −5.35 ps, past the limit. At tt and ss it has no figure, because the last three errors before the step spread 0.5 ps or more after vctrl is released (doc/notes/loop-static-error-spread.md, loop-held-run-cost.md).

The preset cell leans with temperature: a triode load beside its diode puts vreg at the preset about 25 mV lower at −40 °C than the previous cell and within 2 mV of it at 125 °C (doc/notes/preset-temperature-lean.md). A code held at −40 °C is then held at a lower vreg and keeps the headroom for the line's slowdown to 125 °C. On the previous cell, code 15 held from −40 °C at ff stayed 13.5 ps (0.735 V) and 9.0 ps (0.665 V) longer than the shortest period it was held for, with vctrl at the high rail flag at 125 °C, so lock would drop. `make drift` now shows every code held in band at either temperature end reaching one period at the other, at every process corner and both supply ends (doc/drift.md, doc/notes/drift-held-code-reach.md). The same cell brings code_steps and lock_supply at ff inside their limits. The whole transistor loop from its preset start locks at every corner at 4 GHz (doc/notes/loop-whole-corners.md).

The held transistor loop starts at the transistors' own lock point. Its response to a tenth-of-a-period step gives BW/Fref of 0.158 and 0.044 at tt (4 and 2.5 GHz) and 0.097 and 0.051 (4 and 2.5 GHz) at ff in the CI run of e9a1420, on the previous preset cell. These are quoted where the response's shape fits the assumed correction (a correction reaching the line over three cycles, with an optional slow return, checked against the waveform's overshoot), against the model's 0.060 to 0.072 and the row's 0.05 (design review, R26).

![Lock transient at tt and 4 GHz](doc/lock_transient.png)

The plot is the whole transistor loop at tt and 4 GHz from its preset start (schematic, bench loop_whole on commit af9710c, before the monitor stage's late load changed), drawn by `python3 -m ulutaps.plots lock` as `make lock` does. The search starts at code 8, whose reading is early, steps to code 9 at 25.6 ns, reads 19 ps late with the guard passing and holds code 9. The pump is enabled at 39.6 ns and pulls tap 8 to 1.8 ps ahead of a period within about two nanoseconds, and lock rises at 55.6 ns. The same run locked at ss (code 4) and ff (code 13), with static errors of −1.03 and −1.30 ps (doc/notes/loop-whole-corners.md).

| CI run of fafb007 | Figure |
|---|---|
| wall time of .ci/run, 8 cores, fresh clone, empty memo | 2,389 s (spec check 2,342 s) |
| CPU of every process it waited for, simulators included (bash times) | 11,717 s user and 59 s system, about 11,780 CPU-s |
| the same with a machine of 2 cores (estimate from the CPU, not run) | about 5,900 s, inside CI's 7,200 s |

## Running it

The project needs ngspice 45 with OSDI and d_cosim, xschem, Icarus Verilog, Verilator, OpenVAF, GNU make, Python 3.11 with NumPy, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. Only a run whose last line is SIGNOFF PASS is signed off. This project's run ends SIGNOFF OPEN, because the rows and parts in signoff/pending are not met or not built yet.

The tests, which are also what CI runs (.ci/run): netlists, the Verilated logic, the Verilog-A model, pytest, then `signoff run` on every configuration in signoff/:

```
python3 -m pip install pytest matplotlib && make test
```

Longer runs are make targets outside CI:
- `make sweeps` runs sweeps/ulutaps_sweeps.toml: the spacing and static-error runs over seeds 1 to 20 at three corners and both rate ends where the row has them, and the whole transistor loop from its preset start at every corner at 4 GHz. It writes doc/sweeps.md (generated by sweeps/report.py), failures included.
- `make monitor` runs sweeps/ulutaps_monitor.toml: the monitor bench over seeds 1 to 20 at three corners and 4 GHz (rows monitor_clear_20_seeds and monitor_flag_20_seeds), about 370 to 530 CPU-s a corner once the line's preset sweep is in the memo. It writes doc/monitor.md (generated by sweeps/report.py), failures included.
- `make drift` runs sweeps/ulutaps_drift.toml: at each process corner, both supply ends and both temperature ends, each code the search holds at one temperature end is run at the other, on transistors, and must reach one period with vctrl inside the rail flags (row drift_codes). It writes doc/drift.md (generated by sweeps/report.py), failures included.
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

| Bench | bench_cpu_s a run in the CI run of fafb007 |
|---|---|
| line (two transients at the rate on the chip's loads, 4 ps steps, 2 ps at ff) | 398 (tt), 445 (ss), 742 (ff) |
| model (the fit's remaining temperature-end runs, cold starts, drift ramps and phase steps) | 372 (tt), 199 (ss), 180 (ff) |
| loop at 2.5 GHz (lock point, held run) | 285 (tt), 267 (ss), 508 (ff) |
| loop at 4 GHz (lock point, held run, pump offsets over five seeds, lock point and held run at the worst seed) | 854 (tt), 873 (ss), 1,495 (ff) |
| spacing, five seeds, one rate (it reached some corners' fits first) | 255 to 838 |
| interp, one rate | 26 to 48 |
| monitor, five seeds, 4 GHz (the line's preset sweep from the memo) | 144 (tt), 139 (ss), 198 (ff) |
| logic (14 cases around the fit at tt from the memo) | 4 |

The CI run of fafb007 cost about 11,780 CPU-s, inside the 12,000 CPU-s that the plan allows for three corners, with little to spare; no run on a machine of 2 cores has been made. The benches' figures add up to less than the run's CPU, since signoff, the builds, pytest and the fault check count there too. The largest parts are the held loop runs at 4 GHz, the spacing bench's seeds, the model's fit and the line bench. The agree bench runs in make agree and not in CI, for its cost.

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
