# Logic testbench

## Early sampling went unnoticed

Symptom: with the first counted sample moved two cycles earlier in the RTL (FIRST_SAMPLE = 1), so that samples taken before the line had settled were counted, every case still passed.

Cause: the first line model read the new code's delay at once, so an early sample was as good as a late one.

Fix: after each code change the model reads the wrong way (`late` and the guard inverted) for 1.75 lclk cycles, and case a checks the step length of 7 cycles. A shift by one cycle now fails case a, and a shift by two fails cases a and n2. A shift by one cycle leaves one bad sample of four, which the majority rides out, so only the step length shows it.

Shown by: hand edits of FIRST_SAMPLE and LAST_SAMPLE in a copy of rtl/ulutaps_control.sv under build/work/logic, compiled with `iverilog -g2012 -s ulutaps_control_tb COPY benches/logic/ulutaps_control_tb.sv` and run with `vvp -n`. The same runs showed that the bench catches a search that stops on any late reading (cases b, c, e, f, i, l2), ignores the guard (c2, d, d3, f), drops lock on the 15th or 17th flag (h15, h16), does not clear failures at lock (i), restarts from start_code (c, c2, i), ignores rail_low (i), keeps the early mark across a restart (f, i), takes one failing guard sample as a failure (k) or leaves the interpolator register without reset (rst).

## $isunknown in Icarus 13

Symptom: the unknown-output check counted every lclk edge although all outputs were 0 or 1.

Cause: Icarus 13 returns 1 from `$isunknown` on a concatenation of three or more operands, whatever their values. A single vector or a two-operand concatenation is handled correctly.

Fix: the outputs are gathered into one vector (`all_outputs`) and the check reads that.

## Lock count read short by the trace's rounding

Symptom: in CI on the final cells the case writes_searching_2.5g failed with "lock rose 120 lclk cycles after tracking began, under lock_cycles 120".

Cause: the logic declared lock exactly 120 lclk cycles after pump_on, as it should. The case compared the time between the two edges with 120 lclk periods, but the VCD writes each edge rounded to 1 ps, and the two edges (478.547 and 862.546 ns) came out 383.999 ns apart against 384 ns, so the comparison failed by a picosecond.

Fix: the case counts whole lclk cycles between the edges (`lclk_cycles`, with a test on these two edge times) and compares the count.

Shown by: the edge times read from the case's VCD of that CI run; the case is rerun by the logic bench in CI.
