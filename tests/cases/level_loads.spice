.subckt ulutaps ref phase0 iclk code3 code2 code1 code0 vctrl vdd vss

* CLOCK PATH
xphases ref ref_vdd pd_ref pd_fb clock_ls phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase_b0 phase_b1 phase_b2 phase_b3 phase_b4 phase_b5 phase_b6 phase_b7 monitor_early monitor_late mux_even mux_odd code3 code2 code1 code0 select_even3 select_even2 select_even1 select_even0 select_odd3 select_odd2 select_odd1 select_odd0 vreg vdd vss phase_generator
xdivider ref_vdd lclk vdd vss divider

* ANALOG LOOP
xregulator vctrl vreg vdd vss regulator
cwire_vreg vreg vss {1f*cap_scale*wire_scale}

* INTERPOLATOR
xinterpolator mux_even mux_odd weight7 weight6 weight5 weight4 weight3 weight2 weight1 weight0 mixed mixed_b vreg vdd vss interpolator
xinterpolator_shift mixed mixed_b iclk_ls iclk_ls_b vdd vss level_shifter
+ extra=1
cwire_iclk iclk vss {1f*cap_scale*wire_scale}
.ends ulutaps
