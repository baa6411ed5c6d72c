interpolator: code steps over two sectors and both phase boundaries
.param res_scale=1 cap_scale=1 wire_scale=1
.param fref=4e9
.param vreg={fref > 3.2e9 ? 0.6 : 0.47}
.param cstage=0.5f ctap=3f
* Share of the period each tap is high. The line's own taps are high for 53 to
* 57 % of it, which --at tap_high=0.55 emulates.
.param tap_high=0.5
.param period={1/fref} start={period/2} window={3*period}
.csparam period={period} start={start} supply={vreg} logic_supply={vdd}

* SUPPLIES
* The supplies ramp from zero and the transient skips the operating point,
* which fails to converge at ff and -40 C.
vdd vdd 0 pwl(0 0 20p {vdd})
vreg vreg 0 pwl(0 0 20p {vreg})

* EMULATED LINE TAPS
* Each phase has its own delayed source and an identical vreg stage, so the
* spacing is exactly an eighth of the period, as in the locked line, at every
* corner. The stage is a slow inverter and a tap driver, and each tap also
* carries the input of a next stage. vreg is chosen per rate so that the same
* stage, chained, has a delay of an eighth of the period at tt; --at vreg=...
* places it anywhere in the lock band instead.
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

vphase0 clock0 0 pulse({vdd} 0 {start} 15p 15p {tap_high*period-15p} {period})
vphase1 clock1 0 pulse({vdd} 0 {start+period/8} 15p 15p {tap_high*period-15p} {period})
vphase2 clock2 0 pulse({vdd} 0 {start+2*period/8} 15p 15p {tap_high*period-15p} {period})
vphase3 clock3 0 pulse({vdd} 0 {start+3*period/8} 15p 15p {tap_high*period-15p} {period})
vphase4 clock4 0 pulse({vdd} 0 {start+4*period/8} 15p 15p {tap_high*period-15p} {period})
vphase5 clock5 0 pulse({vdd} 0 {start+5*period/8} 15p 15p {tap_high*period-15p} {period})
vphase6 clock6 0 pulse({vdd} 0 {start+6*period/8} 15p 15p {tap_high*period-15p} {period})
vphase7 clock7 0 pulse({vdd} 0 {start+7*period/8} 15p 15p {tap_high*period-15p} {period})
xtap0 clock0 phase0 vreg 0 line_tap
xtap1 clock1 phase1 vreg 0 line_tap
xtap2 clock2 phase2 vreg 0 line_tap
xtap3 clock3 phase3 vreg 0 line_tap
xtap4 clock4 phase4 vreg 0 line_tap
xtap5 clock5 phase5 vreg 0 line_tap
xtap6 clock6 phase6 vreg 0 line_tap
xtap7 clock7 phase7 vreg 0 line_tap

* CONTROLS
* Window j runs cycles 3j+2 to 3j+4 and is measured in its middle cycle. Its
* controls change a quarter period into its first cycle, clear of every measured
* edge. The sources hold the complement, since kit inverters drive the pins.
.param t1={start+5.25*period} t2={t1+window} t3={t2+window} t4={t3+window}
.param t5={t4+window} t6={t5+window} t7={t6+window} t8={t7+window} t9={t8+window}
.param t10={t9+window} t11={t10+window} t12={t11+window} t13={t12+window} t14={t13+window}
.param t15={t14+window} t16={t15+window} t17={t16+window} t18={t17+window} t19={t18+window}

.subckt control_driver source pin vdd vss
rsource source gate {500*res_scale}
xdrive vss vdd gate pin INVx1_ASAP7_75t_R
cpin pin vss {0.15f*cap_scale*wire_scale}
.ends

* weight i goes to odd in window i+1 and back in window 17-i
vweight0 weight_source0 0 pwl(0 {vdd} {t1} {vdd} {t1+15p} 0 {t17} 0 {t17+15p} {vdd} {t19} {vdd} {t19+15p} 0)
vweight1 weight_source1 0 pwl(0 {vdd} {t2} {vdd} {t2+15p} 0 {t16} 0 {t16+15p} {vdd})
vweight2 weight_source2 0 pwl(0 {vdd} {t3} {vdd} {t3+15p} 0 {t15} 0 {t15+15p} {vdd})
vweight3 weight_source3 0 pwl(0 {vdd} {t4} {vdd} {t4+15p} 0 {t14} 0 {t14+15p} {vdd})
vweight4 weight_source4 0 pwl(0 {vdd} {t5} {vdd} {t5+15p} 0 {t13} 0 {t13+15p} {vdd})
vweight5 weight_source5 0 pwl(0 {vdd} {t6} {vdd} {t6+15p} 0 {t12} 0 {t12+15p} {vdd})
vweight6 weight_source6 0 pwl(0 {vdd} {t7} {vdd} {t7+15p} 0 {t11} 0 {t11+15p} {vdd})
vweight7 weight_source7 0 pwl(0 {vdd} {t8} {vdd} {t8+15p} 0 {t10} 0 {t10+15p} {vdd})
xweight0 weight_source0 weight0 vdd 0 control_driver
xweight1 weight_source1 weight1 vdd 0 control_driver
xweight2 weight_source2 weight2 vdd 0 control_driver
xweight3 weight_source3 weight3 vdd 0 control_driver
xweight4 weight_source4 weight4 vdd 0 control_driver
xweight5 weight_source5 weight5 vdd 0 control_driver
xweight6 weight_source6 weight6 vdd 0 control_driver
xweight7 weight_source7 weight7 vdd 0 control_driver

* even side moves from phase 0 to 2 in window 9, odd from 1 to 3 in window 18
vselect_even0 even_source0 0 pwl(0 0 {t9} 0 {t9+15p} {vdd})
vselect_even1 even_source1 0 pwl(0 {vdd} {t9} {vdd} {t9+15p} 0)
vselect_odd0 odd_source0 0 pwl(0 0 {t18} 0 {t18+15p} {vdd})
vselect_odd1 odd_source1 0 pwl(0 {vdd} {t18} {vdd} {t18+15p} 0)
xselect_even0 even_source0 select_even0 vdd 0 control_driver
xselect_even1 even_source1 select_even1 vdd 0 control_driver
xselect_even2 vdd select_even2 vdd 0 control_driver
xselect_even3 vdd select_even3 vdd 0 control_driver
xselect_odd0 odd_source0 select_odd0 vdd 0 control_driver
xselect_odd1 odd_source1 select_odd1 vdd 0 control_driver
xselect_odd2 vdd select_odd2 vdd 0 control_driver
xselect_odd3 vdd select_odd3 vdd 0 control_driver

* MUXES AND INTERPOLATOR
xeven phase6 phase4 phase2 phase0 select_even3 select_even2 select_even1 select_even0 even vreg vdd 0 phase_mux
xodd phase7 phase5 phase3 phase1 select_odd3 select_odd2 select_odd1 select_odd0 odd vreg vdd 0 phase_mux
xinterp even odd weight7 weight6 weight5 weight4 weight3 weight2 weight1 weight0 out outb vreg vdd 0 interpolator

* LEVEL SHIFTER
xshifter out outb iclk iclk_b vdd 0 level_shifter
cout_wire out 0 {0.15f*cap_scale*wire_scale}
coutb_wire outb 0 {0.15f*cap_scale*wire_scale}
xclock_load 0 vdd iclk clock_load INVx3_ASAP7_75t_R
xclock_load_b 0 vdd iclk_b clock_load_b INVx3_ASAP7_75t_R
ciclk iclk 0 {0.15f*cap_scale*wire_scale}
ciclk_b iclk_b 0 {0.15f*cap_scale*wire_scale}
cclock_load clock_load 0 {0.15f*cap_scale*wire_scale}
cclock_load_b clock_load_b 0 {0.15f*cap_scale*wire_scale}

.options method=trap
.tran 0.5p {start+62*period} 0 1p uic

.control
run
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply

* SPACING
let edge = start + 3*period
meas tran spacing01 trig v(phase0) val=$&half rise=1 td=$&edge targ v(phase1) val=$&half rise=1 td=$&edge
let edge = start + 30*period
meas tran spacing12 trig v(phase1) val=$&half rise=1 td=$&edge targ v(phase2) val=$&half rise=1 td=$&edge
let edge = start + 57*period
meas tran spacing23 trig v(phase2) val=$&half rise=1 td=$&edge targ v(phase3) val=$&half rise=1 td=$&edge
let edge = start + 3.5*period
meas tran spacing01_fall trig v(phase0) val=$&half fall=1 td=$&edge targ v(phase1) val=$&half fall=1 td=$&edge
let edge = start + 30.5*period
meas tran spacing12_fall trig v(phase1) val=$&half fall=1 td=$&edge targ v(phase2) val=$&half fall=1 td=$&edge
let edge = start + 57.5*period
meas tran spacing23_fall trig v(phase2) val=$&half fall=1 td=$&edge targ v(phase3) val=$&half fall=1 td=$&edge

* OUTPUT EDGES
* Each window is timed from the earlier phase of its sector (phase 0, 1 or 2),
* which keeps the output edge within a period of it at ss, and then referred
* to phase 0 through the measured spacings. iclk is the level shifter's output.
let logic_half = logic_supply/2
let rise_delays = vector(20)
let fall_delays = vector(20)
let iclk_rise_delays = vector(20)
let iclk_fall_delays = vector(20)
let j = 0
while j < 20
  let edge = start + (3 + 3*j)*period
  let edge_fall = edge + period/2
  if j < 9
    meas tran phase_rise when v(phase0)=$&half rise=1 td=$&edge
    meas tran phase_fall when v(phase0)=$&half fall=1 td=$&edge_fall
    let offset = 0
    let offset_fall = 0
  else
    if j < 18
      meas tran phase_rise when v(phase1)=$&half rise=1 td=$&edge
      meas tran phase_fall when v(phase1)=$&half fall=1 td=$&edge_fall
      let offset = spacing01
      let offset_fall = spacing01_fall
    else
      meas tran phase_rise when v(phase2)=$&half rise=1 td=$&edge
      meas tran phase_fall when v(phase2)=$&half fall=1 td=$&edge_fall
      let offset = spacing01 + spacing12
      let offset_fall = spacing01_fall + spacing12_fall
    end
  end
  meas tran out_rise when v(out)=$&half rise=1 td=$&phase_rise
  meas tran out_fall when v(out)=$&half fall=1 td=$&phase_fall
  meas tran iclk_rise when v(iclk)=$&logic_half rise=1 td=$&phase_rise
  meas tran iclk_fall when v(iclk)=$&logic_half fall=1 td=$&phase_fall
  let rise_delays[j] = out_rise - phase_rise + offset
  let fall_delays[j] = out_fall - phase_fall + offset_fall
  let iclk_rise_delays[j] = iclk_rise - phase_rise + offset
  let iclk_fall_delays[j] = iclk_fall - phase_fall + offset_fall
  let j = j + 1
end

* STEPS
* Codes 0 to 17 sit in windows 0 to 8, 10 to 17 and 19. Windows 9 and 18
* repeat codes 8 and 16 after the unweighted side has changed phase.
let lsb = vector(17)
let lsb_fall = vector(17)
let window_of = vector(18)
let code = 0
while code < 18
  if code < 9
    let window_of[code] = code
  else
    let window_of[code] = code + 1
  end
  let code = code + 1
end
let window_of[17] = 19
let code = 0
while code < 17
  if code < 8
    let lsb[code] = spacing01/8
    let lsb_fall[code] = spacing01_fall/8
  else
    let lsb[code] = spacing12/8
    let lsb_fall[code] = spacing12_fall/8
  end
  let code = code + 1
end
let lsb[16] = spacing23/8
let lsb_fall[16] = spacing23_fall/8
let rise_steps = vector(17)
let fall_steps = vector(17)
let iclk_rise_steps = vector(17)
let iclk_fall_steps = vector(17)
let code = 0
while code < 17
  let here = window_of[code]
  let there = window_of[code+1]
  let rise_steps[code] = (rise_delays[there] - rise_delays[here])/lsb[code]
  let fall_steps[code] = (fall_delays[there] - fall_delays[here])/lsb_fall[code]
  let iclk_rise_steps[code] = (iclk_rise_delays[there] - iclk_rise_delays[here])/lsb[code]
  let iclk_fall_steps[code] = (iclk_fall_delays[there] - iclk_fall_delays[here])/lsb_fall[code]
  let code = code + 1
end

* INTEGRAL NONLINEARITY
* Against the straight line through the ends of each sector.
let rise_inl = vector(18)
let fall_inl = vector(18)
let w = 0
while w < 9
  let rise_inl[w] = (rise_delays[w] - rise_delays[0] - w*(rise_delays[8] - rise_delays[0])/8)/(spacing01/8)
  let fall_inl[w] = (fall_delays[w] - fall_delays[0] - w*(fall_delays[8] - fall_delays[0])/8)/(spacing01_fall/8)
  let rise_inl[w+9] = (rise_delays[w+9] - rise_delays[9] - w*(rise_delays[17] - rise_delays[9])/8)/(spacing12/8)
  let fall_inl[w+9] = (fall_delays[w+9] - fall_delays[9] - w*(fall_delays[17] - fall_delays[9])/8)/(spacing12_fall/8)
  let w = w + 1
end

* MIXING NODE
* 20 to 80% edges with all units on phase 0 (window 0) and half on each (window 4)
let edge = start + 3*period
meas tran phase_rise when v(phase0)=$&half rise=1 td=$&edge
meas tran mix_rise_w0 trig v(xinterp.mix) val=$&low rise=1 td=$&phase_rise targ v(xinterp.mix) val=$&high rise=1 td=$&phase_rise
meas tran out_rise_w0 trig v(out) val=$&low rise=1 td=$&phase_rise targ v(out) val=$&high rise=1 td=$&phase_rise
meas tran outb_fall_w0 trig v(outb) val=$&high fall=1 td=$&phase_rise targ v(outb) val=$&low fall=1 td=$&phase_rise
meas tran tap_rise trig v(phase0) val=$&low rise=1 td=$&edge targ v(phase0) val=$&high rise=1 td=$&edge
let edge = start + 3.5*period
meas tran phase_fall when v(phase0)=$&half fall=1 td=$&edge
meas tran mix_fall_w0 trig v(xinterp.mix) val=$&high fall=1 td=$&phase_fall targ v(xinterp.mix) val=$&low fall=1 td=$&phase_fall
let edge = start + 15*period
meas tran phase_rise when v(phase0)=$&half rise=1 td=$&edge
meas tran mix_rise_w4 trig v(xinterp.mix) val=$&low rise=1 td=$&phase_rise targ v(xinterp.mix) val=$&high rise=1 td=$&phase_rise
let edge = start + 15.5*period
meas tran phase_fall when v(phase0)=$&half fall=1 td=$&edge
meas tran mix_fall_w4 trig v(xinterp.mix) val=$&high fall=1 td=$&phase_fall targ v(xinterp.mix) val=$&low fall=1 td=$&phase_fall

* FIGURES
let spacing_ps = spacing01*1e12
let lsb_ps = spacing01*1e12/8
let vreg_v = supply
let tap_edge_ps = tap_rise*1e12
let mix_rise_ratio = mix_rise_w0/spacing01
let mix_fall_ratio = mix_fall_w0/spacing01_fall
let mix_rise_ratio_w4 = mix_rise_w4/spacing01
let mix_fall_ratio_w4 = mix_fall_w4/spacing01_fall
let mix_ratio_min = min(mix_rise_ratio, mix_fall_ratio)
let mix_ratio_max = max(mix_rise_ratio, mix_fall_ratio)
echo "vreg_v = $&vreg_v"
let spacing_fall_ps = spacing01_fall*1e12
echo "spacing_ps = $&spacing_ps"
echo "spacing_fall_ps = $&spacing_fall_ps"
echo "lsb_ps = $&lsb_ps"
let out_edge_ps = out_rise_w0*1e12
let outb_edge_ps = outb_fall_w0*1e12
echo "tap_edge_ps = $&tap_edge_ps"
echo "out_edge_ps = $&out_edge_ps"
echo "outb_edge_ps = $&outb_edge_ps"
let w = 0
while w < 9
  let position = rise_delays[w]*1e12
  let position_fall = fall_delays[w]*1e12
  echo position_w{$&w}_ps = $&position
  echo position_fall_w{$&w}_ps = $&position_fall
  let w = w + 1
end
let max_rise_step_lsb = vecmax(rise_steps)
let min_rise_step_lsb = vecmin(rise_steps)
let max_fall_step_lsb = vecmax(fall_steps)
let min_fall_step_lsb = vecmin(fall_steps)
let max_iclk_rise_step_lsb = vecmax(iclk_rise_steps)
let min_iclk_rise_step_lsb = vecmin(iclk_rise_steps)
let max_iclk_fall_step_lsb = vecmax(iclk_fall_steps)
let min_iclk_fall_step_lsb = vecmin(iclk_fall_steps)
let max_step_lsb = max(max(max_rise_step_lsb, max_fall_step_lsb), max(max_iclk_rise_step_lsb, max_iclk_fall_step_lsb))
let min_step_lsb = min(min(min_rise_step_lsb, min_fall_step_lsb), min(min_iclk_rise_step_lsb, min_iclk_fall_step_lsb))
let inl_lsb = max(vecmax(abs(rise_inl)), vecmax(abs(fall_inl)))
let boundary_even_lsb = max(abs(rise_delays[9] - rise_delays[8])/(spacing12/8), abs(fall_delays[9] - fall_delays[8])/(spacing12_fall/8))
let boundary_odd_lsb = max(abs(rise_delays[18] - rise_delays[17])/(spacing23/8), abs(fall_delays[18] - fall_delays[17])/(spacing23_fall/8))
echo "max_rise_step_lsb = $&max_rise_step_lsb"
echo "min_rise_step_lsb = $&min_rise_step_lsb"
echo "max_fall_step_lsb = $&max_fall_step_lsb"
echo "min_fall_step_lsb = $&min_fall_step_lsb"
echo "max_iclk_rise_step_lsb = $&max_iclk_rise_step_lsb"
echo "min_iclk_rise_step_lsb = $&min_iclk_rise_step_lsb"
echo "max_iclk_fall_step_lsb = $&max_iclk_fall_step_lsb"
echo "min_iclk_fall_step_lsb = $&min_iclk_fall_step_lsb"
echo "max_step_lsb = $&max_step_lsb"
echo "min_step_lsb = $&min_step_lsb"
echo "inl_lsb = $&inl_lsb"
echo "boundary_even_lsb = $&boundary_even_lsb"
echo "boundary_odd_lsb = $&boundary_odd_lsb"
echo "mix_rise_ratio = $&mix_rise_ratio"
echo "mix_fall_ratio = $&mix_fall_ratio"
echo "mix_rise_ratio_w4 = $&mix_rise_ratio_w4"
echo "mix_fall_ratio_w4 = $&mix_fall_ratio_w4"
echo "mix_ratio_min = $&mix_ratio_min"
echo "mix_ratio_max = $&mix_ratio_max"
.endc
.end
