# Loop: the transistors' bandwidth from a reference phase step

## Measurement

The held transistor run of the loop bench (ulutaps/in_lock.py) runs in lock for about 2 ns after the pump starts (8 cycles at 4 GHz, 5 at 2.5 GHz). The static error and the power come from the last three of those cycles. Then every later reference edge is delayed by a tenth of a period, and the run goes on for 12 more cycles.

In a DLL the step makes tap 8 early by the step at one edge only. The pump answers that edge, the line gets slower, and tap 8 comes late for a few cycles until the loop has brought the delay back to one period. The error about the baseline of the last three cycles before the step is fitted with a sampled loop:

- d[k+1] = d[k] − Σ c[m] x[k−m], where x is the error, d the line's own delay change and c the correction kernel.
- c has three free taps, since the correction reaches the line over the three cycles after an error (the regulator rings, see model-agreement.md), and an optional return of part of it at a geometric rate (charge moving along the filter's capacitor chain).
- A return slower than 0.9 a cycle is not fitted, because twelve cycles cannot tell it from a baseline that is still drifting. A fit must have a positive gain.

The bandwidth is the −3 dB frequency of the line's tracking H(z) = C(z) / (z − 1 + C(z)). For a first-order loop of gain g it is close to g·Fref/2π, the definition of the model bench's bw_ratio.

The figure is quoted only when the response has the fitted loop's shape:

| Check | Limit |
|---|---|
| rms difference from the fitted response | 15 % of the peak |
| overshoot past the baseline after the peak | the fit's within 10 % of the peak |
| crossings of the baseline beyond the noise floor | at most one more than the fit's |
| peak response | above four times the noise floor (0.5 ps or twice the spread before the step) |
| fitted loop | settles after a step |

Otherwise the bench prints the failed check and reports the shape figures without a bandwidth.

## Results

| Corner, rate | Fast gain (taps) | Return | Net gain | −3 dB | BW/Fref | Peaking | Overshoot, fit | Fit rms |
|---|---|---|---|---|---|---|---|---|
| tt, 4 GHz | 0.41 (−0.006, 0.187, 0.229) | −0.052 at 0.5 a cycle | 0.31 | 612 MHz | 0.153 | 1.4 dB | 28 %, 21 % | 10.3 % |

At ss and 4 GHz (code 2 from 0.262 V, given by hand) the response about a baseline of +4.3 ps was −32.7 at the step's edge, then +4.7, −0.3, 3.4, 3.7, 2.3, 0.2, −1.8, −3.4, −4.5, −5.3, −5.6 and −5.6. The baseline was still moving (loop-lock-point.md), the fit missed the response by 61 % of its peak, and no bandwidth was quoted.

The response at tt and 4 GHz (schematic, ps about the baseline of +0.5 ps) was −25.7 at the step's edge, then −0.9, 3.9, 10.0, 8.2, 4.0, 0.2, −2.0, −2.6, −2.3, −1.7, −1.2 and −1.0. Its peak comes two cycles after the step's edge. The delay of the correction widens the −3 dB band and peaks it, so the −3 dB ratio of 0.153 stands well above g/2π of the fast gain (0.065) and of the net gain (0.049). The model bench's bw_ratio (0.058 to 0.089 at tt over the codes' lock range ends) is a decay rate over 2π, which matches g/2π for a first-order loop. Beside it the comparable transistor figure is the fast gain's 0.065.

The tail after the step does not come back to the baseline within the twelve cycles (−1.0 ps at the end). Part of it is the baseline itself, which still fell by 0.4 ps over the three cycles before the step because this run started 9 ps from lock (loop-lock-point.md).

## Runs

- ss, 4 GHz: the held run through a scratch configuration named in loop-lock-point.md.

- tt, 4 GHz: `ULUTAPS_MODEL_RUNS=1 signoff sim signoff/ulutaps.toml loop --corner tt --at fref=4e9 --out build/runs/loop_tt4`. The bench itself quoted no bandwidth, because its fit then allowed a return of 0.98 a cycle and found a negative net gain. The figures above come from the same waveform (build/runs/loop_tt4/spec/loop/tt_fref_4000000000.0/in_lock/in_lock.txt) analysed with `in_lock.analyse` as now committed.
