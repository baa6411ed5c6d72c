.subckt ulutaps ref phase[0] phase[1] phase[2] phase[3] phase[4] phase[5] phase[6] phase[7] iclk lclk code[3] code[2] code[1] code[0] preset pump_on select_even[3] select_even[2] select_even[1] select_even[0] select_odd[3] select_odd[2] select_odd[1] select_odd[0] weight[7] weight[6] weight[5] weight[4] weight[3] weight[2] weight[1] weight[0] late guard[3] guard[2] guard[1] guard[0] mon_early mon_late rail_low rail_high ref_lost vctrl vdd vss

* CLOCK PATH
xphases ref ref_vdd pd_ref pd_fb clock_ls phase[0] phase[1] phase[2] phase[3] phase[4] phase[5] phase[6] phase[7] phase_b[0] phase_b[1] phase_b[2] phase_b[3] phase_b[4] phase_b[5] phase_b[6] phase_b[7] monitor_early monitor_late mux_even mux_odd code[3] code[2] code[1] code[0] select_even[3] select_even[2] select_even[1] select_even[0] select_odd[3] select_odd[2] select_odd[1] select_odd[0] vreg vdd vss phase_generator
xdivider ref_vdd lclk vdd vss divider
xlost ref_vdd ref_lost vdd vss reference_detector
cwire_ref_vdd ref_vdd vss {1f*cap_scale*wire_scale}
cwire_lclk lclk vss {1f*cap_scale*wire_scale}

* ANALOG LOOP
xdetector pd_ref pd_fb up upb dn dnb vdd vss phase_detector
xpump up upb dn dnb vctrl vreg pump_on vdd vss charge_pump
xfilter vctrl code[3] code[2] code[1] code[0] preset ladder_mid vdd vss loop_filter
xregulator vctrl vreg vdd vss regulator
xladder vdd vss ladder_low ladder_mid ladder_high rail_ladder
cwire_vctrl vctrl vss {0.15f*cap_scale*wire_scale}
cwire_vreg vreg vss {1f*cap_scale*wire_scale}

* SEARCH, GUARD AND MONITOR SAMPLERS
* late reads tap 8 low at the reference edge; the guard reads phases 2, 3, 5 and 6
xlate clock_ls phase_b[0] phase[0] late late_b vdd vss sampler
xguard0 clock_ls phase[2] phase_b[2] guard[0] guard_b[0] vdd vss sampler
xguard1 clock_ls phase[3] phase_b[3] guard[1] guard_b[1] vdd vss sampler
xguard2 clock_ls phase[5] phase_b[5] guard[2] guard_b[2] vdd vss sampler
xguard3 clock_ls phase[6] phase_b[6] guard[3] guard_b[3] vdd vss sampler
xmonitor_early monitor_early phase[0] phase_b[0] mon_early mon_early_b vdd vss sampler
xmonitor_late monitor_late phase[0] phase_b[0] mon_late mon_late_b vdd vss sampler
cwire_clock_ls clock_ls vss {1f*cap_scale*wire_scale}

* DUMMY SAMPLER INPUTS
* Phase 0 carries three sampler inputs on each side; the others are made equal
* with gate loads of one input pair.
Ndummy1 vss phase[1] vss vss nmos_lvt l=20n nfin=16
Ndummy2 vss phase_b[1] vss vss nmos_lvt l=20n nfin=16
Ndummy3 vss phase[1] vss vss nmos_lvt l=20n nfin=16
Ndummy4 vss phase_b[1] vss vss nmos_lvt l=20n nfin=16
Ndummy5 vss phase[1] vss vss nmos_lvt l=20n nfin=16
Ndummy6 vss phase_b[1] vss vss nmos_lvt l=20n nfin=16
Ndummy7 vss phase[2] vss vss nmos_lvt l=20n nfin=16
Ndummy8 vss phase_b[2] vss vss nmos_lvt l=20n nfin=16
Ndummy9 vss phase[2] vss vss nmos_lvt l=20n nfin=16
Ndummy10 vss phase_b[2] vss vss nmos_lvt l=20n nfin=16
Ndummy11 vss phase[3] vss vss nmos_lvt l=20n nfin=16
Ndummy12 vss phase_b[3] vss vss nmos_lvt l=20n nfin=16
Ndummy13 vss phase[3] vss vss nmos_lvt l=20n nfin=16
Ndummy14 vss phase_b[3] vss vss nmos_lvt l=20n nfin=16
Ndummy15 vss phase[4] vss vss nmos_lvt l=20n nfin=16
Ndummy16 vss phase_b[4] vss vss nmos_lvt l=20n nfin=16
Ndummy17 vss phase[4] vss vss nmos_lvt l=20n nfin=16
Ndummy18 vss phase_b[4] vss vss nmos_lvt l=20n nfin=16
Ndummy19 vss phase[4] vss vss nmos_lvt l=20n nfin=16
Ndummy20 vss phase_b[4] vss vss nmos_lvt l=20n nfin=16
Ndummy21 vss phase[5] vss vss nmos_lvt l=20n nfin=16
Ndummy22 vss phase_b[5] vss vss nmos_lvt l=20n nfin=16
Ndummy23 vss phase[5] vss vss nmos_lvt l=20n nfin=16
Ndummy24 vss phase_b[5] vss vss nmos_lvt l=20n nfin=16
Ndummy25 vss phase[6] vss vss nmos_lvt l=20n nfin=16
Ndummy26 vss phase_b[6] vss vss nmos_lvt l=20n nfin=16
Ndummy27 vss phase[6] vss vss nmos_lvt l=20n nfin=16
Ndummy28 vss phase_b[6] vss vss nmos_lvt l=20n nfin=16
Ndummy29 vss phase[7] vss vss nmos_lvt l=20n nfin=16
Ndummy30 vss phase_b[7] vss vss nmos_lvt l=20n nfin=16
Ndummy31 vss phase[7] vss vss nmos_lvt l=20n nfin=16
Ndummy32 vss phase_b[7] vss vss nmos_lvt l=20n nfin=16
Ndummy33 vss phase[7] vss vss nmos_lvt l=20n nfin=16
Ndummy34 vss phase_b[7] vss vss nmos_lvt l=20n nfin=16

* RAIL COMPARATORS
* A PMOS-input sampler reads the low rail, where an NMOS pair cannot resolve
xrail_low lclk ladder_low vctrl rail_low rail_low_b vdd vss sampler_pmos
xrail_high lclk vctrl ladder_high rail_high rail_high_b vdd vss sampler

* INTERPOLATOR
xinterpolator mux_even mux_odd weight[7] weight[6] weight[5] weight[4] weight[3] weight[2] weight[1] weight[0] mixed mixed_b vreg vdd vss interpolator
xinterpolator_shift mixed mixed_b iclk_ls iclk_ls_b vdd vss level_shifter
xinterpolator_buffer vss vdd iclk_ls iclk_i INVx3_ASAP7_75t_R
xinterpolator_buffer_b vss vdd iclk_ls_b iclk_b INVx3_ASAP7_75t_R
xinterpolator_out vss vdd iclk_i iclk INVx4_ASAP7_75t_R
cwire_iclk_i iclk_i vss {0.15f*cap_scale*wire_scale}
cwire_iclk_b iclk_b vss {0.15f*cap_scale*wire_scale}
cwire_iclk iclk vss {1f*cap_scale*wire_scale}
.ends ulutaps
