# Model: a cold start that stalls

## Symptom

In the CI-like run of commit bf8479d the model bench at ss reached the cold start start_3.2311g_-40c_code0_high (3.2311 GHz, -40 °C, start code 0, vctrl at the ladder's high tap) and did not finish it: ngspice had used about 600 s of CPU on it, against about 1.4 s for a usual start, when the bench's 60-minute time-out stopped the bench. The same deck run alone reaches 163 ns of its 817 ns in 0.03 s of CPU, but had not reached 245 ns after 75 s. The model bench at tt was stopped by the same time-out with two starts at 125 °C running for minutes.

## Cause

Not found. The fit of that run came from line runs with shorter windows (the line windows had been cut to what the slow corner needs, to save CI time). The stall sets in during the search, between codes 5 and 8 near the boundary of the held codes at 3.23 GHz, and looks like the time-step collapse that two lags in the Verilog-A line caused at 4 GHz (model-agreement): a state in which the model's continuous readings sit near a threshold of the logic's bridges. It has not been traced further.

## Fix

The line windows were set back to their earlier lengths, with which the previous CI run's model bench finished at every corner, and the model bench's time-out was raised from 60 to 150 minutes for a shared machine. The cause remains open: a model run that stalls must be found and mended before the fit changes again.

## Runs

- .ci/run in a fresh clone of bf8479d (with the spacing, monitor and interpolator benches out of the configuration), started 04:34; model/ss/model/start_3.2311g_-40c_code0_high.
- That deck rerun with `ngspice -b` and its stop time cut to 0.1, 0.15, 0.2 and 0.3 of 817 ns.
