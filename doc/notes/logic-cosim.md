# Logic under d_cosim

## 33-bit input lost its top bits

Symptom: a probe module with a 33-bit input, built by `ngspice vlnggen`, showed node 0 (bit 32) on the wrong output bit, and node 1 (bit 31) set bits 31 and 32 together. With ulutaps_cosim built the same way, lclk (bit 32) never reached the logic and every timing measure of the smoke deck failed.

Cause: the Verilator shim shipped with ngspice 45 (scripts/src/verilator_shim.cpp) sets and reads port bits with `1 << n` on an int. A shift by 32 is undefined (x86 masks it to 0), and `1 << 31` is negative, so it sign-extends into the upper half of a 64-bit port. Ports of 32 bits or fewer are not affected.

Fix: the cosim input vector was cut to 32 bits by leaving `restart` out of the wrapper (tied low), since `enable` low restarts the search the same way. The Makefile rule checks that Verilator generated a 32-bit input and a 28-bit output. A patched copy of the shim was tried first and dropped, to keep the build on the tools as installed.

Shown by: `ngspice vlnggen -- --top-module ulutaps_cosim -Wall ulutaps_cosim.v rtl/ulutaps_control.sv` with the 33-bit wrapper, then `ngspice -b benches/logic/smoke.sp` pointed at that library (all seven windowed measures failed). With the 32-bit wrapper all pass.

## Outputs at zero until the first lclk edge

Symptom: with rst_n low from time zero, preset read 0 from 0 to 1.03 ns, the first lclk edge.

Cause: Verilator only runs an asynchronous reset on an edge of the reset input. An input that starts low has no edge, so the flip-flops kept Verilator's zero start until the first clock edge took the reset branch.

Fix: every register now resets to zero, with preset and searching stored inverted, so the zero start is already the preset state. The smoke deck's held check (`t_held_ok`) covers preset, pump_on and lock from 0.1 ns and failed on a build with the old polarity.

## Deck problems met on the way

- ngspice exited with a segmentation fault and no message when an adc_bridge had unequal input and output counts. Fix: equal counts.
- With a `.control` section that runs the transient, the `.meas ... param=` lines printed their value and then `failed` (the measures are evaluated twice, and the second pass cannot rewrite the line). Fix: the control section only sets `num_threads=1`, and the netlist's `.tran` runs in batch mode.
