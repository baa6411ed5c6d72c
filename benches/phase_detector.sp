phase_detector: up and dn pulse widths against the skew of fb behind ref
.param res_scale=1 cap_scale=1 wire_scale=1
.param fref=4e9
.param period={1/fref}

* REFERENCES
* fb lags ref by a skew that changes each cycle (0, -20, -10, -5, 0, 5, 10, 20 ps, then 0); the detector
* resets well inside a cycle, so every cycle is measured on its own.
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vref ref_src 0 pulse(0 {vdd} 50p 15p 15p {period/2-15p} {period})
vfb fb_src 0 pwl(0 0
+ {50p+0*period} 0 {50p+0*period+15p} {vdd} {50p+0*period+period/2} {vdd} {50p+0*period+period/2+15p} 0
+ {50p+1*period-20p} 0 {50p+1*period-20p+15p} {vdd} {50p+1*period-20p+period/2} {vdd} {50p+1*period-20p+period/2+15p} 0
+ {50p+2*period-10p} 0 {50p+2*period-10p+15p} {vdd} {50p+2*period-10p+period/2} {vdd} {50p+2*period-10p+period/2+15p} 0
+ {50p+3*period-5p} 0 {50p+3*period-5p+15p} {vdd} {50p+3*period-5p+period/2} {vdd} {50p+3*period-5p+period/2+15p} 0
+ {50p+4*period} 0 {50p+4*period+15p} {vdd} {50p+4*period+period/2} {vdd} {50p+4*period+period/2+15p} 0
+ {50p+5*period+5p} 0 {50p+5*period+5p+15p} {vdd} {50p+5*period+5p+period/2} {vdd} {50p+5*period+5p+period/2+15p} 0
+ {50p+6*period+10p} 0 {50p+6*period+10p+15p} {vdd} {50p+6*period+10p+period/2} {vdd} {50p+6*period+10p+period/2+15p} 0
+ {50p+7*period+20p} 0 {50p+7*period+20p+15p} {vdd} {50p+7*period+20p+period/2} {vdd} {50p+7*period+20p+period/2+15p} 0
+ {50p+8*period} 0 {50p+8*period+15p} {vdd} {50p+8*period+period/2} {vdd} {50p+8*period+period/2+15p} 0)
rref ref_src ref_in 200
rfb fb_src fb_in 200
xbref 0 vdd ref_in ref BUFx4_ASAP7_75t_R
xbfb 0 vdd fb_in fb BUFx4_ASAP7_75t_R

* DETECTOR UNDER TEST, loaded by the pump
* The pump's pass gates load up and upb with 4 + 4 fins and dn and dnb with 3 + 3, so the pump is the
* load rather than equal capacitors. Its vctrl is held near lock and its current goes to its own supply.
xdut ref fb up upb dn dnb vdut 0 phase_detector
vpump_vctrl pump_vctrl 0 0.30
vpump_vreg pump_vreg 0 0.50
xpump up upb dn dnb pump_vctrl pump_vreg vdd vdd 0 charge_pump
cwup up 0 {0.15f*cap_scale*wire_scale}
cwupb upb 0 {0.15f*cap_scale*wire_scale}
cwdn dn 0 {0.15f*cap_scale*wire_scale}
cwdnb dnb 0 {0.15f*cap_scale*wire_scale}

* The run starts from zero (uic), like a power-up.
.options method=trap
.tran 0.5p {0.05n+9*period} 0 1p uic

* WIDTHS, each cycle
.meas tran up_m20 trig v(up) val={vdd/2} rise=1 td={1*period} targ v(up) val={vdd/2} fall=1 td={1.4*period}
.meas tran dn_m20 trig v(dn) val={vdd/2} rise=1 td={1*period} targ v(dn) val={vdd/2} fall=1 td={1.4*period}
.meas tran up_m10 trig v(up) val={vdd/2} rise=1 td={2*period} targ v(up) val={vdd/2} fall=1 td={2.4*period}
.meas tran dn_m10 trig v(dn) val={vdd/2} rise=1 td={2*period} targ v(dn) val={vdd/2} fall=1 td={2.4*period}
.meas tran up_m5 trig v(up) val={vdd/2} rise=1 td={3*period} targ v(up) val={vdd/2} fall=1 td={3.4*period}
.meas tran dn_m5 trig v(dn) val={vdd/2} rise=1 td={3*period} targ v(dn) val={vdd/2} fall=1 td={3.4*period}
.meas tran up_0 trig v(up) val={vdd/2} rise=1 td={4*period} targ v(up) val={vdd/2} fall=1 td={4.4*period}
.meas tran dn_0 trig v(dn) val={vdd/2} rise=1 td={4*period} targ v(dn) val={vdd/2} fall=1 td={4.4*period}
.meas tran up_p5 trig v(up) val={vdd/2} rise=1 td={5*period} targ v(up) val={vdd/2} fall=1 td={5.4*period}
.meas tran dn_p5 trig v(dn) val={vdd/2} rise=1 td={5*period} targ v(dn) val={vdd/2} fall=1 td={5.4*period}
.meas tran up_p10 trig v(up) val={vdd/2} rise=1 td={6*period} targ v(up) val={vdd/2} fall=1 td={6.4*period}
.meas tran dn_p10 trig v(dn) val={vdd/2} rise=1 td={6*period} targ v(dn) val={vdd/2} fall=1 td={6.4*period}
.meas tran up_p20 trig v(up) val={vdd/2} rise=1 td={7*period} targ v(up) val={vdd/2} fall=1 td={7.4*period}
.meas tran dn_p20 trig v(dn) val={vdd/2} rise=1 td={7*period} targ v(dn) val={vdd/2} fall=1 td={7.4*period}

* ZERO SKEW, cycle 4
.meas tran upb_0 trig v(upb) val={vdd/2} fall=1 td={4*period} targ v(upb) val={vdd/2} rise=1 td={4.4*period}
.meas tran dnb_0 trig v(dnb) val={vdd/2} fall=1 td={4*period} targ v(dnb) val={vdd/2} rise=1 td={4.4*period}
.meas tran up_width_ps param='1e12*up_0'
.meas tran dn_width_ps param='1e12*dn_0'
.meas tran upb_width_ps param='1e12*upb_0'
.meas tran dnb_width_ps param='1e12*dnb_0'
.meas tran width_mismatch_ps param='1e12*(up_0-dn_0)'
.meas tran up_upb_cross trig v(up) val={vdd/2} rise=1 td={4*period} targ v(upb) val={vdd/2} fall=1 td={4*period}
.meas tran dn_dnb_cross trig v(dn) val={vdd/2} rise=1 td={4*period} targ v(dnb) val={vdd/2} fall=1 td={4*period}
.meas tran up_upb_skew_ps param='1e12*up_upb_cross'
.meas tran dn_dnb_skew_ps param='1e12*dn_dnb_cross'
.meas tran ref_to_up trig v(ref) val={vdd/2} rise=1 td={4*period} targ v(up) val={vdd/2} rise=1 td={4*period}
.meas tran fb_to_dn trig v(fb) val={vdd/2} rise=1 td={4*period} targ v(dn) val={vdd/2} rise=1 td={4*period}
.meas tran ref_to_up_ps param='1e12*ref_to_up'
.meas tran fb_to_dn_ps param='1e12*fb_to_dn'
.meas tran ref_to_upb trig v(ref) val={vdd/2} rise=1 td={4*period} targ v(upb) val={vdd/2} fall=1 td={4*period}
.meas tran fb_to_dnb trig v(fb) val={vdd/2} rise=1 td={4*period} targ v(dnb) val={vdd/2} fall=1 td={4*period}

* PATH SKEW, the up side's delay less the down side's at zero skew
.meas tran path_skew_ps param='1e12*(ref_to_up-fb_to_dn)'
.meas tran path_skew_b_ps param='1e12*(ref_to_upb-fb_to_dnb)'
.meas tran reset_to_up trig v(xdut.resetn) val={vdd/2} fall=1 td={4*period} targ v(up) val={vdd/2} fall=1 td={4.4*period}
.meas tran reset_to_up_ps param='1e12*reset_to_up'
.meas tran assert trig v(xdut.qn_fb) val={vdd/2} fall=1 td={4*period} targ v(xdut.resetn) val={vdd/2} fall=1 td={4*period}
.meas tran assert_ps param='1e12*assert'
.meas tran blind trig v(ref) val={vdd/2} rise=1 td={4*period} targ v(xdut.resetn) val={vdd/2} rise=1 td={4.4*period}
.meas tran blind_ps param='1e12*blind'
.meas tran current_avg avg i(vdut) from={0.05n+4*period} to={0.05n+5*period}
.meas tran current_ua param='-1e6*current_avg'

* TRANSFER, up width less dn width at each skew
.meas tran net_m20_ps param='1e12*(up_m20-dn_m20)'
.meas tran net_m10_ps param='1e12*(up_m10-dn_m10)'
.meas tran net_m5_ps param='1e12*(up_m5-dn_m5)'
.meas tran net_0_ps param='1e12*(up_0-dn_0)'
.meas tran net_p5_ps param='1e12*(up_p5-dn_p5)'
.meas tran net_p10_ps param='1e12*(up_p10-dn_p10)'
.meas tran net_p20_ps param='1e12*(up_p20-dn_p20)'
.meas tran slope param='(net_p20_ps-net_m20_ps)/40'
.meas tran slope_inner param='(net_p5_ps-net_m5_ps)/10'
.end
