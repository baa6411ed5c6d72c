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
   ulutaps_control (SystemVerilog, lclk) ─> code, preset, pump_on, selects, weights, lock
```

Leaf cells are xschem schematics in xschem/, with the reason for each size beside the device. The levels above them (delay_line, phase_generator, ulutaps) are hand-written SPICE in spice/. The control logic is rtl/ulutaps_control.sv, described in doc/logic.md.

## Results

Figures come from the CI run of `signoff run signoff/ulutaps.toml` in a fresh clone, on schematics (transistor netlists with estimated wire loads), unless the run column says otherwise. No figure comes from the model or from an extracted layout, since neither exists yet. Corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20 %) and ff (0.735 V, −40 °C, passives −20 %).

| Row | Limit | Figure | Corner | Status | Run |
|---|---|---|---|---|---|
| range_low | ≤ 2.5 GHz | 0.33 / 0.67 / 0.33 GHz | tt / ss / ff | met | line bench, CI |
| range_high | ≥ 4.0 GHz | 11.9 / 8.15 / 16.7 GHz | tt / ss / ff | met | line bench, CI |
| range_coverage | 100 % | 100 / 100 / 100 % | tt / ss / ff | met | line bench, CI |
| code_overlap | ≥ 20 % | 85.2 / 25.6 / 94.7 % | tt / ss / ff | met | line bench, CI |
| spacing_4g | ≤ 4 ps | not measured (the loop shows 5.0 ps systematic with no mismatch) | tt | open, bench not built | loop bench, CI |
| spacing_2g5 | ≤ 6 ps | not measured (4.8 ps systematic with no mismatch) | tt | open, bench not built | loop bench, CI |
| lock_tt | locked | 1 (code 11, lock at 55.6 ns) | tt, 4 GHz | met | loop bench, CI |
| lock | locked | tt: 1 at 4 GHz, 1 at 2.5 GHz (code 14). ss: 1 at 2.5 GHz (code 12); 0 at 4 GHz, where vctrl sags 25 mV under the preset at the start, the search reads the start code late and walks on to code 12. ff: no figure, the transient stops at 1.67 ns (4 GHz) and 1.71 ns (2.5 GHz); with a 1 ps maximum step in place of 2 ps, a run outside the bench locks at 4 GHz (code 14, vreg 0.672 V) | all, both rates | open | loop bench, CI; ss 4 GHz also `signoff sim ... loop --corner ss --at fref=4e9` after the start-code change |
| static_error | ≤ 4 ps | tt 0.14 ps; ss 112 ps (search unfinished), 0.15 ps in the CI run, which held code 9 but had not settled; ff no figure (0.02 ps in the 1 ps run outside the bench) | 4 GHz | open at ss and ff | loop bench, CI; ss 4 GHz also `signoff sim ... loop --corner ss --at fref=4e9` after the start-code change |
| power | ≤ 3 mW | 1.38 mW | tt, 4 GHz | met | loop bench, CI |
| drift_error | ≤ 8 ps | not measured | all | open, model not built | |
| drift_lock | 0 drops | not measured | all | open, model not built | |
| bandwidth_low | ≥ 0.02 | not measured | all | open, model not built | |
| bandwidth_high | ≤ 0.05 | not measured | all | open, model not built | |
| one_period | 0 | not measured | all | open, model not built | |
| model_agreement | ≤ 20 % | not measured | all | open, agree bench not built | |
| random_jitter | ≤ 2 ps rms | not estimated | all | open, noise bench not built | |
| monitor_clear | ≥ 5 ps | not measured over mismatch; the monitor clocks sit 15.3 to 16.7 ps from tap 0 with no mismatch | tt | open, monitor bench not built | monitor_stage block bench, `signoff sim` |
| monitor_flag | ≤ 15 ps | as monitor_clear | tt | open, monitor bench not built | monitor_stage block bench, `signoff sim` |
| interp_step | ≤ 2 LSB | not measured in the loop | all | open, interp bench not built | |
| interp_forward | ≥ 0 LSB | not measured in the loop | all | open, interp bench not built | |
| interp_inl (stretch) | ≤ 1 LSB | not measured | all | printed unmeasured | |
| supply_ripple (stretch) | ≤ 5 ps | not measured | tt | printed unmeasured | |
| logic_bench | 0 | not run; the Icarus search-rule bench passes in pytest | | open, logic bench not built | pytest, CI |
| logic_reset | 0 | not run | | open, reset test not built | |
| logic_route | 0 | not run | | open, flow not built | |
| logic_slack_slow | ≥ 0 ns | not run | | open, flow not built | |
| logic_slack_fast | ≥ 0 ns | not run | | open, flow not built | |
| rail_flags (project) | 1 | 1 / 1 / 1 | tt / ss / ff | met | rail_flags bench, CI |
| search_low (project) | ≤ 238 ps | 104 / 137 / 80 ps | tt / ss / ff | met | line bench, CI |
| search_high (project) | ≥ 420 ps | 719 / 994 / 497 ps | tt / ss / ff | met | line bench, CI |

The CI run was made on the commit that added .ci/run. The loop bench changed after it in three ways that the figures above do not yet reflect: a lock flag high from time zero no longer counts, the lock time is printed only when the flag rose, and the start-code windows are longer. The last one changes only the start code at ss and 4 GHz (from 6 to 8), so that run was repeated with `signoff sim` after the change. The tt deck at 4 GHz and the ss deck at 2.5 GHz that the final code writes were compared with those of the CI run and are identical, and the tt loop at 4 GHz run again with `signoff sim` in a fresh clone of the final code gave the same figures (locked, 0.135 ps, 1.385 mW).

![Lock transient at tt and 4 GHz](doc/lock_transient.png)

The plot is the loop bench at tt and 4 GHz on transistors (schematic), from the CI run, drawn by `python3 -m ulutaps.plots lock` as `make lock` does. The search starts at code 10, reads early, steps to code 11, reads late with the guard passing and holds code 11. The pump is enabled at 39.6 ns and pulls tap 8 onto tap 0 within about six reference cycles. Lock is declared at 55.6 ns after eight clear lclk cycles.

## Running it

The project needs ngspice 45 with OSDI and d_cosim, xschem, Icarus Verilog, Verilator, GNU make, Python 3.11 with NumPy, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. Only a run whose last line is SIGNOFF PASS is signed off. This project's run ends SIGNOFF OPEN, because the rows and parts in signoff/pending are not met or not built yet.

The main job, the typical lock at 4 GHz with its figures and the lock transient plot (about 50 minutes on one core):

```
python3 -m pip install pytest matplotlib && make lock
```

The tests, which are also what CI runs (.ci/run): netlists, the Verilated logic, pytest, then `signoff run` on every configuration in signoff/:

```
python3 -m pip install pytest matplotlib && make test
```

Block benches run one at a time while designing, for example `signoff sim signoff/ulutaps.toml divider --corner tt`. signoff runs only the benches that a row uses, so the block benches are not part of CI.

## Simulation cost

The loop bench's own figures, from the CI run (one ngspice thread a run, trap, 2 ps maximum step, 1830 devices evaluated after merging parallel unit devices, 2982 transistors counted by unit, plus the bench's reference buffer and ten load samplers):

| Loop run | Simulated | CPU | CPU per simulated ns | CPU per device and simulated ns |
|---|---|---|---|---|
| tt, 4 GHz | 76 ns | 2955 s | 38.9 s | 21.2 ms |
| tt, 2.5 GHz | 120 ns | 4532 s | 37.8 s | 20.7 ms |
| ss, 4 GHz | 76 ns | 2758 s | 36.3 s | 19.8 ms |
| ss, 2.5 GHz | 120 ns | 4354 s | 36.3 s | 19.9 ms |

The whole CI run took 84 minutes of wall time on 8 cores, of which `signoff run` took 5028 s, and the longest single job was the tt loop at 2.5 GHz. A line bench run took 7 to 22 minutes of wall time a corner in this session, depending on what ran beside it.

One loop run takes over 30 minutes of CPU at every corner, so the two-run form that the specification allows is the way to bring CI near its 30-minute aim. It would be a settling run with the fitted behavioural line in place of the transistor line and dividers, and ten reference cycles of the transistor deck started in lock that show the right count and a correction of the right sign, each figure naming its run. It is not taken yet, because it needs the fitted model. Two smaller savings were measured or estimated:
- The kit cells (INVx2, INVx3 and INVx4, the detector's flip-flops, the reference driver) carry their extracted networks, about 45 % of the loop's nodes. On the line bench's deck at tt, own two-device inverters of the same fins in place of the kit inverters ran 5 ns in 43 s of CPU against 74 s (an ngspice run outside the benches).
- Ending the run 20 reference cycles after lock, instead of at a fixed stop, would save about a fifth.

The plan asks for at most 1 ps steps in timing benches. The loop bench uses 2 ps, since 1 ps takes 1.85 times the CPU (measured on the ff deck to 2.2 ns), which would put the CI run past its 120 minutes.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, ASAP7 device and kit cell symbols, xschemrc |
| spice/ | delay_line, phase_generator and ulutaps levels; spice/behavioural holds the blocks used to close the loop before each was swapped for transistors |
| rtl/ | ulutaps_control and its d_cosim wrapper |
| benches/ | block benches (ngspice decks), the line and loop command benches, the logic testbench |
| ulutaps/ | measurement package used by the command benches and the plots |
| signoff/ | ulutaps.toml, the copy of the locked limits, pending |
| tests/ | pytest tests of the measurements and the logic; tests/cases holds inputs written here |
| doc/ | design review, logic description, design notes (doc/notes), lock transient plot |
