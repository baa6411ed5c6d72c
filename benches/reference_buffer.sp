reference_buffer: delays, crossing skew and edges of the line drive and the vdd clock
.param res_scale=1 cap_scale=1 wire_scale=1
.param fref=4e9
.param period={1/fref}
.param vline=0.55
.param settle={0.05n+7.9*period}
.param settle_fall={settle+period/2}

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vreg vreg 0 {vline}
vregdut vregdut 0 {vline}

* REFERENCE
vref src 0 pulse(0 {vdd} 50p 15p 15p {period/2-15p} {period})
rref src ref_in 200
xbuf 0 vdd ref_in ref BUFx4_ASAP7_75t_R

* BUFFER UNDER TEST
xdut ref ref_vdd inp inn vdut vregdut 0 reference_buffer

* LOADS
* Stage 0, and a second delay stage for the monitor stage's input, both at code 0 (every bank on).
xstage0 inp inn tap_p tap_n 0 0 0 0 vdd vdd vdd vdd vreg 0 delay_stage
xmonitor inp inn mon_p mon_n 0 0 0 0 vdd vdd vdd vdd vreg 0 delay_stage
cwinp inp 0 {0.15f*cap_scale*wire_scale}
cwinn inn 0 {0.15f*cap_scale*wire_scale}
xdivider ref_vdd lclk vdd 0 divider
clclk lclk 0 2f
xdetector ref_vdd lost vdd 0 reference_detector
cwref ref_vdd 0 {0.15f*cap_scale*wire_scale}

* The run starts from zero (uic), like a power-up.
.options method=trap
.tran 0.5p {0.05n+16*period} 0 1p uic

* DELAYS, from cycle 8
.meas tran ref_to_inp_rise trig v(ref) val={vdd/2} rise=1 td=settle targ v(inp) val={vline/2} rise=1 td=settle
.meas tran ref_to_inp_fall trig v(ref) val={vdd/2} fall=1 td=settle_fall targ v(inp) val={vline/2} fall=1 td=settle_fall
.meas tran ref_to_inp_ps param='0.5e12*(ref_to_inp_rise+ref_to_inp_fall)'
.meas tran ref_to_inp_rise_ps param='1e12*ref_to_inp_rise'
.meas tran ref_to_inp_fall_ps param='1e12*ref_to_inp_fall'
.meas tran ref_to_vdd_rise trig v(ref) val={vdd/2} rise=1 td=settle targ v(ref_vdd) val={vdd/2} rise=1 td=settle
.meas tran ref_to_vdd_fall trig v(ref) val={vdd/2} fall=1 td=settle_fall targ v(ref_vdd) val={vdd/2} fall=1 td=settle_fall
.meas tran ref_vdd_delay_ps param='0.5e12*(ref_to_vdd_rise+ref_to_vdd_fall)'

* CROSSING SKEW, inp against inn at mid-swing
.meas tran inp_up when v(inp)={vline/2} rise=1 td=settle
.meas tran inn_down when v(inn)={vline/2} fall=1 td=settle
.meas tran inp_down when v(inp)={vline/2} fall=1 td=settle_fall
.meas tran inn_up when v(inn)={vline/2} rise=1 td=settle_fall
.meas tran skew_rise_ps param='1e12*(inp_up-inn_down)'
.meas tran skew_fall_ps param='1e12*(inp_down-inn_up)'
.meas tran cross_level_rise find v(inp) when v(inp)=v(inn) rise=1 td=settle
.meas tran cross_level_fall find v(inp) when v(inp)=v(inn) fall=1 td=settle_fall
.meas tran cross_rise_pct param='100*cross_level_rise/vline'
.meas tran cross_fall_pct param='100*cross_level_fall/vline'

* EDGES, 20 to 80 %
.meas tran inp_rise trig v(inp) val={0.2*vline} rise=1 td=settle targ v(inp) val={0.8*vline} rise=1 td=settle
.meas tran inp_fall trig v(inp) val={0.8*vline} fall=1 td=settle_fall targ v(inp) val={0.2*vline} fall=1 td=settle_fall
.meas tran inn_rise trig v(inn) val={0.2*vline} rise=1 td=settle_fall targ v(inn) val={0.8*vline} rise=1 td=settle_fall
.meas tran inn_fall trig v(inn) val={0.8*vline} fall=1 td=settle targ v(inn) val={0.2*vline} fall=1 td=settle
.meas tran inp_rise_ps param='1e12*inp_rise'
.meas tran inp_fall_ps param='1e12*inp_fall'
.meas tran inn_rise_ps param='1e12*inn_rise'
.meas tran inn_fall_ps param='1e12*inn_fall'
.meas tran tap_rise trig v(tap_p) val={0.2*vline} rise=1 td=settle targ v(tap_p) val={0.8*vline} rise=1 td=settle
.meas tran tap_fall trig v(tap_p) val={0.8*vline} fall=1 td=settle_fall targ v(tap_p) val={0.2*vline} fall=1 td=settle_fall
.meas tran tap_rise_ps param='1e12*tap_rise'
.meas tran tap_fall_ps param='1e12*tap_fall'
.meas tran ref_vdd_rise trig v(ref_vdd) val={0.2*vdd} rise=1 td=settle targ v(ref_vdd) val={0.8*vdd} rise=1 td=settle
.meas tran ref_vdd_rise_ps param='1e12*ref_vdd_rise'

* DUTY CYCLE AND CURRENT, cycles 8 to 16
.meas tran inp_high trig v(inp) val={vline/2} rise=1 td=settle targ v(inp) val={vline/2} fall=1 td=settle_fall
.meas tran inp_duty_pct param='100*inp_high/period'
.meas tran ref_high trig v(ref) val={vdd/2} rise=1 td=settle targ v(ref) val={vdd/2} fall=1 td=settle
.meas tran ref_duty_pct param='100*ref_high/period'
.meas tran vreg_avg avg i(vregdut) from={0.05n+8*period} to={0.05n+16*period}
.meas tran vdd_avg avg i(vdut) from={0.05n+8*period} to={0.05n+16*period}
.meas tran vreg_ua param='-1e6*vreg_avg'
.meas tran stages_avg avg i(vreg) from={0.05n+8*period} to={0.05n+16*period}
.meas tran stages_ua param='-1e6*stages_avg'
.meas tran vdd_ua param='-1e6*vdd_avg'
.end
