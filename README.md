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

Corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20 %) and ff (0.735 V, −40 °C, passives −20 %). Figures marked CI come from the `signoff run` that .ci/run started in a fresh clone of commit d691be1; that run had not finished when this table was written, so rows it had not reached carry figures from `signoff sim` runs of the same benches on the same cells (named in the run column). Every figure is from the schematic (transistor netlists with estimated wire loads) unless it says model. No figure comes from an extracted layout.

| Row | Limit | Figure | Corner | Status | Run |
|---|---|---|---|---|---|
| range_low | ≤ 2.5 GHz | 0.44 / 0.82 GHz | tt / ss | met | line bench, CI |
| range_high | ≥ 4.0 GHz | 10.3 / 7.03 GHz | tt / ss | met | line bench, CI |
| range_coverage | 100 % | 100 / 100 % | tt / ss | met | line bench, CI |
| code_overlap | ≥ 20 % | 94.5 / 73.8 %; ff 97.9 % | tt / ss; ff | met | line bench, CI; ff `signoff sim ... line --corner ff` |
| spacing_4g | ≤ 4 ps | not measured | | open, bench not built | |
| spacing_2g5 | ≤ 6 ps | not measured | | open, bench not built | |
| lock_tt | locked | 1 (model settles at code 7; transistors: one period on every cycle, error −37 ps to −1.3 ps in sixteen cycles) | tt, 4 GHz | met | loop bench, two-run form, CI |
| lock | locked | tt: 1 at 4 GHz (code 7), 1 at 2.5 GHz (code 12). ss: 1 at 4 GHz (code 1, −27 ps to −1.1 ps), 1 at 2.5 GHz (code 9). ff: no figure, the model settles (codes 14 and 11) but the transistor run stops with "timestep too small" at node ref_in, at 1.03 ns (2.5 GHz) and 0.52 ns (4 GHz) | all, both rates | open at ff | loop bench, two-run form, CI |
| static_error | ≤ 4 ps | no figure: the transistor runs had not settled in sixteen cycles (last three errors spread 1.7 ps at tt and 0.8 ps at ss, ending at −1.3 and −1.1 ps) | 4 GHz | open | loop bench, two-run form, CI |
| power | ≤ 3 mW | 1.45 mW | tt, 4 GHz | met | loop bench, transistor run in lock, CI |
| drift_error | ≤ 8 ps | 2.06 ps at ff; at most 1.73 ps (tt) and 2.11 ps (ss) over the 9 and 11 ramps that ran before those two runs were stopped | ff; tt, ss | met (model) | model bench, `signoff sim ... model` on d691be1's cells |
| drift_lock | 0 drops | 0 at ff; 0 in the 9 (tt) and 11 (ss) ramps that ran | ff; tt, ss | met (model) | as drift_error |
| bandwidth_low | ≥ 0.02 | 0.058 / 0.049 / 0.066 | tt / ss / ff | met (model) | model bench, CI |
| bandwidth_high | ≤ 0.05 | 0.089 / 0.077 / 0.089 | tt / ss / ff | open (model) | model bench, CI |
| one_period | 0 | 0 of 432 / 1 of 432 / 0 of 192 | tt / ss / ff | open at ss (model) | model bench, CI |
| model_agreement | ≤ 20 % | 98 % at tt and 2.5 GHz, on the cells before the pump and filter changes and with 12 cycles before the step | tt | open | agree bench, `signoff sim ... agree --corner tt` |
| random_jitter | ≤ 2 ps rms | not estimated | | open, bench not built | |
| monitor_clear | ≥ 5 ps | not measured over mismatch; with no mismatch the monitor clocks sit 9.1 to 10.7 ps from tap 0 on both edges | tt, ss, ff | open, bench not built | monitor_stage block bench, `signoff sim` |
| monitor_flag | ≤ 15 ps | as monitor_clear | | open, bench not built | as monitor_clear |
| interp_step | ≤ 2 LSB | not measured in the loop | | open, bench not built | |
| interp_forward | ≥ 0 LSB | not measured in the loop | | open, bench not built | |
| interp_inl (stretch) | ≤ 1 LSB | not measured | | printed unmeasured | |
| supply_ripple (stretch) | ≤ 5 ps | not measured | | printed unmeasured | |
| logic_bench | 0 | 1 unlisted failure in CI on the final cells: 11 of 14 cases pass; the cal_fail cases at 2.0 and 5.0 GHz are listed misses, and writes_searching_2.5g (lock rose 120 lclk cycles after tracking began, with lock_cycles 120) failed there and is now listed too. On the earlier cells 12 of 14 passed with 0 unlisted | tt (model) | missed in CI; case now listed | logic bench, CI; earlier `signoff sim ... logic` |
| logic_reset | 0 | 0 unknown outputs over 1255 pclk and 3986 lclk edges | | met | logic bench (Icarus), CI |
| logic_route | 0 | not run | | open, flow not built | |
| logic_slack_slow | ≥ 0 ns | not run | | open, flow not built | |
| logic_slack_fast | ≥ 0 ns | not run | | open, flow not built | |
| rail_flags (project) | 1 | 1 / 1 / 1 on the cells of the previous CI run | tt / ss / ff | met | rail_flags bench |
| search_low (project) | ≤ 238 ps | 171 / 218 ps; ff 131 ps | tt / ss; ff | met | line bench, CI; ff `signoff sim` |
| search_high (project) | ≥ 420 ps | 685 / 838 ps; ff 490 ps | tt / ss; ff | met | line bench, CI; ff `signoff sim` |
| code_steps (project) | ≤ 0.95 | 0.825 / 0.861; ff 0.940 | tt / ss; ff | met | line bench, CI; ff `signoff sim` |
| lock_supply (project) | ≤ 0.60 V | 0.535 / 0.534 V; ff 0.576 V | tt / ss; ff | met | line bench, CI; ff `signoff sim` |

The transistor loop's gain per cycle, from held loops started off lock (ulutaps/in_lock.py outside the benches), is 0.23 at tt and 4 GHz (BW/Fref 0.037) and 0.18 at 2.5 GHz. The model's bandwidth runs give about twice that, because its loop rings through the fitted regulator pole, and the agree bench shows that the model lacks the cycle of latency between a change of vctrl and tap 8; until the two agree, bandwidth_high stays open on the model's figure.

![Lock transient at tt and 4 GHz](doc/lock_transient.png)

The plot is the whole transistor loop at tt and 4 GHz (schematic) from the previous CI run, on the cells before the Revision 2 repairs (old banks, ladder preset, old pump and filter), drawn by `python3 -m ulutaps.plots lock` as `make lock` does. It has not been redrawn on the present cells. The search starts at code 10, reads early, steps to code 11, reads late with the guard passing and holds code 11. The pump is enabled at 39.6 ns and pulls tap 8 onto tap 0 within about six reference cycles. Lock is declared at 55.6 ns after eight clear lclk cycles.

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
- the settling run is the model fitted to the blocks at the corner, from the preset start one code below the lock code to lock with lock_cycles 8;
- the transistor run is the whole deck with the settled code held and vctrl and the filter chain started at the settled vctrl, with the pump enabled after 5 ns and sixteen reference cycles after that (ulutaps/in_lock.py). It must show the line one period long on every cycle and a correction of the right sign (the error shrinks from its largest value and vctrl moves the way that error asks). The static error is the mean of its last three cycles, given only when they lie within 0.5 ps. Power is taken over its last three cycles.

The model costs about 2e-4 s of CPU a simulated ns, over 170 000 times less than the transistor loop (model bench, speed_ratio). Its fit at a corner costs 10 to 20 minutes of CPU, mostly line runs, and the model bench's fit at three temperatures about twice that.

| Bench | CPU a run | Measured on |
|---|---|---|
| loop, transistor run in lock (sixteen cycles at 4 GHz) | 463 s (ss), 504 s (tt) | CI |
| loop, settling run on the model | 0.3 to 2.7 s | CI |
| model (fits at three temperatures, 432 cold starts, drift ramps, bandwidth) | 45 to 50 minutes | `signoff sim` runs at tt and ss |
| logic (fit at tt and 14 cases) | 995 s, of which the cases 1.4 s | `signoff sim`, before the fit was shared with the model |

The CI run started on commit d691be1 ran eight benches at once on 8 cores with up to 21 ngspice processes, and had not finished after 50 minutes, when the model and agree benches had just started; its wall time is not known yet. It is expected to exceed the 30-minute aim, mostly because of the model fits at every corner and rate end.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, ASAP7 device and kit cell symbols, xschemrc |
| spice/ | delay_line, phase_generator and ulutaps levels; spice/behavioural holds the blocks used to close the loop before each was swapped for transistors |
| rtl/ | the logic top, register block, synchronisers, ulutaps_control and the d_cosim wrappers |
| va/ | the model's Verilog-A line, regulator, and pump with filter |
| benches/ | block benches (ngspice decks), the command benches (line, loop, model, agree, logic), the logic testbenches |
| ulutaps/ | measurement, fitting and model code used by the command benches and the plots |
| signoff/ | ulutaps.toml, the copy of the locked limits, pending |
| crossings/ | the crossings configuration and the generator of doc/crossings.md |
| tests/ | pytest tests of the measurements, the model, the logic and the crossings record; tests/cases holds inputs written here, tests/faults the planted-bug patches |
| doc/ | design review, logic and model descriptions, crossings record, design notes (doc/notes), lock transient plot |
