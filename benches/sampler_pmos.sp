sampler_pmos: offset on slow ramps, clock-to-q delay and current at common modes 0.02, 0.07 and 0.2 V
.param res_scale=1 cap_scale=1 wire_scale=1
.param fref=500e6
.param period={1/fref}
.param swing=2m
.param ramp_up={6.5*period} ramp_top={14.5*period} ramp_down={22.5*period}
.csparam period={period}
.csparam ramp_up={ramp_up}
.csparam ramp_top={ramp_top}

* SUPPLIES
* Each sampler has its own vdd source, so its current is measured alone.
vdd vdd 0 {vdd}
vdd_low vdd_low 0 {vdd}
vdd_mid vdd_mid 0 {vdd}
vdd_top vdd_top 0 {vdd}
vdd_full vdd_full 0 {vdd}

* CLOCK
vclock clock_source 0 pulse(0 {vdd} 0 15p 15p {period/2-15p} {period})
rclock clock_source clock_gate {100*res_scale}
xclock 0 vdd clock_gate clk BUFx4_ASAP7_75t_R
vsense_clock clk clk_sensed 0

* DIFFERENTIAL INPUT
* Plus and minus 20 mV on alternate edges for six cycles, then a ramp from
* -2 mV to 2 mV and back at 0.5 mV a cycle. Steps fall between clock edges.
vdiff diff 0 pwl(0 20m {0.5*period} 20m {0.5*period+10p} -20m {1.5*period} -20m {1.5*period+10p} 20m
+ {2.5*period} 20m {2.5*period+10p} -20m {3.5*period} -20m {3.5*period+10p} 20m
+ {4.5*period} 20m {4.5*period+10p} -20m {5.5*period} -20m {5.5*period+10p} 20m
+ {ramp_up-10p} 20m {ramp_up} {-swing} {ramp_top} {swing} {ramp_down} {-swing})

* COMMON MODES
* The inputs come through 1 kohm, so the kickback shows on the pins. In use
* one input is the loop filter and the other the ladder's low tap.
vcommon_low common_low 0 0.02
vcommon_mid common_mid 0 0.07
vcommon_top common_top 0 0.2
.subckt input_pair diff common inp inn source_p vss
eplus source_p common diff vss 0.5
eminus source_n common diff vss -0.5
rplus source_p inp {1k*res_scale}
rminus source_n inn {1k*res_scale}
.ends
xpair_low diff common_low inp_low inn_low source_p_low 0 input_pair
xpair_mid diff common_mid inp_mid inn_mid source_p_mid 0 input_pair
xpair_top diff common_top inp_top inn_top source_p_top 0 input_pair

* FULL-SWING INPUT
* Data from kit inverters at full swing.
vdata data_source 0 pulse(0 {vdd} {0.5*period} 15p 15p {period-15p} {2*period})
vdata_b data_b_source 0 pulse({vdd} 0 {0.5*period} 15p 15p {period-15p} {2*period})
rdata data_source data_gate {100*res_scale}
rdata_b data_b_source data_b_gate {100*res_scale}
xdata 0 vdd data_gate inn_full INVx3_ASAP7_75t_R
xdata_b 0 vdd data_b_gate inp_full INVx3_ASAP7_75t_R

* SAMPLERS
* Each output drives a kit inverter in place of the synchroniser's input.
.subckt sampler_load clk inp inn q qb vdd_sampler vdd vss
xsampler clk inp inn q qb vdd_sampler vss sampler_pmos
xload_q vss vdd q q_next INVx1_ASAP7_75t_R
xload_qb vss vdd qb qb_next INVx1_ASAP7_75t_R
.ends
xlow clk inp_low inn_low q_low qb_low vdd_low vdd 0 sampler_load
xmid clk_sensed inp_mid inn_mid q_mid qb_mid vdd_mid vdd 0 sampler_load
xtop clk inp_top inn_top q_top qb_top vdd_top vdd 0 sampler_load
xfull clk inp_full inn_full q_full qb_full vdd_full vdd 0 sampler_load

.options method=trap abstol=1e-10
* abstol: after a decision the 32 input units sit fully on with no drain
* current, and their gate tunnelling currents, a few tenths of a pA each, keep
* the default 1 pA current test from converging. Steps shrink to femtoseconds
* and a run takes hours; 100 pA keeps it to minutes.
.tran 0.5p {23*period} 0 1p uic

.control
run
let supply = v(vdd)[0]
let half = supply/2

* CLOCK INPUT CHARGE
let early = 4*period - period/4
let late = 4*period + period/4
meas tran clock_charge integ i(vsense_clock) from=$&early to=$&late
let clock_cap_ff = 1e15*clock_charge/supply

* DELAYS
* Edge 4 samples +20 mV and edge 5 samples -20 mV; the full-swing copy
* samples a high inp on edge 5 and a low one on edge 6.
meas tran edge_4 when v(clk)=$&half rise=1 td=$&early
let early = 5*period - period/4
meas tran edge_5 when v(clk)=$&half rise=1 td=$&early
let early = 6*period - period/4
meas tran edge_6 when v(clk)=$&half rise=1 td=$&early
meas tran full_rise when v(q_full)=$&half rise=1 td=$&edge_5
meas tran full_fall when v(q_full)=$&half fall=1 td=$&edge_6
let full_rise_ps = 1e12*(full_rise - edge_5)
let full_fall_ps = 1e12*(full_fall - edge_6)
meas tran full_current avg i(vdd_full) from=$&edge_4 to=$&edge_6
let full_current_ua = -1e6*full_current
echo "clock_cap_ff = $&clock_cap_ff"
echo "clk_to_q_full_rise_ps = $&full_rise_ps"
echo "clk_to_q_full_fall_ps = $&full_fall_ps"
echo "current_full_ua = $&full_current_ua"

foreach copy low mid top
  meas tran small_rise when v(q_$copy)=$&half rise=1 td=$&edge_4
  meas tran small_fall when v(q_$copy)=$&half fall=1 td=$&edge_5
  let rise_ps = 1e12*(small_rise - edge_4)
  let fall_ps = 1e12*(small_fall - edge_5)

* Current while the data toggle on every edge
  let from = 2*period
  let to = 6*period
  meas tran current avg i(vdd_$copy) from=$&from to=$&to
  let current_ua = -1e6*current

* Kickback: the largest pull of a pin away from its source
  let window = (time ge from) * (time le to)
  let kick = abs(v(inp_$copy) - v(source_p_$copy)) * window
  let kickback_mv = 1e3*vecmax(kick)

* Offset: the input at the edge where q first changes on each ramp
  meas tran flip_up when v(q_$copy)=$&half rise=1 td=$&ramp_up
  let before = flip_up - period
  meas tran edge_up when v(clk)=$&half rise=1 td=$&before
  meas tran input_up find v(diff) at=$&edge_up
  meas tran flip_down when v(q_$copy)=$&half fall=1 td=$&ramp_top
  let before = flip_down - period
  meas tran edge_down when v(clk)=$&half rise=1 td=$&before
  meas tran input_down find v(diff) at=$&edge_down
  let offset_up_mv = 1e3*input_up
  let offset_down_mv = 1e3*input_down

  echo "clk_to_q_20mv_rise_{$copy}_ps = $&rise_ps"
  echo "clk_to_q_20mv_fall_{$copy}_ps = $&fall_ps"
  echo "offset_up_{$copy}_mv = $&offset_up_mv"
  echo "offset_down_{$copy}_mv = $&offset_down_mv"
  echo "kickback_{$copy}_mv = $&kickback_mv"
  echo "current_{$copy}_ua = $&current_ua"
end
.endc
.end
