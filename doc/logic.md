# Control logic, lclk domain

`ulutaps_control` picks the line's bank code, hands the loop to the analog pump, supervises lock and decodes the interpolator code. It runs on lclk (the reference divided by 8, 312 to 500 MHz) and is plain zero-delay synthesisable SystemVerilog. The register block in the host's pclk domain is a separate module and is not described here.

## Sequencer

The sequencer has four states.

| State | preset | pump_on | searching | cal_fail | code |
|---|---|---|---|---|---|
| IDLE | 1 | 0 | 1 | 0 | start_code |
| SEARCH | 1 | 0 | 1 | 0 | stepping |
| TRACK | 0 | 1 | 0 | 0 | held |
| FAILED | 1 | 0 | 0 | 1 | held |

IDLE is entered on reset, while `ref_lost` is high, while `enable` is low and while `restart` is high. It clears the failure count. The first lclk edge with `enable` high and `restart` low starts the search at `start_code` with no early reading seen.

A search step lasts 7 lclk cycles. The code changes on the first edge, and the samples that reach the logic on the next three edges are discarded, because the two-flop synchroniser delays them by two cycles and the line needs two cycles to settle. The next four `late` samples and the guard samples taken with them are counted, and the step is decided on the fourth. At 4 GHz a step takes 14 ns and a full pass over 16 codes 224 ns.

- The reading is late for 2, 3 or 4 late samples. A tie counts as late, since the edge then sits on the reference edge, where the search should stop.
- The guard passes for 3 or 4 samples of {phase 6, phase 5, phase 3, phase 2} equal to 1, 1, 0, 0, which holds only for a line of 0.8T to 1.33T.

| Reading | Early seen before | Guard | Action |
|---|---|---|---|
| early | either | any | mark early seen, code + 1 |
| late | no | any | code + 1 (a line under T/2 aliases to late) |
| late | yes | pass | hold the code, go to TRACK |
| late | yes | fail | failure |

A step up from code 15 is a failure. The first failure restarts the search from code 0 (not from `start_code`) with the early mark cleared. The second failure enters FAILED, which holds until reset, `ref_lost`, `restart` or `enable` low.

In TRACK, `lock` rises once the monitor has been clear and the guard has passed on `lock_cycles` consecutive lclk cycles (0 counts as 1). The monitor is clear for `mon_early` = 0 and `mon_late` = 1, and any other pair is a flag when `monitor_enable` is 1. Declaring lock clears the failure count. The code is held through everything else, so temperature drift never drops lock. Three events act while tracking, locked or not:

- A rail flag (`rail_low` or `rail_high`) is a failure.
- Two consecutive failing guard samples are a failure. One bad sample near a sampler's decision point is ridden out.
- The sixteenth consecutive monitor flag drops `lock` and restarts the lock count. Tracking, the pump and the code stay as they are.

Rail flags and the monitor are ignored outside TRACK, because vctrl sits on the preset tap and the line is not yet locked there.

## Reset, clocking and synchronisers

`rst_n` low or `ref_lost` high resets the domain asynchronously, so the logic presets at once even though lclk stops with the reference. Release is retimed through two flops on lclk. Every register resets to zero (`preset` and `searching` are stored inverted), so the all-zero start that Verilator gives under d_cosim, before it has seen any reset edge, is already the preset state. `code` is multiplexed from `start_code` in IDLE, so the line gets the start code during reset too.

Every sampler output (`late`, `guard`, `mon_early`, `mon_late`, `rail_low`, `rail_high`) and the single-bit controls (`enable`, `restart`, `monitor_enable`) pass a two-flop synchroniser. `restart` acts as a level and must stay high for at least one lclk cycle to be seen. `start_code` and `lock_cycles` are used directly and must only change while `enable` is low. `icode` is loaded as one 6-bit word on every lclk edge, so the register block must change all six bits together.

## Interpolator decode

Code c = 8s + w (s = c[5:3], w = c[2:0]) mixes phase s and phase s + 1 (mod 8) with w of eight units on phase s + 1. Phase 2k is even-mux input k and phase 2k + 1 odd-mux input k. `weight` is a thermometer code of the units on the odd mux (`weight[i]` = 1 for i below the odd unit count).

| s | Even mux | Odd mux | Odd units |
|---|---|---|---|
| even | phase s | phase s + 1 | w |
| odd | phase s + 1 (mod 8) | phase s | 8 − w |

At a sector boundary only one mux moves, and it carries no units in the new code. Within a sector only `weight` changes.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| lclk | in | 1 | reference / 8 |
| rst_n | in | 1 | asynchronous reset, active low |
| ref_lost | in | 1 | reference detector, resets the domain while high |
| enable, restart, monitor_enable | in | 1 each | control register fields |
| start_code | in | 4 | first code of the search |
| lock_cycles | in | 8 | clear cycles before lock |
| icode | in | 6 | interpolator code |
| late | in | 1 | tap 8 sampled at the reference edge, 1 when its edge came after it |
| guard | in | 4 | samples of phases 2, 3, 5, 6 (bits 0 to 3) |
| mon_early, mon_late | in | 1 each | monitor samplers |
| rail_low, rail_high | in | 1 each | vctrl against the ladder's low and high taps |
| code | out | 4 | bank code |
| preset | out | 1 | vctrl switched to the ladder's mid tap |
| pump_on | out | 1 | charge pump enabled |
| lock | out | 1 | lock declared |
| cal_fail | out | 1 | second failure, held |
| searching | out | 1 | IDLE or SEARCH |
| monitor_flag | out | 1 | one cycle for each flagged sample in TRACK, for monitor_count |
| rail_low_seen, rail_high_seen | out | 1 each | a rail flag ended tracking, cleared in IDLE |
| select_even, select_odd | out | 4 each | one-hot mux selects |
| weight | out | 8 | units on the odd mux, thermometer |

## Cosimulation

`ulutaps_cosim` wraps the module with one 32-bit input vector and one 28-bit output vector for ngspice's d_cosim. d_cosim connects the first node of each list to the most significant bit, so the node lists read in the order below. The Verilator shim that ngspice builds in carries at most 32 bits a port, so `restart` is tied low in the wrapper; `enable` low restarts the search the same way.

| Node | Input bit | Signal | | Node | Output bit | Signal |
|---|---|---|---|---|---|---|
| 0 | 31 | lclk | | 0 to 3 | 27 to 24 | code[3:0] |
| 1 | 30 | rst_n | | 4 | 23 | preset |
| 2 | 29 | ref_lost | | 5 | 22 | pump_on |
| 3 | 28 | enable | | 6 | 21 | lock |
| 4 | 27 | monitor_enable | | 7 | 20 | cal_fail |
| 5 to 8 | 26 to 23 | start_code[3:0] | | 8 | 19 | searching |
| 9 to 16 | 22 to 15 | lock_cycles[7:0] | | 9 | 18 | monitor_flag |
| 17 to 22 | 14 to 9 | icode[5:0] | | 10 | 17 | rail_low_seen |
| 23 | 8 | late | | 11 | 16 | rail_high_seen |
| 24 to 27 | 7 to 4 | guard[3:0] | | 12 to 15 | 15 to 12 | select_even[3:0] |
| 28 | 3 | mon_early | | 16 to 19 | 11 to 8 | select_odd[3:0] |
| 29 | 2 | mon_late | | 20 to 27 | 7 to 0 | weight[7:0] |
| 30 | 1 | rail_low | |  |  |  |
| 31 | 0 | rail_high | |  |  |  |

Multi-bit fields are listed most significant bit first (node 5 is start_code[3]). `make logic` builds build/logic/ulutaps_control.so through ngspice's vlnggen script and checks the port widths that Verilator generated. Set the d_cosim `delay` explicitly (the default is 1 ns); benches/logic/smoke.sp shows a complete instance.

## Verification

The Icarus testbench benches/logic/ulutaps_control_tb.sv closes the search around a behavioural line, D(c) = D0 · 45/(45 − 2c), with `late` and the guard taken from each tap's delay modulo T and the monitor from the tracked error against a ±10 ps window. After a code change the model reads the wrong way for 1.75 lclk cycles, so a search that samples too early fails. It prints one line for each case and `failures = N`, and exits non-zero on any failure. Its cases cover reset with no unknown output, a normal lock, an alias from below, start codes above the target, stops at 2T and 3T, references at 2.0 and 5.0 GHz, loss of the reference, 15 and 16 monitor flags, rail flags, guard glitches, cal_fail and its release, a tie of late samples, and all 64 interpolator codes.

The smoke deck benches/logic/smoke.sp runs the shared library in ngspice with a line that always reads early. The code must leave start code 2 at 29 ns, step every 7 cycles (14 ns), restart at code 0 after 15 and end in cal_fail at 435 ns. Each event has a 1 ns window, so a wrong answer is a failed measure.

```
make logic
iverilog -g2012 -Wall -Wno-timescale -o build/logic/ulutaps_control_tb.vvp -s ulutaps_control_tb \
    rtl/ulutaps_control.sv benches/logic/ulutaps_control_tb.sv
vvp -n build/logic/ulutaps_control_tb.vvp
ngspice -b benches/logic/smoke.sp        # from the project root
python3 -m pytest -q tests/test_logic.py
```

Synthesised by yosys (read_slang, synth, then mapped to the ASAP7 RVT TT libraries), the module takes 330 cells, 71 of them DFFASRHQNx1 flip-flops, with 46 µm² of cell area as the liberty files count it.
