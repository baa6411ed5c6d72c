# Sampler

The sampler is a StrongARM latch with a 16-unit input pair, two minimum inverters on its outputs and a NOR set-reset latch that holds q and qb while the latch precharges.

## The held decision biased the next one

Symptom: with the set-reset latch built of NAND gates driven straight from the StrongARM outputs, the copies at 0.6 V and vdd common mode kept q at 1 through the whole run. The 20 mV steps of either sign and both offset ramps all read as inp above inn, while the copy at 0.35 V worked.

Cause: out_p and out_n each drove one NAND input, and the gate capacitance of those inputs depends on the state the NAND gates hold (the stack node and output sit at different levels on the two sides). The two regenerating nodes therefore carried unequal loads, with the imbalance set by the last decision. At high common mode the input pair pulls its drains to the tail within a few picoseconds, so the input difference is integrated only briefly, and the load imbalance outweighed 20 mV.

Fix: a minimum inverter on each StrongARM output. Both inverters are in the same state during evaluation (inputs high, outputs low), so out_p and out_n see equal loads, and the latch behind them is a NOR pair driven by the inverters. All three common modes now toggle on ±20 mV and flip within one 0.4 mV ramp step of zero on both ramps, at tt, ss and ff.

Shown by: `signoff sim signoff/ulutaps.toml sampler --corner tt` with the NAND version of xschem/sampler.sch. The offset figures of the 0.6 V and vdd copies were empty and their delay figures repeated those of the 0.35 V copy (the failed measures kept their old values), because q never changed.
