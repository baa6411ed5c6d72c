divider: division ratio, duty cycle, delay and current at the reference rate
.param res_scale=1 cap_scale=1 wire_scale=1
.param fref=4e9
.param period={1/fref}

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* REFERENCE
vref src 0 pulse(0 {vdd} 50p 15p 15p {period/2-15p} {period})
rref src ref_in 200
xbuf 0 vdd ref_in clk BUFx4_ASAP7_75t_R

* DIVIDER UNDER TEST
xdut clk out vdut 0 divider
cout out 0 2f
cwire out 0 {0.15f*cap_scale*wire_scale}

* POWER-UP STATES
* The run starts with every node at zero (uic), since the operating point does not converge at ff.
* Four more dividers start from forced states of their dynamic nodes, mid-rail included.
xup1 clk out1 vdd 0 divider
xup2 clk out2 vdd 0 divider
xup3 clk out3 vdd 0 divider
xup4 clk out4 vdd 0 divider
cout1 out1 0 2f
cout2 out2 0 2f
cout3 out3 0 2f
cout4 out4 0 2f
.ic v(xup1.q1)=0 v(xup1.q2)=0 v(xup1.q3)=0 v(xup1.x1)=0 v(xup1.x2)=0 v(xup1.x3)=0
.ic v(xup2.q1)={vdd} v(xup2.q2)={vdd} v(xup2.q3)={vdd} v(xup2.y1)=0 v(xup2.y2)=0 v(xup2.y3)=0
.ic v(xup3.q1)=0 v(xup3.q2)={vdd} v(xup3.q3)=0 v(xup3.x1)={vdd} v(xup3.x2)=0 v(xup3.x3)={vdd}
.ic v(xup4.q1)={vdd/2} v(xup4.q2)={vdd/2} v(xup4.q3)={vdd/2} v(xup4.x1)={vdd/2} v(xup4.y1)={vdd/2} v(xup4.y2)={vdd/2}

.options method=trap
.tran 0.5p {0.5n+48*period} 0 1p uic

* TIMING
.meas tran out_period trig v(out) val={vdd/2} rise=2 targ v(out) val={vdd/2} rise=4
.meas tran out_high trig v(out) val={vdd/2} rise=3 targ v(out) val={vdd/2} fall=3
.meas tran duty_pct param='100*out_high/(out_period/2)'
.meas tran current_avg avg i(vdut) from={0.5n+8*period} to={0.5n+40*period}
.meas tran current_ua param='-1e6*current_avg'

* EDGE COUNTS
* Reference edges are counted over three output periods, after eight reference cycles of start-up.
.control
run
let half = v(vdd)[0]/2
let n = length(time)
let on = v(clk) gt half
let rises = (on[1,n-1] - on[0,n-2]) gt 0.5
let at = time[1,n-1]
meas tran clk_period trig v(clk) val=$&half rise=2 targ v(clk) val=$&half rise=3
let settle = 8 * clk_period
let ratio_min = 100
let ratio_max = 0
foreach name out out1 out2 out3 out4
  meas tran first_$name when v($name)=$&half rise=1 from=$&settle
  meas tran last_$name when v($name)=$&half rise=4 from=$&settle
  let window = (at gt first_$name) * (at le last_$name)
  let ratio = mean(rises * window) * length(window) / 3
  if ratio < ratio_min
    let ratio_min = ratio
  end
  if ratio > ratio_max
    let ratio_max = ratio
  end
end
echo division_ratio_min = $&ratio_min
echo division_ratio_max = $&ratio_max

meas tran out_edge when v(out)=$&half rise=3
let early = out_edge - clk_period
meas tran clk_edge when v(clk)=$&half rise=1 from=$&early
let clk_to_out_ps = 1e12 * (out_edge - clk_edge)
echo clk_to_out_ps = $&clk_to_out_ps
quit
.endc
.end
