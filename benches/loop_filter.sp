loop_filter: capacitance against code, preset settling and release step, leakage hold
.param res_scale=1 cap_scale=1 wire_scale=1
.param icharge=10u
.options klu method=trap

vdd vdd 0 {vdd}

* PRESET DRIVERS
* preset_on is high from the start and released at 2 ns; preset_late rises at 1 ns.
vpre_on pre_on_src 0 pwl(0 {vdd} 2n {vdd} 2.015n 0)
rpre_on pre_on_src pre_on_in 100
xpre_on0 0 vdd pre_on_in pre_on_mid INVx1_ASAP7_75t_R
xpre_on1 0 vdd pre_on_mid preset_on INVx1_ASAP7_75t_R
vpre_late pre_late_src 0 pwl(0 0 1n 0 1.015n {vdd})
rpre_late pre_late_src pre_late_in 100
xpre_late0 0 vdd pre_late_in pre_late_mid INVx1_ASAP7_75t_R
xpre_late1 0 vdd pre_late_mid preset_late INVx1_ASAP7_75t_R

* CAPACITANCE AT CODES 0, 5, 10 AND 15
* Preset to mid, released at 2 ns, then a 10 uA step from 3 ns; CL = I*dt/dV from 0.35 V to 0.40 V.
xladder0 vdd 0 low0 mid0 high0 rail_ladder
xfilter0 vctrl0 0 0 0 0 preset_on mid0 vdd 0 loop_filter
icl0 0 vctrl0 pwl(0 0 3n 0 3.01n {icharge})
xladder5 vdd 0 low5 mid5 high5 rail_ladder
xfilter5 vctrl5 0 vdd 0 vdd preset_on mid5 vdd 0 loop_filter
icl5 0 vctrl5 pwl(0 0 3n 0 3.01n {icharge})
xladder10 vdd 0 low10 mid10 high10 rail_ladder
xfilter10 vctrl10 vdd 0 vdd 0 preset_on mid10 vdd 0 loop_filter
icl10 0 vctrl10 pwl(0 0 3n 0 3.01n {icharge})
xladder15 vdd 0 low15 mid15 high15 rail_ladder
xfilter15 vctrl15 vdd vdd vdd vdd preset_on mid15 vdd 0 loop_filter
icl15 0 vctrl15 pwl(0 0 3n 0 3.01n {icharge})

* PRESET SETTLING
* Code 15 (largest CL, most charge shared with the ladder), vctrl starting at 0.1 V, preset at 1 ns.
xladder_settle vdd 0 low_settle mid_settle high_settle rail_ladder
xfilter_settle vctrl_settle vdd vdd vdd vdd preset_late mid_settle vdd 0 loop_filter
.ic v(vctrl_settle)=0.1

* LEAKAGE HOLD
* Code 0 (every bit off, smallest CL): after release, 1.2 ns of 10 uA lifts vctrl about 50 mV above
* the voltage at which the bits turned off, so each off switch and the preset gate see that drop.
xladder_hold vdd 0 low_hold mid_hold high_hold rail_ladder
xfilter_hold vctrl_hold 0 0 0 0 preset_on mid_hold vdd 0 loop_filter
ihold 0 vctrl_hold pwl(0 0 3n 0 3.01n {icharge} 4.2n {icharge} 4.21n 0)

.control
tran 1p 112n 0 5p

* CAPACITANCE
meas tran t0_low when v(vctrl0)=0.35 rise=1
meas tran t0_high when v(vctrl0)=0.40 rise=1
meas tran t5_low when v(vctrl5)=0.35 rise=1
meas tran t5_high when v(vctrl5)=0.40 rise=1
meas tran t10_low when v(vctrl10)=0.35 rise=1
meas tran t10_high when v(vctrl10)=0.40 rise=1
meas tran t15_low when v(vctrl15)=0.35 rise=1
meas tran t15_high when v(vctrl15)=0.40 rise=1
let cl0_ff = 10u*(t0_high - t0_low)/0.05*1e15
let cl5_ff = 10u*(t5_high - t5_low)/0.05*1e15
let cl10_ff = 10u*(t10_high - t10_low)/0.05*1e15
let cl15_ff = 10u*(t15_high - t15_low)/0.05*1e15
let cl_ratio = cl15_ff/cl0_ff
print cl0_ff cl5_ff cl10_ff cl15_ff cl_ratio

* RELEASE STEP
meas tran held0 avg v(vctrl0) from=1.5n to=1.95n
meas tran free0 avg v(vctrl0) from=2.5n to=2.95n
meas tran held15 avg v(vctrl15) from=1.5n to=1.95n
meas tran free15 avg v(vctrl15) from=2.5n to=2.95n
let release_step0_mv = (free0 - held0)*1e3
let release_step15_mv = (free15 - held15)*1e3
print release_step0_mv release_step15_mv

* PRESET SETTLING
meas tran mid_ref find v(mid0) at=1.9n
let settle_error = abs(v(vctrl_settle) - mid_ref)
meas tran settled when settle_error=2m cross=last from=1n to=110n
let preset_settle_ns = (settled - 1n)*1e9
let mid_share = mid_ref/v(vdd)[0]
print preset_settle_ns mid_share

* LEAKAGE HOLD
meas tran hold_start find v(vctrl_hold) at=10n
meas tran hold_end find v(vctrl_hold) at=110n
meas tran hold_mid find v(mid_hold) at=110n
let hold_lift_mv = (hold_start - hold_mid)*1e3
let hold_drift_mv = (hold_end - hold_start)*1e3
print hold_lift_mv hold_drift_mv
.endc
.end
