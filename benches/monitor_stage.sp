monitor_stage: early and late clock offsets from tap 0 at the held code, 4 GHz
.param res_scale=1 cap_scale=1 wire_scale=1
.param fref=4e9
.param period={1/fref}
.param vline=0.55
* Code 11 is the code the loop holds at tt and 4 GHz.
.param code=11
.param ramp=100p
.param start={12*period}
.csparam period={period}
.csparam start={start}
.csparam supply={vdd}
.csparam vline={vline}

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
* phase generator. Tap 1 gets stage 2 and a shifter, for the stage delay.
xstage0 inp inn tap_p0 tap_n0 off3 off2 off1 off0 on3 on2 on1 on0 vreg 0 delay_stage
xstage1 tap_p0 tap_n0 tap_p1 tap_n1 off3 off2 off1 off0 on3 on2 on1 on0 vreg 0 delay_stage
xstage2 tap_p1 tap_n1 tap_p2 tap_n2 off3 off2 off1 off0 on3 on2 on1 on0 vreg 0 delay_stage
cdummy_p tap_p2 0 {6f*cap_scale}
cdummy_n tap_n2 0 {6f*cap_scale}
xmux_tap0_dummy tap_n0 tap_p0 0 0 0 0 0 0 dummy_tap0 vreg vdd 0 phase_mux
xshift1 tap_p1 tap_n1 shifted1 shifted_b1 vdd 0 level_shifter

* MONITOR UNDER TEST
xmonitor inp inn early late off3 off2 off1 off0 on3 on2 on1 on0 vreg_monitor vdd_monitor 0 monitor_stage
cwire_early early 0 {1f*cap_scale*wire_scale}
cwire_late late 0 {1f*cap_scale*wire_scale}

* TAP 0 CLOCK BRANCH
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
cwire_clock_ls clock_ls 0 {1f*cap_scale*wire_scale}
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
.tran 0.5p {start+4*period} 0 1p uic

.control
run
let half = supply/2
let line_half = vline/2

* CLOCK OFFSETS, one cycle after settling
meas tran tap_rise when v(clock_ls)=$&half rise=1 td=$&start
let before_rise = tap_rise - period/2
meas tran early_rise when v(early)=$&half rise=1 td=$&before_rise
meas tran late_rise when v(late)=$&half rise=1 td=$&before_rise
meas tran tap_fall when v(clock_ls)=$&half fall=1 td=$&tap_rise
let before_fall = tap_fall - period/2
meas tran early_fall when v(early)=$&half fall=1 td=$&before_fall
meas tran late_fall when v(late)=$&half fall=1 td=$&before_fall

* LINE-SIDE OFFSETS AND STAGE DELAY
meas tran tap0_rise when v(tap_p0)=$&line_half rise=1 td=$&start
let line_before = tap0_rise - period/2
meas tran early_line_rise when v(xmonitor.early_p)=$&line_half rise=1 td=$&line_before
meas tran late_line_rise when v(xmonitor.late_p)=$&line_half rise=1 td=$&line_before
meas tran tap1_rise when v(tap_p1)=$&line_half rise=1 td=$&tap0_rise
meas tran tap0_fall when v(tap_p0)=$&line_half fall=1 td=$&tap0_rise
meas tran tap1_fall when v(tap_p1)=$&line_half fall=1 td=$&tap0_fall

* MONITOR CURRENT, four cycles
let stop = start + 4*period
meas tran vreg_average avg i(vreg_monitor) from=$&start to=$&stop
meas tran vdd_average avg i(vdd_monitor) from=$&start to=$&stop

let early_lead_rise_ps = 1e12*(tap_rise - early_rise)
let early_lead_fall_ps = 1e12*(tap_fall - early_fall)
let late_lag_rise_ps = 1e12*(late_rise - tap_rise)
let late_lag_fall_ps = 1e12*(late_fall - tap_fall)
let early_lead_line_ps = 1e12*(tap0_rise - early_line_rise)
let late_lag_line_ps = 1e12*(late_line_rise - tap0_rise)
let stage_delay_ps = 0.5e12*(tap1_rise - tap0_rise + tap1_fall - tap0_fall)
let early_share = 0.5*(early_lead_rise_ps + early_lead_fall_ps)/stage_delay_ps
let late_share = 0.5*(late_lag_rise_ps + late_lag_fall_ps)/stage_delay_ps
let vreg_ua = -1e6*vreg_average
let vdd_ua = -1e6*vdd_average
echo "early_lead_rise_ps = $&early_lead_rise_ps"
echo "early_lead_fall_ps = $&early_lead_fall_ps"
echo "late_lag_rise_ps = $&late_lag_rise_ps"
echo "late_lag_fall_ps = $&late_lag_fall_ps"
echo "early_lead_line_ps = $&early_lead_line_ps"
echo "late_lag_line_ps = $&late_lag_line_ps"
echo "stage_delay_ps = $&stage_delay_ps"
echo "early_share = $&early_share"
echo "late_share = $&late_share"
echo "vreg_ua = $&vreg_ua"
echo "vdd_ua = $&vdd_ua"
.endc
.end
