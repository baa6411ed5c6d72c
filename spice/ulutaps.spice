.subckt ulutaps ref phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 iclk lclk code3 code2 code1 code0 preset pump_on select_even3 select_even2 select_even1 select_even0 select_odd3 select_odd2 select_odd1 select_odd0 weight7 weight6 weight5 weight4 weight3 weight2 weight1 weight0 late guard3 guard2 guard1 guard0 mon_early mon_late rail_low rail_high ref_lost vctrl vdd vss

* CLOCK PATH
xphases ref ref_vdd pd_ref pd_fb clock_ls phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase_b0 phase_b1 phase_b2 phase_b3 phase_b4 phase_b5 phase_b6 phase_b7 monitor_early monitor_late mux_even mux_odd code3 code2 code1 code0 select_even3 select_even2 select_even1 select_even0 select_odd3 select_odd2 select_odd1 select_odd0 vreg vdd vss phase_generator
xdivider ref_vdd lclk vdd vss divider
xlost ref_vdd ref_lost vdd vss reference_detector
cwire_ref_vdd ref_vdd vss {1f*cap_scale*wire_scale}
cwire_lclk lclk vss {1f*cap_scale*wire_scale}

* ANALOG LOOP
xdetector pd_ref pd_fb up upb dn dnb vdd vss phase_detector
xpump up upb dn dnb vctrl vreg pump_on vdd vss charge_pump
* the filter's preset switch takes the preset cell's level, which does not follow vdd (R17)
xfilter vctrl code3 code2 code1 code0 preset preset_level vdd vss loop_filter
xregulator vctrl vreg vdd vss regulator
xladder vdd vss ladder_low ladder_mid ladder_high rail_ladder
xpreset vdd vss preset_level preset_reference
cwire_vctrl vctrl vss {0.15f*cap_scale*wire_scale}
cwire_vreg vreg vss {1f*cap_scale*wire_scale}

* SEARCH, GUARD AND MONITOR SAMPLERS
* late reads tap 8 low at the reference edge; the guard reads phases 2, 3, 5 and 6
xlate clock_ls phase_b0 phase0 late late_b vdd vss sampler
xguard0 clock_ls phase2 phase_b2 guard0 guard_b0 vdd vss sampler
xguard1 clock_ls phase3 phase_b3 guard1 guard_b1 vdd vss sampler
xguard2 clock_ls phase5 phase_b5 guard2 guard_b2 vdd vss sampler
xguard3 clock_ls phase6 phase_b6 guard3 guard_b3 vdd vss sampler
xmonitor_early monitor_early phase0 phase_b0 mon_early mon_early_b vdd vss sampler
xmonitor_late monitor_late phase0 phase_b0 mon_late mon_late_b vdd vss sampler
cwire_clock_ls clock_ls vss {1f*cap_scale*wire_scale}

* DUMMY SAMPLER INPUTS
* Phase 0 carries three sampler inputs on each side; the others are made equal
* with gate loads of one input pair.
Ndummy1 vss phase1 vss vss nmos_lvt l=20n nfin=16
Ndummy2 vss phase_b1 vss vss nmos_lvt l=20n nfin=16
Ndummy3 vss phase1 vss vss nmos_lvt l=20n nfin=16
Ndummy4 vss phase_b1 vss vss nmos_lvt l=20n nfin=16
Ndummy5 vss phase1 vss vss nmos_lvt l=20n nfin=16
Ndummy6 vss phase_b1 vss vss nmos_lvt l=20n nfin=16
Ndummy7 vss phase2 vss vss nmos_lvt l=20n nfin=16
Ndummy8 vss phase_b2 vss vss nmos_lvt l=20n nfin=16
Ndummy9 vss phase2 vss vss nmos_lvt l=20n nfin=16
Ndummy10 vss phase_b2 vss vss nmos_lvt l=20n nfin=16
Ndummy11 vss phase3 vss vss nmos_lvt l=20n nfin=16
Ndummy12 vss phase_b3 vss vss nmos_lvt l=20n nfin=16
Ndummy13 vss phase3 vss vss nmos_lvt l=20n nfin=16
Ndummy14 vss phase_b3 vss vss nmos_lvt l=20n nfin=16
Ndummy15 vss phase4 vss vss nmos_lvt l=20n nfin=16
Ndummy16 vss phase_b4 vss vss nmos_lvt l=20n nfin=16
Ndummy17 vss phase4 vss vss nmos_lvt l=20n nfin=16
Ndummy18 vss phase_b4 vss vss nmos_lvt l=20n nfin=16
Ndummy19 vss phase4 vss vss nmos_lvt l=20n nfin=16
Ndummy20 vss phase_b4 vss vss nmos_lvt l=20n nfin=16
Ndummy21 vss phase5 vss vss nmos_lvt l=20n nfin=16
Ndummy22 vss phase_b5 vss vss nmos_lvt l=20n nfin=16
Ndummy23 vss phase5 vss vss nmos_lvt l=20n nfin=16
Ndummy24 vss phase_b5 vss vss nmos_lvt l=20n nfin=16
Ndummy25 vss phase6 vss vss nmos_lvt l=20n nfin=16
Ndummy26 vss phase_b6 vss vss nmos_lvt l=20n nfin=16
Ndummy27 vss phase6 vss vss nmos_lvt l=20n nfin=16
Ndummy28 vss phase_b6 vss vss nmos_lvt l=20n nfin=16
Ndummy29 vss phase7 vss vss nmos_lvt l=20n nfin=16
Ndummy30 vss phase_b7 vss vss nmos_lvt l=20n nfin=16
Ndummy31 vss phase7 vss vss nmos_lvt l=20n nfin=16
Ndummy32 vss phase_b7 vss vss nmos_lvt l=20n nfin=16
Ndummy33 vss phase7 vss vss nmos_lvt l=20n nfin=16
Ndummy34 vss phase_b7 vss vss nmos_lvt l=20n nfin=16

* RAIL COMPARATORS
* The comparators read vctrl through an RC of 10 ns. Wired straight to the filter, their kickback at
* each lclk edge moved vctrl by about 1 mV for four reference cycles, which the loop followed as an
* error ripple of 4 ps peak to peak with lclk's period (rail_flags-vctrl-kickback).
rrail_sense vctrl vctrl_sense {100k*res_scale}
crail_sense vctrl_sense vss {100f*cap_scale}
* A PMOS-input sampler reads the low rail, where an NMOS pair cannot resolve
xrail_low lclk ladder_low vctrl_sense rail_low rail_low_b vdd vss sampler_pmos
xrail_high lclk vctrl_sense ladder_high rail_high rail_high_b vdd vss sampler

* INTERPOLATOR
xinterpolator mux_even mux_odd weight7 weight6 weight5 weight4 weight3 weight2 weight1 weight0 mixed mixed_b vreg vdd vss interpolator
xinterpolator_shift mixed mixed_b iclk_ls iclk_ls_b vdd vss level_shifter
xinterpolator_buffer vss vdd iclk_ls iclk_i INVx3_ASAP7_75t_R
xinterpolator_buffer_b vss vdd iclk_ls_b iclk_b INVx3_ASAP7_75t_R
xinterpolator_out vss vdd iclk_i iclk INVx4_ASAP7_75t_R
cwire_iclk_i iclk_i vss {0.15f*cap_scale*wire_scale}
cwire_iclk_b iclk_b vss {0.15f*cap_scale*wire_scale}
cwire_iclk iclk vss {1f*cap_scale*wire_scale}
.ends ulutaps
