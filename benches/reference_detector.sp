reference_detector: trip and recovery times with the reference stopped low and high
.param res_scale=1 cap_scale=1 wire_scale=1
.param fref=4e9
.param period={1/fref}
.param delay=50p
.param starts={floor(5n*fref)}
.param runs={floor(5n*fref)}
.param stops={floor(11n*fref)}

* SCHEDULE
* Each change of mode falls in the middle of the level it keeps, so no edge is cut short.
.param stop_low={delay+starts*period+0.75*period}
.param run_low={stop_low+stops*period}
.param stop_high={run_low+runs*period-0.5*period}
.param run_high={stop_high+stops*period}
.param finish={run_high+0.8*runs*period}

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* REFERENCE
vclock clock 0 pulse(0 {vdd} {delay} 15p 15p {period/2-15p} {period})
vmode mode 0 pwl(0 0 {stop_low} 0 {stop_low+1p} 1 {run_low} 1 {run_low+1p} 0
+ {stop_high} 0 {stop_high+1p} 2 {run_high} 2 {run_high+1p} 0)
bsource source 0 v = v(mode) < 0.5 ? v(clock) : (v(mode) < 1.5 ? 0 : {vdd})
rsource source ref_in 200
xbuf 0 vdd ref_in ref BUFx4_ASAP7_75t_R

* DETECTOR UNDER TEST
xdut ref lost vdut 0 reference_detector

* With the reference stopped, Newton needs 8 to 15 iterations a step at the default abstol of 1 pA on
* these models; 10 pA gives the same figures to five digits in a quarter of the time. The operating
* point does not converge either, so the run starts from zero (uic), a cold start.
.options method=trap abstol=1e-11
.tran 0.5p {finish} 0 1p uic

* RUNNING
.meas tran hold_min min v(xdut.hold) from=3n to={stop_low}
.meas tran hold_min_late min v(xdut.hold) from={run_low+2.5n} to={stop_high}
.meas tran trip_v find v(xdut.hold) when v(xdut.sense1)={vdd/2} rise=1 td={stop_low}
.meas tran margin_mv param='1000*(min(hold_min,hold_min_late)-trip_v)'
.meas tran lost_max_running max v(lost) from=3n to={stop_low}
.meas tran lost_max_rerun max v(lost) from={run_low+2.5n} to={stop_high}
.meas tran current_avg avg i(vdut) from=3n to={3n+4*period}
.meas tran current_ua param='-1e6*current_avg'

* STOPPED LOW
.meas tran last_edge_low when v(ref)={vdd/2} fall=1 td={stop_low-0.5*period}
.meas tran lost_rise_low when v(lost)={vdd/2} rise=1 td={stop_low}
.meas tran trip_low_ns param='1e9*(lost_rise_low-last_edge_low)'
.meas tran return_edge_low when v(ref)={vdd/2} rise=1 td={run_low}
.meas tran lost_fall_low when v(lost)={vdd/2} fall=1 td={run_low}
.meas tran recover_low_ps param='1e12*(lost_fall_low-return_edge_low)'

* STOPPED HIGH
.meas tran last_edge_high when v(ref)={vdd/2} rise=1 td={stop_high-0.5*period}
.meas tran lost_rise_high when v(lost)={vdd/2} rise=1 td={stop_high}
.meas tran trip_high_ns param='1e9*(lost_rise_high-last_edge_high)'
.meas tran return_edge_high when v(ref)={vdd/2} fall=1 td={run_high}
.meas tran lost_fall_high when v(lost)={vdd/2} fall=1 td={run_high}
.meas tran recover_high_ps param='1e12*(lost_fall_high-return_edge_high)'
.end
