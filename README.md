# ulutaps

ulutaps is an eight-phase delay-locked loop for the receivers of a four-lane forwarded-clock die-to-die link. It takes the forwarded 2.5 to 4.0 GHz clock and gives eight phases at 45°, each driving a sampler, plus one interpolated clock with 64 codes a cycle. It runs from 0.7 V on the ASAP7 predictive FinFET models and is a pre-layout design simulated in ngspice.

The loop is an analog-digital dual-loop adaptive-bandwidth DLL. A digital search samples the last tap at each reference edge and walks a 4-bit code that switches off binary-weighted banks in every line stage, then holds it. An analog loop then trims the line's regulated supply. The pump current is biased from the regulated supply, and the loop filter's capacitance is switched by the same code as the line, so the bandwidth follows the reference.

## Block diagram

```
 ref ─> reference_buffer ─┬─> stage 0 ─> stage 1 ... stage 8 ─> stage 9 (dummy)       all on vreg, same code
          │ ref_vdd        │    tap 0       taps 1..7    tap 8
          v                │      │            │           │
       divider ─> lclk     │    level_shifter x9, equal loads on every tap
                           │      │            │           │
                           │   clock_ls     phase[1:7]   phase[0] ─> sampler loads
                           │      │                        │
                           │   phase_detector <────────────┘        regulator: vreg = 1.8 vctrl
                           │      │ up/dn                                 ^
                           │   charge_pump (bias from vreg) ─> loop_filter (C follows D(code)) = vctrl
                           │
   samplers on clock_ls: late (phase[0]), guard (phase[2], [3], [5], [6]); monitor: two samplers on phase[0]
     clocked by monitor_stage, a replica stage carrying the code
   samplers on lclk: rail_low (sampler_pmos), rail_high (sampler), vctrl against rail_ladder
   phase_mux x2 on vreg taps ─> interpolator on vreg ─> level_shifter ─> iclk
   reference_detector: reference edges recharge an RC; ref_lost after about 5 ns without edges
   preset_reference: an slvt diode from 13 kohm, the preset level for the filter (vreg about 0.50 V)
   ulutaps_logic (SystemVerilog): ulutaps_registers (pclk, APB) and ulutaps_control (lclk)
     ─> code, preset, pump_on, selects, weights; status, code and monitor_count back to pclk
```

Leaf cells are xschem schematics in xschem/, with the reason for each size beside the device. The levels above them (delay_line, phase_generator, ulutaps) are hand-written SPICE in spice/. The logic is in rtl/, one module a file, described with its register map in doc/logic.md. The behavioural model (Verilog-A in va/, fitted by ulutaps/model.py) is described in doc/model.md.

## Results

Corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20 %) and ff (0.735 V, −40 °C, passives −20 %). Figures marked CI come from .ci/run started at 04:34 in a fresh clone of commit bf8479d, with the spacing, monitor and interpolator benches taken out of the configuration as in the present commit. That run did not finish and gave no verdict: it shared the machine with three design runs, the line bench at tt and ff and the model bench at tt and ss ran into their 60-minute time-outs (since raised), and a cold start of the model at ss stalled (doc/notes/model-cold-start-stall.md). Its line windows were shorter than the present ones, which were set back because of that stall, so its loop and line figures come from a slightly different fit and line run than the present commit gives. Rows it did not reach carry the figures of earlier runs, named in the run column. Every figure is from the schematic (transistor netlists with estimated wire loads) unless it says model. No figure comes from an extracted layout.

| Row | Limit | Figure | Corner | Status | Run |
|---|---|---|---|---|---|
| range_low | ≤ 2.5 GHz | 0.44 / 0.82 GHz | tt / ss | met | line bench; tt from the CI run of d691be1, ss CI (shorter windows) |
| range_high | ≥ 4.0 GHz | 10.3 / 7.03 GHz | tt / ss | met | as range_low |
| range_coverage | 100 % | 100 / 100 % | tt / ss | met | as range_low |
| code_overlap | ≥ 20 % | 94.5 / 73.6 %; ff 97.9 % | tt / ss; ff | met | as range_low; ff `signoff sim ... line --corner ff` on d691be1 |
| spacing_4g | ≤ 4 ps | 15.0 ps over 20 seeds (systematic 5.2 ps, sigma 4.2 ps) | tt | open | spacing bench outside CI (`signoff sim ... spacing --corner tt`) |
| spacing_2g5 | ≤ 6 ps | 14.0 ps over 20 seeds (sigma 4.8 ps) | tt | open | as spacing_4g |
| lock_tt | locked | 1 (model settles at code 7, transistors one period on every cycle, error to −2.5 ps) | tt, 4 GHz | met | loop bench, two-run form, CI |
| lock | locked | 1 at every corner and both rates: tt codes 7 and 13, ss codes 1 and 9, ff codes 12 and 15 (4 and 2.5 GHz) | all, both rates | met | loop bench, two-run form, CI |
| static_error | ≤ 4 ps | tt 2.48 ps, ff 2.76 ps; ss no figure (last three errors spread 0.67 ps, ending at −1.9 ps) | 4 GHz | open at ss | loop bench, transistor run in lock, CI |
| power | ≤ 3 mW | 1.44 mW | tt, 4 GHz | met | loop bench, transistor run in lock, CI |
| drift_error | ≤ 8 ps | at most 2.11 ps | tt, ss, ff | met (model) | model bench on d691be1's cells, `signoff sim` |
| drift_lock | 0 drops | 0 | tt, ss, ff | met (model) | as drift_error |
| bandwidth_low | ≥ 0.02 | 0.058 / 0.049 / 0.066 | tt / ss / ff | met (model) | model bench, CI of d691be1 |
| bandwidth_high | ≤ 0.05 | 0.089 / 0.077 / 0.089 | tt / ss / ff | open (model) | as bandwidth_low |
| one_period | 0 | 0 of 432 / 1 of 432 / 0 of 192 | tt / ss / ff | open at ss (model) | as bandwidth_low |
| model_agreement | ≤ 20 % | 101 % at 2.5 GHz, 113 % at 4 GHz | tt | open | agree bench's decks replayed from a script (doc/notes/model-agreement.md) |
| random_jitter | ≤ 2 ps rms | not estimated | | open, bench not built | |
| monitor_clear | ≥ 5 ps | 0 ps at tt and ss, 1.2 ps at ff (no mismatch) | tt, ss, ff | open | monitor bench outside CI |
| monitor_flag | ≤ 15 ps | above 20 ps at every corner (no mismatch) | tt, ss, ff | open | as monitor_clear |
| interp_step | ≤ 2 LSB | 1.26 / 1.28 LSB | tt, 4 / 2.5 GHz | met at tt, not in CI | interp bench outside CI |
| interp_forward | ≥ 0 LSB | 0.82 / 0.73 LSB | tt, 4 / 2.5 GHz | met at tt, not in CI | as interp_step |
| interp_inl (stretch) | ≤ 1 LSB | 0.97 / 0.87 LSB | tt, 4 / 2.5 GHz | printed | as interp_step |
| supply_ripple (stretch) | ≤ 5 ps | not measured | | printed unmeasured | |
| logic_bench | 0 | 2 unlisted failures in CI: the ref_lost cases, whose expected codes sit within 0.5 % of a boundary that the model deck's regulator load decides after a rate change (doc/notes/logic-bench-rate-change.md); they passed on the present fit in the CI run of d691be1, where the one failure (writes_searching_2.5g, a 1 ps rounding of the VCD) has since been mended; the cal_fail cases at 2.0 and 5.0 GHz are listed misses | tt (model) | met in no complete run yet | logic bench, CI and CI of d691be1 |
| logic_reset | 0 | 0 unknown outputs | | met | logic bench (Icarus), CI |
| logic_route | 0 | not run | | open, flow not built | |
| logic_slack_slow | ≥ 0 ns | not run | | open, flow not built | |
| logic_slack_fast | ≥ 0 ns | not run | | open, flow not built | |
| rail_flags (project) | 1 | 1 / 1 / 1 | tt / ss / ff | met | rail_flags bench |
| search_low (project) | ≤ 238 ps | 171 / 218 ps; ff 131 ps | tt / ss; ff | met | as code_overlap |
| search_high (project) | ≥ 420 ps | 685 / 874 ps; ff 490 ps | tt / ss; ff | met | as code_overlap |
| code_steps (project) | ≤ 0.95 | 0.825 / 0.848; ff 0.940 | tt / ss; ff | met | as code_overlap |
| lock_supply (project) | ≤ 0.60 V | 0.535 / 0.533 V; ff 0.576 V | tt / ss; ff | met | as code_overlap |

The transistor runs of the loop bench start from the model's settled code and vctrl, which miss the transistors' lock point by 27 to 89 ps of tap 8, and pull in with a gain of about 0.21 a cycle (ff at both rates, from decks of the CI run of d691be1 rerun with 1 ps steps). The static errors at 2.5 GHz, which no row judges, were −2.9 ps (tt) and −4.6 ps (ss). The model's bandwidth runs give about twice the transistors' gain because its loop rings through the fitted regulator pole, and the model has none of the one to two cycles of latency that the transistor loop shows after a phase step (doc/notes/model-agreement.md).

The spacing bench found the line's phases alternately early and late: a stage's rising output is slower than its falling one, each phase follows the single-ended tap_p edge, and the weak cross-coupled pair removes only 15 % of a skew a stage, so the skew from the reference buffer and from mismatch in each stage rings down the line (doc/notes/spacing-systematic.md, spacing-random.md). The monitor bench found the monitor's window late by the samplers' decision delay of 9 to 18 ps, so the monitor flags at lock at tt and ss (doc/notes/monitor-sampler-aperture.md). Both need cell changes that have not been made.

![Lock transient at tt and 4 GHz](doc/lock_transient.png)

The plot is the whole transistor loop at tt and 4 GHz (schematic) from an earlier CI run, on the cells before the Revision 2 repairs (old banks, ladder preset, old pump and filter), drawn by `python3 -m ulutaps.plots lock` as `make lock` does. It has not been redrawn on the present cells. The search starts at code 10, reads early, steps to code 11, reads late with the guard passing and holds code 11. The pump is enabled at 39.6 ns and pulls tap 8 onto tap 0 within about six reference cycles. Lock is declared at 55.6 ns after eight clear lclk cycles.

## Running it

The project needs ngspice 45 with OSDI and d_cosim, xschem, Icarus Verilog, Verilator, OpenVAF, GNU make, Python 3.11 with NumPy, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. Only a run whose last line is SIGNOFF PASS is signed off. This project's run ends SIGNOFF OPEN, because the rows and parts in signoff/pending are not met or not built yet.

The tests, which are also what CI runs (.ci/run): netlists, the Verilated logic, the Verilog-A model, pytest, then `signoff run` on every configuration in signoff/:

```
python3 -m pip install pytest matplotlib && make test
```

Longer runs are make targets outside CI:
- `make lock` runs the whole transistor loop at tt and 4 GHz from the preset start (bench loop_whole, 50 to 90 minutes of CPU) and draws the lock transient plot.
- `make crossings` runs every block bench at the crossings of the ranges (crossings/ulutaps_crossings.toml) and writes doc/crossings.md, 65 to 100 minutes on one core.

Block benches run one at a time while designing, for example `signoff sim signoff/ulutaps.toml divider --corner tt`. signoff runs only the benches that a row uses, so the block benches are not part of CI.

## Simulation cost

A whole transistor loop from the preset start to lock takes 38 to 47 s of CPU a simulated ns (one ngspice thread, trap, 2 ps maximum step, about 1830 devices evaluated after merging parallel unit devices), so 50 to 90 minutes a corner. That is past the 30 minutes a corner after which the specification lets two runs stand in, so the rows lock, lock_tt, static_error and power use the two-run form (ulutaps/two_run.py):
- the settling run is the model fitted to the blocks at the corner, from the preset start one code below the code that the fitted line reads late at the preset, to lock with lock_cycles 8;
- the transistor run is the whole deck with the settled code held, and vctrl, the filter chain and the rail comparators' input started at the settled vctrl, with 1 ps maximum steps, the pump enabled after 3 ns and sixteen reference cycles after that (ulutaps/in_lock.py). It must show the line one period long on every cycle and a correction of the right sign (the error shrinks from its largest value and vctrl moves the way that error asks). The static error is the mean of its last three cycles, given only when they lie within 0.5 ps. Power is taken over its last three cycles.

The model costs about 2e-4 s of CPU a simulated ns, over 170 000 times less than the transistor loop (model bench, speed_ratio). Every bench that uses the model fits it to its own transistor runs at its corner, since benches share no results: the loop, agree and logic benches at the corner's temperature, about 25 minutes of CPU, and the model bench at three temperatures, about twice that.

| Bench | CPU a run | Measured on |
|---|---|---|
| loop, transistor run in lock (sixteen cycles at 4 GHz, 2 ps steps) | 463 s (ss), 504 s (tt) | CI of d691be1 |
| loop, transistor run in lock at ff, 4 GHz, 1 ps steps | 13.5 minutes of wall time on a loaded machine | deck of that CI run rerun with `ngspice -b` |
| loop, settling run on the model | 0.3 to 2.7 s | CI |
| model (fits at three temperatures, 432 cold starts, drift ramps, bandwidth) | 45 to 50 minutes | `signoff sim` runs at tt and ss |
| spacing, monitor and interp (outside CI) | interp 3100 s (tt, 4 GHz) and 4720 s (tt, 2.5 GHz); monitor about 23 000 s a corner for 20 seeds | `signoff sim` and scripts, doc/notes |

The last CI run that finished, on the landing before this work, took 6902 s of wall time. The spacing, monitor and interpolator benches are kept out of the configuration until they fit CI, because the monitor's twenty seeds and the interpolator's 64 codes would add several CPU-hours a corner. The CI run of this work is described under Results.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, ASAP7 device and kit cell symbols, xschemrc |
| spice/ | delay_line, phase_generator and ulutaps levels; spice/behavioural holds the blocks used to close the loop before each was swapped for transistors |
| rtl/ | the logic top, register block, synchronisers, ulutaps_control and the d_cosim wrappers |
| va/ | the model's Verilog-A line, regulator, and pump with filter |
| benches/ | block benches (ngspice decks), the command benches (line, loop, model, agree, logic, and spacing, monitor and interp, which are not in the configuration yet), the logic testbenches |
| ulutaps/ | measurement, fitting and model code used by the command benches and the plots |
| signoff/ | ulutaps.toml, the copy of the locked limits, pending |
| crossings/ | the crossings configuration and the generator of doc/crossings.md |
| tests/ | pytest tests of the measurements, the model, the logic and the crossings record; tests/cases holds inputs written here, tests/faults the planted-bug patches |
| doc/ | design review, logic and model descriptions, crossings record, design notes (doc/notes), lock transient plot |
