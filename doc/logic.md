# DLL logic

`ulutaps_control` picks the line's bank code, hands the loop to the analog pump, supervises lock and decodes the interpolator code. It runs on lclk (the reference divided by 8, 312 to 500 MHz). The host reaches it through `ulutaps_registers`, an 8-bit APB register block in the host's pclk domain, and `ulutaps_logic` joins the two through the crossings described under Registers and Crossings. All of it is plain zero-delay synthesisable SystemVerilog, one module a file.

| Module | Clock | Contents |
|---|---|---|
| ulutaps_logic | both | top: resets, crossings, monitor flag counter |
| ulutaps_control | lclk | sequencer, lock supervision, interpolator decode |
| ulutaps_registers | pclk | APB registers, loss_of_lock, monitor_count |
| ulutaps_word_sync | both | a word passed whole behind a toggle handshake |
| ulutaps_sync | target | two-flop synchroniser of independent bits |
| ulutaps_reset_sync | target | reset asserted at once, released two edges later |
| ulutaps_cosim, ulutaps_logic_cosim | | d_cosim wrappers of ulutaps_control and ulutaps_logic |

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

Every sampler output (`late`, `guard`, `mon_early`, `mon_late`, `rail_low`, `rail_high`) and the single-bit controls (`enable`, `restart`, `monitor_enable`) pass a two-flop synchroniser. `restart` acts as a level and must stay high for at least one lclk cycle to be seen. `start_code`, `lock_cycles` and `icode` are used as they arrive (`icode` through one register stage), so all bits of each must change on the same lclk edge. `ulutaps_logic` passes them over as one word for this reason.

## Interpolator decode

Code c = 8s + w (s = c[5:3], w = c[2:0]) mixes phase s and phase s + 1 (mod 8) with w of eight units on phase s + 1. Phase 2k is even-mux input k and phase 2k + 1 odd-mux input k. `weight` is a thermometer code of the units on the odd mux (`weight[i]` = 1 for i below the odd unit count).

| s | Even mux | Odd mux | Odd units |
|---|---|---|---|
| even | phase s | phase s + 1 | w |
| odd | phase s + 1 (mod 8) | phase s | 8 − w |

At a sector boundary only one mux moves, and it carries no units in the new code. Within a sector only `weight` changes.

## Ports of ulutaps_control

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

## Cosimulation of ulutaps_control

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

## Registers

The bus is APB with 8-bit data and byte addresses `paddr[2:0]`. `pready` is tied high and there is no `pslverr`. A write takes effect at the end of its access phase. Read data is registered at the end of the setup phase and held through the access phase. Writes to read-only registers and bits are ignored.

| Address | Register | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | control | read/write | 0 enable, 1 restart (write 1, reads 0), 2 monitor_enable | 0x04 |
| 1 | start_code | read/write | 3:0 first code of the search | 0x00 |
| 2 | lock_cycles | read/write | 7:0 clear cycles before lock | 0x40 (64) |
| 3 | icode | read/write | 5:0 interpolator code | 0x00 |
| 4 | status | read, bit 1 write 1 to clear | 0 lock, 1 loss_of_lock, 2 cal_fail, 3 rail_low, 4 rail_high, 5 searching, 6 ref_lost, 7 updating | 0x20 with the reference present |
| 5 | code | read | 3:0 held code | 0x00 |
| 6 | monitor_count | read, cleared by the read | 7:0 monitor flags since the last read | 0x00 |
| 7 | | read | reads 0 | |

The status bits are the sequencer's outputs brought into pclk, except for the following:

- `rail_low` and `rail_high` are the sequencer's `rail_low_seen` and `rail_high_seen`: a rail flag ended tracking. They clear when the sequencer returns to IDLE.
- `loss_of_lock` is sticky. It is set while `ref_lost` reads high and on every fall of `lock`, a restart or `enable` low included, and is cleared by writing 1 to bit 1. A clear in a cycle that sets it is lost, so the bit cannot be cleared while the reference is missing. It is normally set after power-up, because the reference starts absent, and the host clears it once locked.
- `updating` reads 1 while a write to start_code, lock_cycles or icode has not reached lclk.

`ref_lost` is the reference detector's output synchronised to pclk, so it reads correctly while lclk is stopped. `code` is the code last passed over from lclk. While the reference is lost it keeps that value, although the line then gets `start_code`. `monitor_count` saturates at 255. A read returns the count at its setup edge and restarts the count from the flags that arrived in that same pclk cycle, so no flag is lost or counted twice.

A write of `enable` that follows a write of `start_code` or `lock_cycles` reaches the sequencer after the new word whenever a pclk period is longer than two lclk periods (6.4 ns at most), as it is with pclk at 100 MHz. With a faster pclk the host must wait for `updating` to read 0 before it sets `enable`.

## Crossings

Into lclk:

- `enable` and `monitor_enable` are pclk register bits, taken by the sequencer's own two-flop synchronisers.
- A write of 1 to `restart` flips a toggle in pclk. Two flops on lclk and an edge detector turn each flip into one lclk cycle of `restart`, whatever the ratio of the clocks.
- `start_code`, `lock_cycles` and `icode` cross together as one 18-bit word through `ulutaps_word_sync`. When the previous word has been acknowledged and the fields differ from the held copy, pclk loads the held copy and flips a request toggle. lclk synchronises the toggle, captures the whole held word on its edge and returns the toggle as the acknowledge, synchronised back into pclk. The held word does not move between request and acknowledge, so lclk never takes a mix of old and new bits (design review, row S1), and fields written meanwhile follow in the next word. While lclk is stopped the word waits, and it goes over when the reference returns.

Into pclk:

- `lock`, `cal_fail`, `searching`, `rail_low_seen`, `rail_high_seen` and `ref_lost` pass two flops each.
- The held code passes whole through a second `ulutaps_word_sync`, because it can change by several bits at once.
- Monitor flags are counted in lclk by an 8-bit counter whose Gray code is registered and synchronised bit by bit into pclk. Each flag changes one bit, so pclk always reads a value the count passed through, even with a flag on every lclk cycle. pclk converts the count to binary and adds the difference from its previous edge to `monitor_count`, which holds while fewer than 256 flags arrive in one pclk cycle (pclk above 2 MHz). The Gray bits need a maximum delay of one lclk period to their first flops, which the flow's constraints must set.

`presetn` resets both domains at once, and each domain releases through two flops on its own clock (`ulutaps_reset_sync`). The sequencer retimes its own release with `ref_lost` added. The lclk copy of the word, the restart detector and the flag counter take the reset without `ref_lost`, so a lost reference keeps the host's fields and never clears the Gray count, which would move several bits at once. The sequencer's own `icode` register does reset with `ref_lost`, so the interpolator selects code 0 until two lclk cycles after the reference is back.

## Ports of ulutaps_logic

| Port | Dir | Width | Meaning |
|---|---|---|---|
| pclk, presetn | in | 1 each | host bus clock and asynchronous reset, active low |
| psel, penable, pwrite | in | 1 each | APB controls |
| paddr | in | 3 | register address |
| pwdata, prdata | in, out | 8 each | APB data |
| pready | out | 1 | tied high |
| lclk, ref_lost, late, guard, mon_early, mon_late, rail_low, rail_high | in | as ulutaps_control | lclk side, as in ulutaps_control |
| code, preset, pump_on, lock, select_even, select_odd, weight | out | as ulutaps_control | lclk side, as in ulutaps_control |

`ulutaps_logic_cosim` wraps it for d_cosim with a 27-bit input and a 32-bit output, first node on the most significant bit as above. `make logic` builds build/logic/ulutaps_logic.so beside build/logic/ulutaps_control.so and checks both widths. Verilator starts every register at zero, which is not the register block's reset state (`monitor_enable` 1, `lock_cycles` 64), so a deck must hold `presetn` low for a few pclk and lclk cycles at the start.

| Node | Input bit | Signal | | Node | Output bit | Signal |
|---|---|---|---|---|---|---|
| 0 | 26 | pclk | | 0 to 7 | 31 to 24 | prdata[7:0] |
| 1 | 25 | presetn | | 8 | 23 | pready |
| 2 | 24 | psel | | 9 to 12 | 22 to 19 | code[3:0] |
| 3 | 23 | penable | | 13 | 18 | preset |
| 4 | 22 | pwrite | | 14 | 17 | pump_on |
| 5 to 7 | 21 to 19 | paddr[2:0] | | 15 | 16 | lock |
| 8 to 15 | 18 to 11 | pwdata[7:0] | | 16 to 19 | 15 to 12 | select_even[3:0] |
| 16 | 10 | lclk | | 20 to 23 | 11 to 8 | select_odd[3:0] |
| 17 | 9 | ref_lost | | 24 to 31 | 7 to 0 | weight[7:0] |
| 18 | 8 | late | |  |  |  |
| 19 to 22 | 7 to 4 | guard[3:0] | |  |  |  |
| 23 | 3 | mon_early | |  |  |  |
| 24 | 2 | mon_late | |  |  |  |
| 25 | 1 | rail_low | |  |  |  |
| 26 | 0 | rail_high | |  |  |  |

## Verification

The Icarus testbench benches/logic/ulutaps_control_tb.sv closes the search around a behavioural line, D(c) = D0 · 45/(45 − 2c), with `late` and the guard taken from each tap's delay modulo T and the monitor from the tracked error against a ±10 ps window. After a code change the model reads the wrong way for 1.75 lclk cycles, so a search that samples too early fails. It prints one line for each case and `failures = N`, and exits non-zero on any failure. Its cases cover reset with no unknown output, a normal lock, an alias from below, start codes above the target, stops at 2T and 3T, references at 2.0 and 5.0 GHz, loss of the reference, 15 and 16 monitor flags, rail flags, guard glitches, cal_fail and its release, a tie of late samples, and all 64 interpolator codes.

The smoke deck benches/logic/smoke.sp runs the shared library in ngspice with a line that always reads early. The code must leave start code 2 at 29 ns, step every 7 cycles (14 ns), restart at code 0 after 15 and end in cal_fail at 435 ns. Each event has a 1 ns window, so a wrong answer is a failed measure.

The reset test benches/logic/ulutaps_logic_reset_tb.sv starts `ulutaps_logic` with no initial value anywhere, `presetn` unknown and both clocks running (pclk 100 MHz, lclk 337.6 MHz). It asserts `presetn` at 23.7 ns and releases it at 251.3 ns, then runs a host start-up, a lost reference with lclk stopped, a restart, icode steps and a second reset with both clocks running, while a fixed-seed LFSR drives the sampler outputs. One picosecond after every edge of either clock from the first assertion it checks all 32 output bits for X or Z, and it prints `reset_unknowns = N`, the number of edges with any unknown output. The logic bench (benches/logic.py) compiles and runs it in Icarus for the row logic_reset, and fails when Icarus is missing, the compile fails or the count is not printed. The run checks 1255 pclk and 3986 lclk edges and gives 0. A copy with the reset taken off one flip-flop of the crossing word or of lock_cycles gives a nonzero count (tests/test_logic.py).

The testbench benches/logic/ulutaps_logic_tb.sv drives the whole logic through the bus with a line that reads early below code 5. Its 13 cases cover the reset values, masks of the writable fields, `updating`, a search and lock read through status and code, loss_of_lock set by monitor flags, by a rail flag and by a lost reference and cleared by writing 1, monitor_count with its clear on read and its saturation, restart, cal_fail, disable, and icode written back to back across a sector boundary (31 and 32) with pclk slower and faster than lclk, where every word that lclk receives must be one that was written. It is compiled with the macro ULUTAPS_METASTABILITY, under which `ulutaps_sync` takes a bit that moved in the last eighth of a clock period before an edge with its old or its new value, chosen by `$urandom`. A crossing that relies on several bits arriving on the same edge then fails in zero-delay simulation. With icode passed bit by bit through plain synchronisers, cases r10 and r13 receive words that were never written. The clock periods are chosen so that write edges drift across the lclk period, since a fixed phase would never meet the window.

```
make logic
iverilog -g2012 -Wall -Wno-timescale -o build/logic/ulutaps_control_tb.vvp -s ulutaps_control_tb \
    rtl/ulutaps_control.sv benches/logic/ulutaps_control_tb.sv
vvp -n build/logic/ulutaps_control_tb.vvp
iverilog -g2012 -Wall -Wno-timescale -DULUTAPS_METASTABILITY -o build/logic/ulutaps_logic_tb.vvp \
    -s ulutaps_logic_tb rtl/ulutaps_control.sv rtl/ulutaps_sync.sv rtl/ulutaps_reset_sync.sv \
    rtl/ulutaps_word_sync.sv rtl/ulutaps_registers.sv rtl/ulutaps_logic.sv benches/logic/ulutaps_logic_tb.sv
vvp -n build/logic/ulutaps_logic_tb.vvp
ngspice -b benches/logic/smoke.sp        # from the project root
PYTHONPATH=. python3 benches/logic.py   # reset test of ulutaps_logic
python3 -m pytest -q tests/test_logic.py
```

Synthesised by yosys (read_slang, synth, then mapped to the ASAP7 RVT TT libraries), the module takes 330 cells, 71 of them DFFASRHQNx1 flip-flops, with 46 µm² of cell area as the liberty files count it.

Mapped the same way, `ulutaps_logic` takes 885 cells, 225 of them flip-flops, with 136 µm² of cell area.

## Logic bench around the model

The logic bench (benches/logic.py, with its code in ulutaps/logic_bench.py) runs the whole logic, build/logic/ulutaps_logic.so, through d_cosim in a loop with the behavioural model, and reaches it only as the host does, through the bus. After the reset test it fits the model at the typical corner with the model's own fitting functions (the line at the preset and at three more supplies through the regulator, the regulator, the pump and the filter), at 25 °C only, since no case ramps the temperature. Each case is then one transient of the Verilog-A line, regulator and pump with the logic.

One d_source file drives pclk (100 MHz), the APB signals, lclk (the reference over 8) and `ref_lost`, which rises 5 ns after the reference stops and falls 1 ns after it returns. Bus signals move on the falling edge of pclk. The host writes its settings and then reads status and code in turn on every free bus cycle, so each run leaves a register trace with a read every 20 ns. `eprvcd` writes the logic's outputs, and prdata is read in the middle of each access phase.

The expected outcome of every search comes from the search rules applied to the fitted line's delays with vctrl at the preset, at the rate's own regulator load: tap 8 reads late when its delay modulo T is under T/2, and the guard reads taps 2, 3, 5 and 6. Each case therefore knows the code that must be held and the exact order of codes on the line.

| Case | Reference | Checked |
|---|---|---|
| cold_2.5g_code0, cold_4g_code0 | 2.5, 4.0 GHz | codes in the order the rules give, lock rising once on the held code, status lock without cal_fail, the code register, tap 8 within T/8 of one period, loss_of_lock never set |
| cold_2.5g_above, cold_4g_above | 2.5, 4.0 GHz | the same from start_code two above the held code: the codes run out and the search restarts from code 0 |
| cal_fail_2g, cal_fail_5g | 2.0, 5.0 GHz | cal_fail set and searching clear at the end, lock never high and never read |
| cal_fail_slow, cal_fail_fast | 0.9/D(15) and 1.1/D(0) at the preset | the same, where the fitted line holds no code, with the codes in the order the rules give |
| ref_lost_4g_to_2.5g, ref_lost_2.5g_to_4g | stopped 150 ns while locked | lock low as `ref_lost` rises, status reading `ref_lost` and loss_of_lock meanwhile, loss_of_lock held until written 1, a new search from code 0 locking on the other rate's code |
| icode_steps_4g | 4.0 GHz, locked | icode written 31, 32, 63, 0 at 60 ns spacing and then back to back: every state of the selects and weights decodes to a code written, in order, and lock holds |
| rail_high_4g, rail_low_2.5g | locked | 1 ns of charge moves vctrl by 0.8 vdd: lock falls within 10 lclk cycles, status reads the rail bit and loss_of_lock, the search restarts from code 0 and locks again on the same code |
| writes_searching_2.5g | 2.5 GHz, searching | start_code, lock_cycles (120), icode (21) and control written and read back during the search: the codes keep their order, lock comes at least 120 lclk cycles after tracking begins, the interpolator takes code 21 and `updating` clears |

The bench prints `case NAME: pass` or `case NAME: FAIL (reasons)` for each case, then `failed_cases`, `unlisted_failures` (the failed cases that signoff/pending does not list as logic-miss-NAME) for the row logic_bench, and the CPU seconds of the cases and of the whole bench. A simulation that fails, a missing library, VCD or status read, or an unreadable output ends it with a non-zero exit.

At tt the fitted line reaches from about 1.45 to 6.3 GHz with vctrl at the preset, so at 2.0 and 5.0 GHz the search holds a code and the loop locks, as the rules require, and cal_fail_2g and cal_fail_5g fail. They are listed misses, and cal_fail_slow and cal_fail_fast show cal_fail at references the line cannot hold. With the planted fault tests/faults/logic_search_first_late.patch, a search that stops on its first late reading, nine cases that pass on the design fail. The signoff run of the bench at tt took 995 s of CPU, of which the fourteen model transients took 1.4 s and the block fits nearly all the rest.

```
make logic model
signoff sim signoff/ulutaps.toml logic --out build/logic_bench
python3 -m pytest -q tests/test_logic_bench.py
```
