monitor_stage: early and late clock offsets from tap 0 at the held code, locked at 4 GHz
.param res_scale=1 cap_scale=1 wire_scale=1
.param fref=4e9
.param period={1/fref}
* The control block finds the held code and the locked vreg and alters both.
.param code=0
.param vline=0.5
* code_step=1 holds the code above the held one, locked at its own vreg.
.param code_step=0
.param ramp=100p
.param start={8*period}
.csparam period={period}
.csparam start={start}
.csparam supply={vdd}
.csparam code_step={code_step}

* SUPPLIES
* The supplies ramp from zero and the run starts with uic, since this bench
* finds no operating point. The monitor has its own vdd and vreg sources for
* its current figures.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vreg vreg 0 pwl(0 0 {ramp} {vline})
vdd_monitor vdd_monitor 0 pwl(0 0 {ramp} {vdd})
vreg_monitor vreg_monitor 0 pwl(0 0 {ramp} {vline})

* REFERENCE
vsource source 0 pulse(0 {vdd} {2*ramp} 15p 15p {period/2-15p} {period})
rsource source ref_in 50
xbuffer 0 vdd ref_in ref BUFx4_ASAP7_75t_R
xreference ref ref_vdd inp inn vdd vreg 0 reference_buffer
cload_ref_vdd ref_vdd 0 {3f*cap_scale}
cwire_inp inp 0 {0.15f*cap_scale*wire_scale}
cwire_inn inn 0 {0.15f*cap_scale*wire_scale}

* HELD CODE
vcode3 code_source3 0 pwl(0 0 {ramp} {vdd*(floor(code/8) - 2*floor(code/16))})
vcode2 code_source2 0 pwl(0 0 {ramp} {vdd*(floor(code/4) - 2*floor(code/8))})
vcode1 code_source1 0 pwl(0 0 {ramp} {vdd*(floor(code/2) - 2*floor(code/4))})
vcode0 code_source0 0 pwl(0 0 {ramp} {vdd*(code - 2*floor(code/2))})
rcode3 code_source3 code3 200
rcode2 code_source2 code2 200
rcode1 code_source1 code1 200
rcode0 code_source0 code0 200
xcode_on3 0 vdd code3 on3 INVx2_ASAP7_75t_R
xcode_off3 0 vdd on3 off3 INVx2_ASAP7_75t_R
xcode_on2 0 vdd code2 on2 INVx2_ASAP7_75t_R
xcode_off2 0 vdd on2 off2 INVx2_ASAP7_75t_R
xcode_on1 0 vdd code1 on1 INVx2_ASAP7_75t_R
xcode_off1 0 vdd on1 off1 INVx2_ASAP7_75t_R
xcode_on0 0 vdd code0 on0 INVx2_ASAP7_75t_R
xcode_off0 0 vdd on0 off0 INVx2_ASAP7_75t_R
cwire_on3 on3 0 {1f*cap_scale*wire_scale}
cwire_off3 off3 0 {1f*cap_scale*wire_scale}
cwire_on2 on2 0 {1f*cap_scale*wire_scale}
cwire_off2 off2 0 {1f*cap_scale*wire_scale}
cwire_on1 on1 0 {1f*cap_scale*wire_scale}
cwire_off1 off1 0 {1f*cap_scale*wire_scale}
cwire_on0 on0 0 {1f*cap_scale*wire_scale}
cwire_off0 off0 0 {1f*cap_scale*wire_scale}

* LINE HEAD
* Tap 0 carries stage 1, its shifter and the dummy multiplexer, as in the
* phase generator. Tap 1 carries stage 2, a shifter and two multiplexer
* inputs, for the stage delay.
xstage0 inp inn tap_p0 tap_n0 off3 off2 off1 off0 on3 on2 on1 on0 vreg 0 delay_stage
xstage1 tap_p0 tap_n0 tap_p1 tap_n1 off3 off2 off1 off0 on3 on2 on1 on0 vreg 0 delay_stage
xstage2 tap_p1 tap_n1 tap_p2 tap_n2 off3 off2 off1 off0 on3 on2 on1 on0 vreg 0 delay_stage
cdummy_p tap_p2 0 {6f*cap_scale}
cdummy_n tap_n2 0 {6f*cap_scale}
xmux_tap0_dummy tap_n0 tap_p0 0 0 0 0 0 0 dummy_tap0 vreg vdd 0 phase_mux
xmux_tap1 tap_p1 0 0 0 0 0 0 0 dummy_tap1 vreg vdd 0 phase_mux
xmux_tap1_dummy tap_n1 0 0 0 0 0 0 0 dummy_tap1_b vreg vdd 0 phase_mux
xshift1 tap_p1 tap_n1 shifted1 shifted_b1 vdd 0 level_shifter

* MONITOR UNDER TEST
* The loop puts no wire load on the monitor clocks beyond the cell's own.
xmonitor inp inn early late off3 off2 off1 off0 on3 on2 on1 on0 vreg_monitor vdd_monitor 0 monitor_stage

* TAP 0 CLOCK BRANCH
* clock_ls carries 1 fF in the phase generator and 1 fF at the top level.
xshift0 tap_p0 tap_n0 shifted0 shifted_b0 vdd 0 level_shifter
xfirst0 0 vdd shifted0 first0 INVx3_ASAP7_75t_R
xfirst_b0 0 vdd shifted_b0 first_b0 INVx3_ASAP7_75t_R
xdetector_ref 0 vdd first0 pd_ref INVx3_ASAP7_75t_R
xdetector_dummy_b0 0 vdd first_b0 detector_dummy_b0 INVx3_ASAP7_75t_R
xclock 0 vdd first0 clock_ls INVx4_ASAP7_75t_R
xclock_b 0 vdd first_b0 clock_ls_b INVx4_ASAP7_75t_R
cwire_first0 first0 0 {0.15f*cap_scale*wire_scale}
cwire_first_b0 first_b0 0 {0.15f*cap_scale*wire_scale}
cwire_pd_ref pd_ref 0 {1f*cap_scale*wire_scale}
cwire_clock_ls clock_ls 0 {2f*cap_scale*wire_scale}
cwire_clock_ls_b clock_ls_b 0 {1f*cap_scale*wire_scale}
cload_pd_ref pd_ref 0 {1f*cap_scale}

* SAMPLER CLOCK LOADS
* Tap 0 clocks the late and four guard samplers, and each monitor clock one.
* Their data inputs are held, since only the clock load matters here.
xlate clock_ls vdd 0 late_q late_qb vdd 0 sampler
xguard0 clock_ls vdd 0 guard_q0 guard_qb0 vdd 0 sampler
xguard1 clock_ls vdd 0 guard_q1 guard_qb1 vdd 0 sampler
xguard2 clock_ls vdd 0 guard_q2 guard_qb2 vdd 0 sampler
xguard3 clock_ls vdd 0 guard_q3 guard_qb3 vdd 0 sampler
xmonitor_early early vdd 0 early_q early_qb vdd 0 sampler
xmonitor_late late vdd 0 late_mon_q late_mon_qb vdd 0 sampler

.options method=trap
.tran 0.5p {start+2*period} 0 1p uic

.control
let target = period/8
let half = supply/2
let preset = 0.5

* HELD CODE
* The search holds the first code that reads late at the preset, that is the
* first whose stage delay at the preset reaches T/8 (codes are monotonic).
set low = -1
set high = 15
set high_delay = 0
while $high - $low > 1
  let try = floor(($low + $high)/2)
  alterparam code = $&try
  alterparam vline = $&preset
  reset
  run
  let line_half = preset/2
  meas tran tap0_rise when v(tap_p0)=$&line_half rise=1 td=$&start
  meas tran tap1_rise when v(tap_p1)=$&line_half rise=1 td=$&tap0_rise
  meas tran tap0_fall when v(tap_p0)=$&line_half fall=1 td=$&tap0_rise
  meas tran tap1_fall when v(tap_p1)=$&line_half fall=1 td=$&tap0_fall
  let delay = 0.5*(tap1_rise - tap0_rise + tap1_fall - tap0_fall)
  echo "search: code $&try, stage delay $&delay at the preset"
  if delay >= target
    set high = "$&try"
    set high_delay = "$&delay"
  else
    set low = "$&try"
  end
  destroy all
end
let held = $high + code_step

* LOCKED VREG
* Secant steps on vreg until the stage delay is T/8 within 0.1 ps, as the
* analog loop holds it.
* The first step assumes the stage delay falls by 3.3 % for every 10 mV of vreg,
* as it does near the preset at all three corners.
set line_old = "$&preset"
set delay_old = $high_delay
let next = preset + 0.05
if code_step > 0
  set delay_old = 0
end
if $delay_old > 0
  let next = preset + (1 - target/$delay_old)/3.3
end
set line_new = "$&next"
set steps = 0
while $steps < 8
  alterparam code = $&held
  alterparam vline = $line_new
  reset
  run
  let line_half = $line_new/2
  meas tran tap0_rise when v(tap_p0)=$&line_half rise=1 td=$&start
  meas tran tap1_rise when v(tap_p1)=$&line_half rise=1 td=$&tap0_rise
  meas tran tap0_fall when v(tap_p0)=$&line_half fall=1 td=$&tap0_rise
  meas tran tap1_fall when v(tap_p1)=$&line_half fall=1 td=$&tap0_fall
  let delay = 0.5*(tap1_rise - tap0_rise + tap1_fall - tap0_fall)
  echo "trim: code $&held, vreg $line_new, stage delay $&delay"
  if abs(delay - target) < 0.1e-12
    break
  end
  if $delay_old = 0
    let next = $line_new + 0.05
  else
    let next = $line_new + (target - delay)*($line_new - $line_old)/(delay - $delay_old)
  end
  if next < 0.35
    let next = 0.35
  end
  if next > 0.8
    let next = 0.8
  end
  set line_old = $line_new
  set delay_old = "$&delay"
  set line_new = "$&next"
  let step_count = $steps + 1
  set steps = "$&step_count"
  destroy all
end
if abs(delay - target) >= 0.1e-12
  echo "trim did not converge"
  quit 1
end

* CLOCK OFFSETS, one cycle after settling
meas tran tap_rise when v(clock_ls)=$&half rise=1 td=$&start
let before_rise = tap_rise - period/2
meas tran early_rise when v(early)=$&half rise=1 td=$&before_rise
meas tran late_rise when v(late)=$&half rise=1 td=$&before_rise
meas tran tap_fall when v(clock_ls)=$&half fall=1 td=$&tap_rise
let before_fall = tap_fall - period/2
meas tran early_fall when v(early)=$&half fall=1 td=$&before_fall
meas tran late_fall when v(late)=$&half fall=1 td=$&before_fall

* LINE-SIDE OFFSETS
let line_before = tap0_rise - period/2
meas tran early_line_rise when v(xmonitor.early_p)=$&line_half rise=1 td=$&line_before
meas tran late_line_rise when v(xmonitor.late_p)=$&line_half rise=1 td=$&line_before
let line_before = tap0_fall - period/2
meas tran early_line_fall when v(xmonitor.early_p)=$&line_half fall=1 td=$&line_before
meas tran late_line_fall when v(xmonitor.late_p)=$&line_half fall=1 td=$&line_before

* MONITOR CURRENT, two cycles
let stop = start + 2*period
meas tran vreg_average avg i(vreg_monitor) from=$&start to=$&stop
meas tran vdd_average avg i(vdd_monitor) from=$&start to=$&stop

let early_lead_rise_ps = 1e12*(tap_rise - early_rise)
let early_lead_fall_ps = 1e12*(tap_fall - early_fall)
let late_lag_rise_ps = 1e12*(late_rise - tap_rise)
let late_lag_fall_ps = 1e12*(late_fall - tap_fall)
let early_lead_line_rise_ps = 1e12*(tap0_rise - early_line_rise)
let early_lead_line_fall_ps = 1e12*(tap0_fall - early_line_fall)
let late_lag_line_rise_ps = 1e12*(late_line_rise - tap0_rise)
let late_lag_line_fall_ps = 1e12*(late_line_fall - tap0_fall)
let stage_delay_ps = 1e12*delay
let vreg_lock = $line_new
let vreg_ua = -1e6*vreg_average
let vdd_ua = -1e6*vdd_average
echo "held_code = $&held"
echo "vreg_lock = $&vreg_lock"
echo "stage_delay_ps = $&stage_delay_ps"
echo "early_lead_rise_ps = $&early_lead_rise_ps"
echo "early_lead_fall_ps = $&early_lead_fall_ps"
echo "late_lag_rise_ps = $&late_lag_rise_ps"
echo "late_lag_fall_ps = $&late_lag_fall_ps"
echo "early_lead_line_rise_ps = $&early_lead_line_rise_ps"
echo "early_lead_line_fall_ps = $&early_lead_line_fall_ps"
echo "late_lag_line_rise_ps = $&late_lag_line_rise_ps"
echo "late_lag_line_fall_ps = $&late_lag_line_fall_ps"
echo "vreg_ua = $&vreg_ua"
echo "vdd_ua = $&vdd_ua"
.endc
.end
