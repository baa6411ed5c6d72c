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
   preset_reference: an slvt diode from 6.5 kohm, the preset level for the filter (vreg about 0.50 V)
   ulutaps_logic (SystemVerilog): ulutaps_registers (pclk, APB) and ulutaps_control (lclk)
     ─> code, preset, pump_on, selects, weights; status, code and monitor_count back to pclk
```

Leaf cells are xschem schematics in xschem/, with the reason for each size beside the device. The levels above them (delay_line, phase_generator, ulutaps) are hand-written SPICE in spice/. The logic is in rtl/, one module a file, described with its register map in doc/logic.md. The behavioural model (Verilog-A in va/, fitted by ulutaps/model.py) is described in doc/model.md.

## Results

Corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20 %) and ff (0.735 V, −40 °C, passives −20 %). Every figure below, except the monitor rows, comes from one run of .ci/run in a fresh clone of commit 769e451 with an empty HOME, started at 16:28 on 2026-12-21 on this machine's 8 cores with nothing else running but three short scratch decks (the CI run). That commit holds the cells and benches of this revision, and the later commits change only signoff/pending, the notes and the documents to match the run. Every figure is from the schematic (transistor netlists with estimated wire loads) unless it says model. No figure comes from an extracted layout. "No figure" means the bench stopped at that corner, with the cause in signoff/pending.

In the CI run the spec check passed 8 of its 31 items and took 6,876 s of wall time. The fault check passed (the planted search bug gave 9 unlisted failures of the logic bench), and the run ended SIGNOFF FAIL, because rows that were met before this revision had no figure at ss or ff and that commit's signoff/pending did not list them. The present signoff/pending lists every row without a figure or over its limit, with its cause, so the same figures would end SIGNOFF OPEN, but the final commit itself has not been run through .ci/run.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| range_low | ≤ 2.5 GHz | 1.00 GHz | no figure | no figure | open: the line bench stops at ss and ff |
| range_high | ≥ 4.0 GHz | 9.61 GHz | no figure | no figure | open, as range_low |
| range_coverage | 100 % | 100 % | no figure | no figure | open, as range_low |
| code_overlap | ≥ 20 % | 83.2 % | no figure | no figure | open, as range_low |
| spacing_4g (5 seeds) | ≤ 4 ps | 2.99 ps | no figure | no figure | met at tt |
| spacing_2g5 (5 seeds) | ≤ 6 ps | 3.78 ps | no figure | 5.27 ps | met at tt and ff |
| lock_tt | locked | 1 (4 GHz) | | | met |
| lock | locked | 1 at 4 and 2.5 GHz | 0 at 4 GHz; 2.5 GHz no figure | 1 at 4 and 2.5 GHz | open at ss |
| static_error | ≤ 4 ps | no figure (−0.08 ps, spread 0.69 ps) | no figure (+4.7 ps, spread 1.07 ps) | 1.64 ps | open |
| power | ≤ 3 mW | 1.49 mW (4 GHz) | | | met |
| drift_error (model) | ≤ 8 ps | 1.85 ps | 2.38 ps | 1.39 ps | met |
| drift_lock (model) | 0 drops | 0 | 0 | 0 | met |
| bandwidth_low (model) | ≥ 0.02 | 0.053 | 0.046 | 0.059 | met |
| bandwidth_high (model) | ≤ 0.05 | 0.085 | 0.076 | 0.089 | open |
| one_period (model) | 0 | 0 of 432 | 2 of 432 | 0 of 192 | open at ss |
| model_agreement | ≤ 20 % | | | | open: the agree bench runs in make sweeps, not run |
| random_jitter | ≤ 2 ps rms | | | | open: bench not built |
| monitor_clear | ≥ 5 ps | 8.19 ps (monitor bench, seeds 1 to 5, outside CI) | 6.87 ps | 8.87 ps | open: met, but the bench is not in CI |
| monitor_flag | ≤ 15 ps | 19.90 ps (as monitor_clear) | 25.76 ps | 14.43 ps | open: the late onset lies past 15 ps at tt and ss without mismatch |
| interp_step | ≤ 2 LSB | 1.07 / 1.20 LSB | no figure | 1.16 / 1.61 LSB | open at ss (4 / 2.5 GHz) |
| interp_forward | ≥ 0 LSB | 0.86 / 0.73 LSB | no figure | 0.78 / 0.50 LSB | open at ss |
| interp_inl (stretch) | ≤ 1 LSB | 0.29 / 0.52 LSB | no figure | 0.38 / 0.88 LSB | printed |
| supply_ripple (stretch) | ≤ 5 ps | | | | printed unmeasured |
| logic_bench | 0 | 0 unlisted failures (12 of 14 cases pass; cal_fail_2g and cal_fail_5g are listed misses) | | | met |
| logic_reset | 0 | 0 unknown outputs | | | met |
| logic_route, logic_slack_slow, logic_slack_fast | 0, ≥ 0 ns | | | | open: flow not built |
| rail_flags (project) | 1 | 1 | 1 | 1 | met |
| search_low (project) | ≤ 238 ps | 187.7 ps | no figure | no figure | open, as range_low |
| search_high (project) | ≥ 420 ps | 686.0 ps | no figure | no figure | open, as range_low |
| code_steps (project) | ≤ 0.95 | 0.816 | no figure | no figure | open, as range_low |
| lock_supply (project) | ≤ 0.60 V | 0.528 V | no figure | no figure | open, as range_low |

The phase spacing, which missed its rows by three times before this revision (15.0 ps over 20 seeds at tt and 4 GHz), now meets them wherever the spacing bench runs: each phase is taken at the tap_p/tap_n crossing, the cross-coupled pair holds the two halves together, and the main and bank devices are unit arrays. The stronger pair has a cost: at ff the line stops passing edges below vreg 0.32 V, so the line bench stops at the low rail there (doc/notes/delay_stage-low-supply-stall.md). At ss the line bench now runs at the rate on the chip's own vreg loads, and code 0 at the preset takes more than a 4 GHz period, which the earlier single-edge bench hid (design review, R27). The preset level must rise at ss, and the line bench must run code 15 at the high rail at a slower reference (doc/notes/line-bench-ss-window.md). These are the causes of most of the missing figures at ss and ff.

The held transistor loop starts at the transistors' own lock point, and at tt and ff it starts within 0.2 to 2 ps of lock. Its response to a tenth-of-a-period step gives BW/Fref of 0.088 to 0.161 where the response's shape fits (tt at 2.5 GHz, ff at both rates), above the model's 0.076 to 0.089 and the row's 0.05, as the design review's R26 found.

![Lock transient at tt and 4 GHz](doc/lock_transient.png)

The plot is the whole transistor loop at tt and 4 GHz (schematic) from an earlier CI run, on the cells before the Revision 2 repairs, drawn by `python3 -m ulutaps.plots lock` as `make lock` does. It has not been redrawn on the present cells. The search starts at code 10, reads early, steps to code 11, reads late with the guard passing and holds code 11. The pump is enabled at 39.6 ns and pulls tap 8 onto tap 0 within about six reference cycles.

| CI run | Figure |
|---|---|
| wall time of .ci/run, 8 cores | 8,225 s (spec check 6,876 s, then the fault check 1,311 s, the logic bench again alone on the machine), past CI's 120 minutes |
| CPU of every process, simulators included | about 49,900 s up to the end of the spec check (signoff's own CPU and that of the benches it had waited for, read from /proc), plus about 1,750 s for the fault check's logic bench |

## Running it

The project needs ngspice 45 with OSDI and d_cosim, xschem, Icarus Verilog, Verilator, OpenVAF, GNU make, Python 3.11 with NumPy, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. Only a run whose last line is SIGNOFF PASS is signed off. This project's run ends SIGNOFF OPEN, because the rows and parts in signoff/pending are not met or not built yet.

The tests, which are also what CI runs (.ci/run): netlists, the Verilated logic, the Verilog-A model, pytest, then `signoff run` on every configuration in signoff/:

```
python3 -m pip install pytest matplotlib && make test
```

Longer runs are make targets outside CI:
- `make sweeps` runs sweeps/ulutaps_sweeps.toml: the spacing, monitor and static-error runs over seeds 1 to 20 at three corners and both rate ends where the row has them, the agree bench, and the whole transistor loop from its preset start at every corner at 4 GHz. It writes doc/sweeps.md (generated by sweeps/report.py), failures included.
- `make lock` runs the whole transistor loop at tt and 4 GHz from the preset start (bench loop_whole) and draws the lock transient plot.
- `make crossings` runs every block bench at the crossings of the ranges (crossings/ulutaps_crossings.toml) and writes doc/crossings.md.

Block benches run one at a time while designing, for example `signoff sim signoff/ulutaps.toml divider --corner tt`. signoff runs only the benches that a row uses, so the block benches are not part of CI. The command benches keep a pool of single-thread ngspice runs beside the core that signoff counts for them: ULUTAPS_RUNS (line, model, loop, logic), SPACING_WORKERS, ULUTAPS_INTERP_RUNS, MONITOR_POOL and ULUTAPS_PUMP_RUNS, each 2 unless set. SPACING_SEEDS and MONITOR_SEEDS set the mismatch seeds (5 unless set, seeds 1 to N).

## Simulation cost

A whole transistor loop from the preset start to lock takes 38 to 47 s of CPU a simulated ns on a free core (one ngspice thread, trap, 2 ps maximum step, about 1830 devices evaluated after merging parallel unit devices), so 50 to 90 minutes a corner. That is past the 30 minutes a corner after which the specification lets two runs stand in, so the rows lock, lock_tt, static_error and power use the two-run form (ulutaps/two_run.py):
- the settling run is the model fitted to the blocks at the corner, from the preset start one code below the code that the fitted line reads late at the preset, to lock with lock_cycles 8;
- the transistor run first finds the transistors' own lock point for the settled code: the line on its regulator with the chip's vreg loads holds vctrl at three levels in one transient, and the lock vctrl is solved from their delays (ulutaps/lock_point.py);
- the whole deck then holds that code with vctrl started and held at the lock point until 20 ps before the pump starts, runs about 2 ns in lock, and then delays every later reference edge by a tenth of a period for twelve cycles (ulutaps/in_lock.py, 1 ps steps, 1.25 ps at ff). It must show the line one period long on every cycle and a correction of the right sign after the step. The static error is the mean of the last three cycles before the step, given only when they lie within 0.5 ps, and power is taken over the same cycles. The step's response gives the transistors' own bandwidth, quoted only where the assumed response (a correction reaching the line over three cycles, with an optional slow return) fits the waveform's shape (doc/notes/loop-bandwidth.md).

Every bench that uses the model fits it to its own transistor runs at its corner, since benches share no results. Every bench prints its CPU seconds, its simulations included, as bench_cpu_s. The CI run's figures, with eight benches and their pools sharing the 8 cores, where a deck runs up to 2.5 times slower a simulated ns than on a free core:

| Bench | bench_cpu_s a run in the CI run |
|---|---|
| line (two transients at the rate on the chip's loads) | 1,217 (tt); ss and ff stopped |
| loop, two-run form, one rate (fit about 1,700, lock point 280 to 380, held run 810 to 1,310) | 2,504 to 2,755 |
| model (fits at three temperatures, cold starts, drift ramps, bandwidth) | 6,725 (tt), 7,262 (ss), 4,831 (ff) |
| spacing, five seeds, one rate | 696 to 1,191 where it finished |
| interp, one rate | 537 to 936 where it finished |
| logic (fit at tt, 14 cases), and again under the logic fault | 1,750 |
| monitor, five seeds (make sweeps only, measured outside CI with an empty memo) | 424 (tt), 426 (ss), 848 (ff) |
| pump offset, five seeds (make sweeps only, measured outside CI) | 179 to 209 |

The sign-off costs about four times the 12,000 CPU-s that the plan allows for three corners, so it does not fit a CI machine of 2 cores, and on 8 cores it runs past CI's 120 minutes (ci-cost in signoff/pending). The agree and monitor benches run in make sweeps and not in CI for the same reason. Most of the cost is the model fit, repeated by every loop bench run and by the model and logic benches, and the loop's held transistor run.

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
