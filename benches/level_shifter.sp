level_shifter: delays, duty cycle, power and input charge on vreg taps at 0.45, 0.55 and 0.62 V
.param res_scale=1 cap_scale=1 wire_scale=1
.param fref=4e9
.param period={1/fref}
.csparam period={period}

* SUPPLIES
* Each shifter has its own vdd source, so its power is measured alone.
vdd vdd 0 {vdd}
vdd_mid vdd_mid 0 {vdd}
vdd_low vdd_low 0 {vdd}
vdd_high vdd_high 0 {vdd}
vdd_floor vdd_floor 0 {vdd}
vreg_mid vreg_mid 0 0.55
vreg_low vreg_low 0 0.45
vreg_high vreg_high 0 0.62
vreg_floor vreg_floor 0 0.40

* REFERENCE CLOCK
vclock clock_source 0 pulse(0 {vdd} 0 15p 15p {period/2-15p} {period})
vclock_b clock_b_source 0 pulse({vdd} 0 0 15p 15p {period/2-15p} {period})
rclock clock_source clock_gate {100*res_scale}
rclock_b clock_b_source clock_b_gate {100*res_scale}
xbuffer 0 vdd clock_gate clock BUFx4_ASAP7_75t_R
xbuffer_b 0 vdd clock_b_gate clock_b BUFx4_ASAP7_75t_R

* CODE
* Code 9 gives the taps 20 to 80% edges of 18 to 29 ps at vreg 0.55 V, and a
* stage delay of 22 ps.
.param code=9
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
vcode_b3 code_b3 0 {vdd - vdd*(floor(code/8) - 2*floor(code/16))}
vcode_b2 code_b2 0 {vdd - vdd*(floor(code/4) - 2*floor(code/8))}
vcode_b1 code_b1 0 {vdd - vdd*(floor(code/2) - 2*floor(code/4))}
vcode_b0 code_b0 0 {vdd - vdd*(code - 2*floor(code/2))}

* LINE TAP PAIR
* Each vreg gets its own short line. Two like inverter chains make the
* complementary drive; the first inverter has a strong PMOS because its gate
* swings to vdd, which keeps the two sides within about 1 ps. Stage 0 gives the
* edges their line shape and stage 1 drives the tap that the shifter reads. The
* tap also carries the next stage and a mux input.
.subckt line_tap clock clock_b stage_p tap_p tap_n code3 code2 code1 code0 code_b3 code_b2 code_b1 code_b0 vreg vss
Nfirst_p_n first_p clock vss vss nmos_lvt l=20n nfin=1
Nfirst_p_p first_p clock vreg vreg pmos_lvt l=20n nfin=6
Nfirst_n_n first_n clock_b vss vss nmos_lvt l=20n nfin=1
Nfirst_n_p first_n clock_b vreg vreg pmos_lvt l=20n nfin=6
Ndrive_p_n drive_p first_p vss vss nmos_lvt l=20n nfin=3
Ndrive_p_p drive_p first_p vreg vreg pmos_lvt l=20n nfin=4
Ndrive_n_n drive_n first_n vss vss nmos_lvt l=20n nfin=3
Ndrive_n_p drive_n first_n vreg vreg pmos_lvt l=20n nfin=4
xstage0 drive_p drive_n stage_p stage_n code3 code2 code1 code0 code_b3 code_b2 code_b1 code_b0 vreg vss delay_stage
xstage1 stage_p stage_n tap_p tap_n code3 code2 code1 code0 code_b3 code_b2 code_b1 code_b0 vreg vss delay_stage
xstage2 tap_p tap_n next_p next_n code3 code2 code1 code0 code_b3 code_b2 code_b1 code_b0 vreg vss delay_stage
Nmux_p_n mux_p tap_p vss vss nmos_lvt l=20n nfin=2
Nmux_p_p mux_p tap_p vreg vreg pmos_lvt l=20n nfin=2
Nmux_n_n mux_n tap_n vss vss nmos_lvt l=20n nfin=2
Nmux_n_p mux_n tap_n vreg vreg pmos_lvt l=20n nfin=2
cfirst_p first_p vss {0.15f*cap_scale*wire_scale}
cfirst_n first_n vss {0.15f*cap_scale*wire_scale}
cdrive_p drive_p vss {0.15f*cap_scale*wire_scale}
cdrive_n drive_n vss {0.15f*cap_scale*wire_scale}
cmux_p mux_p vss {0.15f*cap_scale*wire_scale}
cmux_n mux_n vss {0.15f*cap_scale*wire_scale}
.ends

* SHIFTER WITH ITS PHASE BUFFERS
* As in the phase generator, each phase buffer drives an INVx3 and an INVx4.
.subckt shifter_load inp inn out outb phase phase_b vdd_shifter vdd vss
xshifter inp inn out outb vdd_shifter vss level_shifter
xphase vss vdd out phase INVx3_ASAP7_75t_R
xphase_b vss vdd outb phase_b INVx3_ASAP7_75t_R
xnext vss vdd phase next INVx3_ASAP7_75t_R
xnext_b vss vdd phase_b next_b INVx3_ASAP7_75t_R
xside vss vdd phase side INVx4_ASAP7_75t_R
xside_b vss vdd phase_b side_b INVx4_ASAP7_75t_R
.ends

xtap_mid clock clock_b stage_p_mid tap_p_mid tap_n_mid code3 code2 code1 code0 code_b3 code_b2 code_b1 code_b0 vreg_mid 0 line_tap
xtap_low clock clock_b stage_p_low tap_p_low tap_n_low code3 code2 code1 code0 code_b3 code_b2 code_b1 code_b0 vreg_low 0 line_tap
xtap_high clock clock_b stage_p_high tap_p_high tap_n_high code3 code2 code1 code0 code_b3 code_b2 code_b1 code_b0 vreg_high 0 line_tap
xtap_floor clock clock_b stage_p_floor tap_p_floor tap_n_floor code3 code2 code1 code0 code_b3 code_b2 code_b1 code_b0 vreg_floor 0 line_tap
* The zero-volt sources carry each shifter's input current for the charge figure.
vsense_mid tap_p_mid inp_mid 0
vsense_low tap_p_low inp_low 0
vsense_high tap_p_high inp_high 0
vsense_floor tap_p_floor inp_floor 0
xmid inp_mid tap_n_mid out_mid outb_mid phase_mid phase_b_mid vdd_mid vdd 0 shifter_load
xlow inp_low tap_n_low out_low outb_low phase_low phase_b_low vdd_low vdd 0 shifter_load
xhigh inp_high tap_n_high out_high outb_high phase_high phase_b_high vdd_high vdd 0 shifter_load
xfloor inp_floor tap_n_floor out_floor outb_floor phase_floor phase_b_floor vdd_floor vdd 0 shifter_load

.options method=trap
.tran 0.5p {10*period} 0 1p uic

.control
run
let supply = v(vdd)[0]
let half = supply/2
let start = 6*period
let stop = 10*period

* Every copy is measured on its own vreg, from cycle 6 on.
foreach copy mid low high floor
  let level = v(vreg_$copy)[0]
  let level_half = level/2
  let level_low = 0.2*level
  let level_high = 0.8*level
  meas tran in_rise when v(tap_p_$copy)=$&level_half rise=1 td=$&start
  meas tran out_rise when v(out_$copy)=$&half rise=1 td=$&in_rise
  meas tran in_fall when v(tap_p_$copy)=$&level_half fall=1 td=$&in_rise
  meas tran out_fall when v(out_$copy)=$&half fall=1 td=$&in_fall
  meas tran in_next when v(tap_p_$copy)=$&level_half rise=1 td=$&in_fall
  meas tran out_next when v(out_$copy)=$&half rise=1 td=$&out_fall
  meas tran stage_in when v(stage_p_$copy)=$&level_half rise=1 td=$&start
  meas tran stage_out when v(tap_p_$copy)=$&level_half rise=1 td=$&stage_in
  meas tran cross_rise when v(tap_p_$copy)=v(tap_n_$copy) rise=1 td=$&start
  meas tran cross_fall when v(tap_p_$copy)=v(tap_n_$copy) fall=1 td=$&cross_rise
  meas tran phase_fall when v(phase_$copy)=$&half fall=1 td=$&out_rise
  meas tran phase_rise when v(phase_$copy)=$&half rise=1 td=$&out_fall
  meas tran in_edge_rise trig v(tap_p_$copy) val=$&level_low rise=1 td=$&start targ v(tap_p_$copy) val=$&level_high rise=1 td=$&start
  meas tran in_edge_fall trig v(tap_p_$copy) val=$&level_high fall=1 td=$&in_rise targ v(tap_p_$copy) val=$&level_low fall=1 td=$&in_rise
  let window_start = in_rise - period/4
  let window_stop = in_rise + period/4
  meas tran charge integ i(vsense_$copy) from=$&window_start to=$&window_stop
  meas tran current avg i(vdd_$copy) from=$&start to=$&stop
  let rise_ps = 1e12*(out_rise - in_rise)
  let fall_ps = 1e12*(out_fall - in_fall)
  let difference_ps = rise_ps - fall_ps
  let duty_error_ps = 1e12*(out_fall - out_rise - (out_next - out_rise)/2)
  let in_duty_error_ps = 1e12*(in_fall - in_rise - (in_next - in_rise)/2)
  let cross_duty_error_ps = 1e12*(cross_fall - cross_rise - (out_next - out_rise)/2)
  let own_duty_error_ps = duty_error_ps - cross_duty_error_ps
  let phase_duty_error_ps = 1e12*(phase_rise - phase_fall - (out_next - out_rise)/2)
  let in_rise_ps = 1e12*in_edge_rise
  let in_fall_ps = 1e12*in_edge_fall
  let cin_ff = 1e15*charge/level
  let stage_ps = 1e12*(stage_out - stage_in)
  let power_uw = -1e6*current*supply
  echo "rise_{$copy}_ps = $&rise_ps"
  echo "fall_{$copy}_ps = $&fall_ps"
  echo "difference_{$copy}_ps = $&difference_ps"
  echo "duty_error_{$copy}_ps = $&duty_error_ps"
  echo "input_duty_error_{$copy}_ps = $&in_duty_error_ps"
  echo "crossing_duty_error_{$copy}_ps = $&cross_duty_error_ps"
  echo "own_duty_error_{$copy}_ps = $&own_duty_error_ps"
  echo "phase_duty_error_{$copy}_ps = $&phase_duty_error_ps"
  echo "input_rise_{$copy}_ps = $&in_rise_ps"
  echo "input_fall_{$copy}_ps = $&in_fall_ps"
  echo "input_cap_{$copy}_ff = $&cin_ff"
  echo "stage_delay_{$copy}_ps = $&stage_ps"
  echo "power_{$copy}_uw = $&power_uw"
end
.endc
.end
