phase_mux: delay, output edges and tap load, selected and not
.param res_scale=1 cap_scale=1 wire_scale=1
.param fref=4e9
.param vreg={fref > 3.2e9 ? 0.6 : 0.47}
.param cstage=0.5f ctap=3f
.param period={1/fref} start={period/2} window={3*period}
.csparam period={period} start={start} supply={vreg}

* SUPPLIES
* The supplies ramp from zero and the transient skips the operating point,
* which fails to converge at ff and -40 C.
vdd vdd 0 pwl(0 0 20p {vdd})
vreg vreg 0 pwl(0 0 20p {vreg})

* EMULATED LINE TAPS
* As in the interpolator bench: one delayed source and one vreg stage a phase,
* each tap also carrying the input of a next stage.
.subckt line_tap clock tap vreg vss
rsource clock gate {500*res_scale}
xbuffer vss vreg gate stage_in INVx1_ASAP7_75t_R
Nslow_n middle stage_in vss vss nmos_lvt l=20n nfin=2
Nslow_p middle stage_in vreg vreg pmos_lvt l=20n nfin=4
Ndrive_n tap middle vss vss nmos_lvt l=20n nfin=2
Ndrive_p tap middle vreg vreg pmos_lvt l=20n nfin=3
Nnext_n next tap vss vss nmos_lvt l=20n nfin=2
Nnext_p next tap vreg vreg pmos_lvt l=20n nfin=4
cstage_in stage_in vss {0.15f*cap_scale*wire_scale}
cmiddle middle vss {cstage*cap_scale}
ctap tap vss {ctap*cap_scale}
cnext next vss {cstage*cap_scale}
.ends

vphase0 clock0 0 pulse({vdd} 0 {start} 15p 15p {period/2-15p} {period})
vphase1 clock1 0 pulse({vdd} 0 {start+period/8} 15p 15p {period/2-15p} {period})
vphase2 clock2 0 pulse({vdd} 0 {start+2*period/8} 15p 15p {period/2-15p} {period})
vphase3 clock3 0 pulse({vdd} 0 {start+3*period/8} 15p 15p {period/2-15p} {period})
vphase4 clock4 0 pulse({vdd} 0 {start+4*period/8} 15p 15p {period/2-15p} {period})
vphase5 clock5 0 pulse({vdd} 0 {start+5*period/8} 15p 15p {period/2-15p} {period})
vphase6 clock6 0 pulse({vdd} 0 {start+6*period/8} 15p 15p {period/2-15p} {period})
vphase7 clock7 0 pulse({vdd} 0 {start+7*period/8} 15p 15p {period/2-15p} {period})
xtap0 clock0 phase0 vreg 0 line_tap
xtap1 clock1 phase1 vreg 0 line_tap
xtap2 clock2 phase2 vreg 0 line_tap
xtap3 clock3 phase3 vreg 0 line_tap
xtap4 clock4 phase4 vreg 0 line_tap
xtap5 clock5 phase5 vreg 0 line_tap
xtap6 clock6 phase6 vreg 0 line_tap
xtap7 clock7 phase7 vreg 0 line_tap

* A zero-volt source in series with input 0 of the mux under test carries its current.
vsense0 phase0 in0 0

* CONTROLS
* Window k (three cycles) selects input k, and its select changes a quarter
* period into its first cycle. The sources hold the complement, since kit
* inverters drive the pins.
.param t1={start+5.25*period} t2={t1+window} t3={t2+window}

.subckt control_driver source pin vdd vss
rsource source gate {500*res_scale}
xdrive vss vdd gate pin INVx1_ASAP7_75t_R
cpin pin vss {0.15f*cap_scale*wire_scale}
.ends

vselect0 select_source0 0 pwl(0 0 {t1} 0 {t1+15p} {vdd})
vselect1 select_source1 0 pwl(0 {vdd} {t1} {vdd} {t1+15p} 0 {t2} 0 {t2+15p} {vdd})
vselect2 select_source2 0 pwl(0 {vdd} {t2} {vdd} {t2+15p} 0 {t3} 0 {t3+15p} {vdd})
vselect3 select_source3 0 pwl(0 {vdd} {t3} {vdd} {t3+15p} 0)
xselect0 select_source0 select0 vdd 0 control_driver
xselect1 select_source1 select1 vdd 0 control_driver
xselect2 select_source2 select2 vdd 0 control_driver
xselect3 select_source3 select3 vdd 0 control_driver
xselect_odd0 0 select_odd0 vdd 0 control_driver
xselect_odd1 vdd select_odd1 vdd 0 control_driver
xselect_odd2 vdd select_odd2 vdd 0 control_driver
xselect_odd3 vdd select_odd3 vdd 0 control_driver
xweight vdd weight vdd 0 control_driver

* MUX UNDER TEST AND ITS LOAD
* The even mux drives the interpolator with every unit on it (weights 0), its
* heaviest load. The odd mux on phase 1 completes the interpolator.
xeven phase6 phase4 phase2 in0 select3 select2 select1 select0 even vreg vdd 0 phase_mux
xodd phase7 phase5 phase3 phase1 select_odd3 select_odd2 select_odd1 select_odd0 odd vreg vdd 0 phase_mux
xinterp even odd weight weight weight weight weight weight weight weight out outb vreg vdd 0 interpolator

* INTERPOLATOR LOAD
* 1.5 fF on each output stands in for the level shifter, which leaves the mux
* figures unchanged and halves the run time.
cout out 0 {1.5f*cap_scale}
coutb outb 0 {1.5f*cap_scale}
cout_wire out 0 {0.15f*cap_scale*wire_scale}
coutb_wire outb 0 {0.15f*cap_scale*wire_scale}

.options method=trap
.tran 0.5p {start+14*period} 0 1p uic

.control
run
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply
let bottom = 0.05*supply
let top = 0.95*supply

* DELAY AND EDGES
* Window k is measured in its middle cycle, from the selected tap to the mux output.
let rise_delays = vector(4)
let fall_delays = vector(4)
let fall_edges = vector(4)
let rise_edges = vector(4)
let k = 0
while k < 4
  let edge = start + (3 + 3*k)*period
  let edge_fall = edge + period/2
  if k eq 0
    meas tran tap_rise when v(phase0)=$&half rise=1 td=$&edge
    meas tran tap_fall when v(phase0)=$&half fall=1 td=$&edge_fall
  end
  if k eq 1
    meas tran tap_rise when v(phase2)=$&half rise=1 td=$&edge
    meas tran tap_fall when v(phase2)=$&half fall=1 td=$&edge_fall
  end
  if k eq 2
    meas tran tap_rise when v(phase4)=$&half rise=1 td=$&edge
    meas tran tap_fall when v(phase4)=$&half fall=1 td=$&edge_fall
  end
  if k eq 3
    meas tran tap_rise when v(phase6)=$&half rise=1 td=$&edge
    meas tran tap_fall when v(phase6)=$&half fall=1 td=$&edge_fall
  end
  meas tran out_fall when v(even)=$&half fall=1 td=$&tap_rise
  meas tran out_rise when v(even)=$&half rise=1 td=$&tap_fall
  meas tran fall_edge trig v(even) val=$&high fall=1 td=$&tap_rise targ v(even) val=$&low fall=1 td=$&tap_rise
  meas tran rise_edge trig v(even) val=$&low rise=1 td=$&tap_fall targ v(even) val=$&high rise=1 td=$&tap_fall
  let fall_delays[k] = out_fall - tap_rise
  let rise_delays[k] = out_rise - tap_fall
  let fall_edges[k] = fall_edge
  let rise_edges[k] = rise_edge
  let k = k + 1
end

* TAP LOAD
* Charge into input 0 from the 5% point of each edge of phase 0 to 40 ps past
* its 95% point, selected (window 0) and not (windows 1 to 3).
let charge_rise = vector(4)
let charge_fall = vector(4)
let k = 0
while k < 4
  let edge = start + (3 + 3*k)*period - period/8
  meas tran rise_from when v(phase0)=$&bottom rise=1 td=$&edge
  meas tran rise_to when v(phase0)=$&top rise=1 td=$&edge
  let rise_to = rise_to + 40e-12
  meas tran charge integ i(vsense0) from=$&rise_from to=$&rise_to
  let charge_rise[k] = charge
  let edge = edge + period/2
  meas tran fall_from when v(phase0)=$&top fall=1 td=$&edge
  meas tran fall_to when v(phase0)=$&bottom fall=1 td=$&edge
  let fall_to = fall_to + 40e-12
  meas tran charge integ i(vsense0) from=$&fall_from to=$&fall_to
  let charge_fall[k] = -charge
  let k = k + 1
end

* FIGURES
let swing = 0.95*supply
let cin_rise = charge_rise/swing*1e15
let cin_fall = charge_fall/swing*1e15
let cin_selected_ff = max(cin_rise[0], cin_fall[0])
let cin_unselected_ff = max(max(cin_rise[1], cin_rise[2]), max(max(cin_rise[3], cin_fall[1]), max(cin_fall[2], cin_fall[3])))
let cin_change_af = vecmax(abs(cin_rise - cin_rise[0]))*1e3
let cin_change_fall_af = vecmax(abs(cin_fall - cin_fall[0]))*1e3
let cin_change_af = max(cin_change_af, cin_change_fall_af)
let delay_fall_max_ps = vecmax(fall_delays)*1e12
let delay_fall_min_ps = vecmin(fall_delays)*1e12
let delay_rise_max_ps = vecmax(rise_delays)*1e12
let delay_rise_min_ps = vecmin(rise_delays)*1e12
let out_fall_edge_ps = vecmax(fall_edges)*1e12
let out_rise_edge_ps = vecmax(rise_edges)*1e12
let vreg_v = supply
echo "vreg_v = $&vreg_v"
let k = 0
while k < 4
  let delay = fall_delays[k]*1e12
  let delay_rise = rise_delays[k]*1e12
  echo delay_fall_in{$&k}_ps = $&delay
  echo delay_rise_in{$&k}_ps = $&delay_rise
  let k = k + 1
end
echo "delay_fall_max_ps = $&delay_fall_max_ps"
echo "delay_fall_min_ps = $&delay_fall_min_ps"
echo "delay_rise_max_ps = $&delay_rise_max_ps"
echo "delay_rise_min_ps = $&delay_rise_min_ps"
echo "out_fall_edge_ps = $&out_fall_edge_ps"
echo "out_rise_edge_ps = $&out_rise_edge_ps"
let k = 0
while k < 4
  let rising = cin_rise[k]
  let falling = cin_fall[k]
  echo cin_rise_window{$&k}_ff = $&rising
  echo cin_fall_window{$&k}_ff = $&falling
  let k = k + 1
end
echo "cin_selected_ff = $&cin_selected_ff"
echo "cin_unselected_ff = $&cin_unselected_ff"
echo "cin_change_af = $&cin_change_af"
.endc
.end
