loop_filter: capacitance against code, fit to the line delay, switch time constants, preset, code step and leakage hold
.param res_scale=1 cap_scale=1 wire_scale=1
.param hold_move=60m
.options klu method=trap

vdd vdd 0 {vdd}

* PRESET DRIVERS
* preset_on falls at 2 ns, preset_late rises at 1 ns, preset_step falls at 7 ns.
vpre_on pre_on_src 0 pwl(0 {vdd} 2n {vdd} 2.015n 0)
rpre_on pre_on_src pre_on_in 100
xpre_on0 0 vdd pre_on_in pre_on_mid INVx1_ASAP7_75t_R
xpre_on1 0 vdd pre_on_mid preset_on INVx1_ASAP7_75t_R
vpre_late pre_late_src 0 pwl(0 0 1n 0 1.015n {vdd})
rpre_late pre_late_src pre_late_in 100
xpre_late0 0 vdd pre_late_in pre_late_mid INVx1_ASAP7_75t_R
xpre_late1 0 vdd pre_late_mid preset_late INVx1_ASAP7_75t_R
vpre_step pre_step_src 0 pwl(0 {vdd} 7n {vdd} 7.015n 0)
rpre_step pre_step_src pre_step_in 100
xpre_step0 0 vdd pre_step_in pre_step_mid INVx1_ASAP7_75t_R
xpre_step1 0 vdd pre_step_mid preset_step INVx1_ASAP7_75t_R

* CODE STEP DRIVERS
* One search step, code 7 to code 8 at 3 ns: bit 3 rises while bits 2 to 0 fall.
vstep step_src 0 pwl(0 0 3n 0 3.015n {vdd})
rstep step_src step_in 100
xstep0 0 vdd step_in step_b INVx1_ASAP7_75t_R
xstep1 0 vdd step_b step_high INVx2_ASAP7_75t_R
xstep2 0 vdd step_in step_low INVx4_ASAP7_75t_R

* CAPACITANCE
* Preset to mid, released at 2 ns, then 5 uA from 3 ns; CL = I*dt/dV over 15 to 55 mV of rise.
* Codes 7 and 13 complete the set from which each bit's capacitance is taken.
xladder0 vdd 0 low0 mid0 high0 rail_ladder
xfilter0 vctrl0 0 0 0 0 preset_on mid0 vdd 0 loop_filter
icl0 0 vctrl0 pwl(0 0 3n 0 3.01n 5u)
xladder5 vdd 0 low5 mid5 high5 rail_ladder
xfilter5 vctrl5 0 vdd 0 vdd preset_on mid5 vdd 0 loop_filter
icl5 0 vctrl5 pwl(0 0 3n 0 3.01n 5u)
xladder7 vdd 0 low7 mid7 high7 rail_ladder
xfilter7 vctrl7 0 vdd vdd vdd preset_on mid7 vdd 0 loop_filter
icl7 0 vctrl7 pwl(0 0 3n 0 3.01n 5u)
xladder10 vdd 0 low10 mid10 high10 rail_ladder
xfilter10 vctrl10 vdd 0 vdd 0 preset_on mid10 vdd 0 loop_filter
icl10 0 vctrl10 pwl(0 0 3n 0 3.01n 5u)
xladder11 vdd 0 low11 mid11 high11 rail_ladder
xfilter11 vctrl11 vdd 0 vdd vdd preset_on mid11 vdd 0 loop_filter
icl11 0 vctrl11 pwl(0 0 3n 0 3.01n 5u)
xladder13 vdd 0 low13 mid13 high13 rail_ladder
xfilter13 vctrl13 vdd vdd 0 vdd preset_on mid13 vdd 0 loop_filter
icl13 0 vctrl13 pwl(0 0 3n 0 3.01n 5u)
xladder14 vdd 0 low14 mid14 high14 rail_ladder
xfilter14 vctrl14 vdd vdd vdd 0 preset_on mid14 vdd 0 loop_filter
icl14 0 vctrl14 pwl(0 0 3n 0 3.01n 5u)
xladder15 vdd 0 low15 mid15 high15 rail_ladder
xfilter15 vctrl15 vdd vdd vdd vdd preset_on mid15 vdd 0 loop_filter
icl15 0 vctrl15 pwl(0 0 3n 0 3.01n 5u)

* PRESET SETTLING
* Code 15 (largest CL), vctrl starting at 0.1 V, preset at 1 ns, each filter on its own preset cell as in the
* product; the reference cell carries no load.
xpreset_ref vdd 0 mid_ref preset_reference
xpreset_settle vdd 0 mid_settle preset_reference
xfilter_settle vctrl_settle vdd vdd vdd vdd preset_late mid_settle vdd 0 loop_filter
.ic v(vctrl_settle)=0.1

* CODE STEP UNDER PRESET
* The step is released 4 ns after the code change (two lclk cycles at 4 GHz) and compared with code 8 held throughout.
xpreset_step vdd 0 mid_step preset_reference
xfilter_step vctrl_step step_high step_low step_low step_low preset_step mid_step vdd 0 loop_filter
xpreset_held vdd 0 mid_held preset_reference
xfilter_held vctrl_held vdd 0 0 0 preset_step mid_held vdd 0 loop_filter

* LEAKAGE HOLD
* After release, 0.5 ns of current moves vctrl by about hold_move, down for codes 0, 7, 11, 13 and 14 and up for
* code 0 (lift0); then 100 ns with no current. The pulse is sized from the nominal CL of each code.
xladder_hold0 vdd 0 low_hold0 mid_hold0 high_hold0 rail_ladder
xfilter_hold0 vhold0 0 0 0 0 preset_on mid_hold0 vdd 0 loop_filter
ihold0 vhold0 0 pwl(0 0 3n 0 3.01n {hold_move*54f*cap_scale/0.5n} 3.5n {hold_move*54f*cap_scale/0.5n} 3.51n 0)
xladder_hold7 vdd 0 low_hold7 mid_hold7 high_hold7 rail_ladder
xfilter_hold7 vhold7 0 vdd vdd vdd preset_on mid_hold7 vdd 0 loop_filter
ihold7 vhold7 0 pwl(0 0 3n 0 3.01n {hold_move*94f*cap_scale/0.5n} 3.5n {hold_move*94f*cap_scale/0.5n} 3.51n 0)
xladder_hold11 vdd 0 low_hold11 mid_hold11 high_hold11 rail_ladder
xfilter_hold11 vhold11 vdd 0 vdd vdd preset_on mid_hold11 vdd 0 loop_filter
ihold11 vhold11 0 pwl(0 0 3n 0 3.01n {hold_move*145f*cap_scale/0.5n} 3.5n {hold_move*145f*cap_scale/0.5n} 3.51n 0)
xladder_hold13 vdd 0 low_hold13 mid_hold13 high_hold13 rail_ladder
xfilter_hold13 vhold13 vdd vdd 0 vdd preset_on mid_hold13 vdd 0 loop_filter
ihold13 vhold13 0 pwl(0 0 3n 0 3.01n {hold_move*203f*cap_scale/0.5n} 3.5n {hold_move*203f*cap_scale/0.5n} 3.51n 0)
xladder_hold14 vdd 0 low_hold14 mid_hold14 high_hold14 rail_ladder
xfilter_hold14 vhold14 vdd vdd vdd 0 preset_on mid_hold14 vdd 0 loop_filter
ihold14 vhold14 0 pwl(0 0 3n 0 3.01n {hold_move*233f*cap_scale/0.5n} 3.5n {hold_move*233f*cap_scale/0.5n} 3.51n 0)
xladder_lift0 vdd 0 low_lift0 mid_lift0 high_lift0 rail_ladder
xfilter_lift0 vlift0 0 0 0 0 preset_on mid_lift0 vdd 0 loop_filter
ilift0 0 vlift0 pwl(0 0 3n 0 3.01n {hold_move*54f*cap_scale/0.5n} 3.5n {hold_move*54f*cap_scale/0.5n} 3.51n 0)

.control
tran 1p 105n 0 5p

* CAPACITANCE
meas tran start0 find v(vctrl0) at=2.9n
let low0 = start0 + 0.015
let high0 = start0 + 0.055
meas tran t_low0 when v(vctrl0)=$&low0 rise=1
meas tran t_high0 when v(vctrl0)=$&high0 rise=1
let filter_code0_ff = 5u*(t_high0 - t_low0)/0.04*1e15
meas tran start5 find v(vctrl5) at=2.9n
let low5 = start5 + 0.015
let high5 = start5 + 0.055
meas tran t_low5 when v(vctrl5)=$&low5 rise=1
meas tran t_high5 when v(vctrl5)=$&high5 rise=1
let filter_code5_ff = 5u*(t_high5 - t_low5)/0.04*1e15
meas tran start7 find v(vctrl7) at=2.9n
let low7 = start7 + 0.015
let high7 = start7 + 0.055
meas tran t_low7 when v(vctrl7)=$&low7 rise=1
meas tran t_high7 when v(vctrl7)=$&high7 rise=1
let filter_code7_ff = 5u*(t_high7 - t_low7)/0.04*1e15
meas tran start10 find v(vctrl10) at=2.9n
let low10 = start10 + 0.015
let high10 = start10 + 0.055
meas tran t_low10 when v(vctrl10)=$&low10 rise=1
meas tran t_high10 when v(vctrl10)=$&high10 rise=1
let filter_code10_ff = 5u*(t_high10 - t_low10)/0.04*1e15
meas tran start11 find v(vctrl11) at=2.9n
let low11 = start11 + 0.015
let high11 = start11 + 0.055
meas tran t_low11 when v(vctrl11)=$&low11 rise=1
meas tran t_high11 when v(vctrl11)=$&high11 rise=1
let filter_code11_ff = 5u*(t_high11 - t_low11)/0.04*1e15
meas tran start13 find v(vctrl13) at=2.9n
let low13 = start13 + 0.015
let high13 = start13 + 0.055
meas tran t_low13 when v(vctrl13)=$&low13 rise=1
meas tran t_high13 when v(vctrl13)=$&high13 rise=1
let filter_code13_ff = 5u*(t_high13 - t_low13)/0.04*1e15
meas tran start14 find v(vctrl14) at=2.9n
let low14 = start14 + 0.015
let high14 = start14 + 0.055
meas tran t_low14 when v(vctrl14)=$&low14 rise=1
meas tran t_high14 when v(vctrl14)=$&high14 rise=1
let filter_code14_ff = 5u*(t_high14 - t_low14)/0.04*1e15
meas tran start15 find v(vctrl15) at=2.9n
let low15 = start15 + 0.015
let high15 = start15 + 0.055
meas tran t_low15 when v(vctrl15)=$&low15 rise=1
meas tran t_high15 when v(vctrl15)=$&high15 rise=1
let filter_code15_ff = 5u*(t_high15 - t_low15)/0.04*1e15
print filter_code0_ff filter_code5_ff filter_code10_ff filter_code11_ff filter_code14_ff filter_code15_ff
print filter_code7_ff filter_code13_ff

* FIT TO THE LINE DELAY
* Tap 0 to tap 8 delay in ps at tt (line bench, preset vctrl) for codes 0, 5, 10, 11, 14 and 15.
let delay = vector(6)
let delay[0] = 103.6
let delay[1] = 144.8
let delay[2] = 215.4
let delay[3] = 255.7
let delay[4] = 436.7
let delay[5] = 710.9
let load = vector(6)
let load[0] = filter_code0_ff
let load[1] = filter_code5_ff
let load[2] = filter_code10_ff
let load[3] = filter_code11_ff
let load[4] = filter_code14_ff
let load[5] = filter_code15_ff
let ratio = load/delay
let ratio_error = abs(ratio/mean(ratio) - 1)
let fit_error_pct = 100*vecmax(ratio_error)
let fit_ff_per_ps = mean(ratio)
print fit_error_pct fit_ff_per_ps

* SWITCH TIME CONSTANTS
* At code 15 every switch carries the step current; its drop, taken where vctrl passes 0.333 V (vreg 0.6 V),
* gives its resistance. Each bit's capacitance is the elastance it adds: 1/CL(code with the bit low) - 1/CL(15).
meas tran t_top when v(vctrl15)=0.333 rise=1
let drop0 = v(xfilter15.chain1) - v(xfilter15.chain0)
let drop1 = v(xfilter15.chain2) - v(xfilter15.chain1)
let drop2 = v(xfilter15.chain3) - v(xfilter15.chain2)
let drop3 = v(vctrl15) - v(xfilter15.chain3)
meas tran drop0_v find drop0 at=$&t_top
meas tran drop1_v find drop1 at=$&t_top
meas tran drop2_v find drop2 at=$&t_top
meas tran drop3_v find drop3 at=$&t_top
let switch0_rc_ps = drop0_v/5u/(1/filter_code14_ff - 1/filter_code15_ff)*1e-3
let switch1_rc_ps = drop1_v/5u/(1/filter_code13_ff - 1/filter_code15_ff)*1e-3
let switch2_rc_ps = drop2_v/5u/(1/filter_code11_ff - 1/filter_code15_ff)*1e-3
let switch3_rc_ps = drop3_v/5u/(1/filter_code7_ff - 1/filter_code15_ff)*1e-3
print switch0_rc_ps switch1_rc_ps switch2_rc_ps switch3_rc_ps

* RELEASE STEP
meas tran held0 avg v(vctrl0) from=1.5n to=1.95n
meas tran free0 avg v(vctrl0) from=2.5n to=2.95n
meas tran held15 avg v(vctrl15) from=1.5n to=1.95n
meas tran free15 avg v(vctrl15) from=2.5n to=2.95n
let release_step0_mv = (free0 - held0)*1e3
let release_step15_mv = (free15 - held15)*1e3
print release_step0_mv release_step15_mv

* PRESET SETTLING
meas tran mid_level find v(mid_ref) at=1n
let settle_error = abs(v(vctrl_settle) - mid_level)
meas tran settled when settle_error=2m cross=last from=1n to=105n
let preset_settle_ns = (settled - 1n)*1e9
let preset_level_mv = mid_level*1e3
print preset_settle_ns preset_level_mv

* CODE STEP UNDER PRESET
let step_error = v(vctrl_step) - v(vctrl_held)
meas tran step_low_v min step_error from=3n to=7n
meas tran step_high_v max step_error from=3n to=7n
meas tran step_left_v avg step_error from=7.5n to=8n
let code_step_peak_mv = max(abs(step_low_v), abs(step_high_v))*1e3
let code_step_left_mv = step_left_v*1e3
print code_step_peak_mv code_step_left_mv

* LEAKAGE HOLD
meas tran before_hold0 find v(vhold0) at=2.9n
meas tran start_hold0 find v(vhold0) at=4.5n
meas tran end_hold0 find v(vhold0) at=104.5n
let hold0_move_mv = (start_hold0 - before_hold0)*1e3
let hold0_drift_mv = (end_hold0 - start_hold0)*1e3
meas tran before_hold7 find v(vhold7) at=2.9n
meas tran start_hold7 find v(vhold7) at=4.5n
meas tran end_hold7 find v(vhold7) at=104.5n
let hold7_move_mv = (start_hold7 - before_hold7)*1e3
let hold7_drift_mv = (end_hold7 - start_hold7)*1e3
meas tran before_hold11 find v(vhold11) at=2.9n
meas tran start_hold11 find v(vhold11) at=4.5n
meas tran end_hold11 find v(vhold11) at=104.5n
let hold11_move_mv = (start_hold11 - before_hold11)*1e3
let hold11_drift_mv = (end_hold11 - start_hold11)*1e3
meas tran before_hold13 find v(vhold13) at=2.9n
meas tran start_hold13 find v(vhold13) at=4.5n
meas tran end_hold13 find v(vhold13) at=104.5n
let hold13_move_mv = (start_hold13 - before_hold13)*1e3
let hold13_drift_mv = (end_hold13 - start_hold13)*1e3
meas tran before_hold14 find v(vhold14) at=2.9n
meas tran start_hold14 find v(vhold14) at=4.5n
meas tran end_hold14 find v(vhold14) at=104.5n
let hold14_move_mv = (start_hold14 - before_hold14)*1e3
let hold14_drift_mv = (end_hold14 - start_hold14)*1e3
meas tran before_lift0 find v(vlift0) at=2.9n
meas tran start_lift0 find v(vlift0) at=4.5n
meas tran end_lift0 find v(vlift0) at=104.5n
let lift0_move_mv = (start_lift0 - before_lift0)*1e3
let lift0_drift_mv = (end_lift0 - start_lift0)*1e3
let worst = vector(6)
let worst[0] = abs(hold0_drift_mv)
let worst[1] = abs(hold7_drift_mv)
let worst[2] = abs(hold11_drift_mv)
let worst[3] = abs(hold13_drift_mv)
let worst[4] = abs(hold14_drift_mv)
let worst[5] = abs(lift0_drift_mv)
let hold_drift_mv = vecmax(worst)
print hold0_move_mv lift0_move_mv
print hold0_drift_mv hold7_drift_mv hold11_drift_mv hold13_drift_mv hold14_drift_mv lift0_drift_mv hold_drift_mv

* CHAIN NODES
* Every chain node of the code 0 holds, whose capacitors all float, stays between the rails.
meas tran low_down min v(xfilter_hold0.chain0) from=2n to=105n
meas tran high_up max v(xfilter_lift0.chain3) from=2n to=105n
let chain_min_mv = low_down*1e3
let chain_max_mv = high_up*1e3
print chain_min_mv chain_max_mv
.endc
.end
