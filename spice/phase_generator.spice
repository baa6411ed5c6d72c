.subckt phase_generator ref ref_vdd pd_ref pd_fb clock_ls phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase_b0 phase_b1 phase_b2 phase_b3 phase_b4 phase_b5 phase_b6 phase_b7 monitor_early monitor_late mux_even mux_odd code3 code2 code1 code0 select_even3 select_even2 select_even1 select_even0 select_odd3 select_odd2 select_odd1 select_odd0 vreg vdd vss

* CODE DRIVERS
* Kit inverters on vdd, since every bank enable of the line sits on these nets
xcode_on0 vss vdd code0 on0 INVx2_ASAP7_75t_R
xcode_off0 vss vdd on0 off0 INVx2_ASAP7_75t_R
xcode_on1 vss vdd code1 on1 INVx2_ASAP7_75t_R
xcode_off1 vss vdd on1 off1 INVx2_ASAP7_75t_R
xcode_on2 vss vdd code2 on2 INVx2_ASAP7_75t_R
xcode_off2 vss vdd on2 off2 INVx2_ASAP7_75t_R
xcode_on3 vss vdd code3 on3 INVx2_ASAP7_75t_R
xcode_off3 vss vdd on3 off3 INVx2_ASAP7_75t_R
cwire_on0 on0 vss {1f*cap_scale*wire_scale}
cwire_off0 off0 vss {1f*cap_scale*wire_scale}
cwire_on1 on1 vss {1f*cap_scale*wire_scale}
cwire_off1 off1 vss {1f*cap_scale*wire_scale}
cwire_on2 on2 vss {1f*cap_scale*wire_scale}
cwire_off2 off2 vss {1f*cap_scale*wire_scale}
cwire_on3 on3 vss {1f*cap_scale*wire_scale}
cwire_off3 off3 vss {1f*cap_scale*wire_scale}

* REFERENCE AND LINE
xreference ref ref_vdd inp inn vdd vreg vss reference_buffer
xline inp inn tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8 tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8 off3 off2 off1 off0 on3 on2 on1 on0 vreg vss delay_line
xmonitor inp inn monitor_early monitor_late off3 off2 off1 off0 on3 on2 on1 on0 vreg vdd vss monitor_stage
cwire_inp inp vss {0.15f*cap_scale*wire_scale}
cwire_inn inn vss {0.15f*cap_scale*wire_scale}
cwire_vreg vreg vss {1f*cap_scale*wire_scale}

* LEVEL SHIFTERS AND FIRST BUFFERS
* Every shifter output drives one INVx3, and every INVx3 output drives one
* INVx3 and one INVx4, used or dummy, so that each tap sees the same load.
xshift0 tap_p0 tap_n0 shifted0 shifted_b0 vdd vss level_shifter
xfirst0 vss vdd shifted0 first0 INVx3_ASAP7_75t_R
xfirst_b0 vss vdd shifted_b0 first_b0 INVx3_ASAP7_75t_R
xshift1 tap_p1 tap_n1 shifted1 shifted_b1 vdd vss level_shifter
xfirst1 vss vdd shifted1 first1 INVx3_ASAP7_75t_R
xfirst_b1 vss vdd shifted_b1 first_b1 INVx3_ASAP7_75t_R
xshift2 tap_p2 tap_n2 shifted2 shifted_b2 vdd vss level_shifter
xfirst2 vss vdd shifted2 first2 INVx3_ASAP7_75t_R
xfirst_b2 vss vdd shifted_b2 first_b2 INVx3_ASAP7_75t_R
xshift3 tap_p3 tap_n3 shifted3 shifted_b3 vdd vss level_shifter
xfirst3 vss vdd shifted3 first3 INVx3_ASAP7_75t_R
xfirst_b3 vss vdd shifted_b3 first_b3 INVx3_ASAP7_75t_R
xshift4 tap_p4 tap_n4 shifted4 shifted_b4 vdd vss level_shifter
xfirst4 vss vdd shifted4 first4 INVx3_ASAP7_75t_R
xfirst_b4 vss vdd shifted_b4 first_b4 INVx3_ASAP7_75t_R
xshift5 tap_p5 tap_n5 shifted5 shifted_b5 vdd vss level_shifter
xfirst5 vss vdd shifted5 first5 INVx3_ASAP7_75t_R
xfirst_b5 vss vdd shifted_b5 first_b5 INVx3_ASAP7_75t_R
xshift6 tap_p6 tap_n6 shifted6 shifted_b6 vdd vss level_shifter
xfirst6 vss vdd shifted6 first6 INVx3_ASAP7_75t_R
xfirst_b6 vss vdd shifted_b6 first_b6 INVx3_ASAP7_75t_R
xshift7 tap_p7 tap_n7 shifted7 shifted_b7 vdd vss level_shifter
xfirst7 vss vdd shifted7 first7 INVx3_ASAP7_75t_R
xfirst_b7 vss vdd shifted_b7 first_b7 INVx3_ASAP7_75t_R
xshift8 tap_p8 tap_n8 shifted8 shifted_b8 vdd vss level_shifter
xfirst8 vss vdd shifted8 first8 INVx3_ASAP7_75t_R
xfirst_b8 vss vdd shifted_b8 first_b8 INVx3_ASAP7_75t_R

* DETECTOR BRANCH
* Tap 0 and tap 8 reach the detector through equal paths
xdetector_ref vss vdd first0 pd_ref INVx3_ASAP7_75t_R
xdetector_fb vss vdd first8 pd_fb INVx3_ASAP7_75t_R
xdetector_dummy1 vss vdd first1 detector_dummy1 INVx3_ASAP7_75t_R
xdetector_dummy2 vss vdd first2 detector_dummy2 INVx3_ASAP7_75t_R
xdetector_dummy3 vss vdd first3 detector_dummy3 INVx3_ASAP7_75t_R
xdetector_dummy4 vss vdd first4 detector_dummy4 INVx3_ASAP7_75t_R
xdetector_dummy5 vss vdd first5 detector_dummy5 INVx3_ASAP7_75t_R
xdetector_dummy6 vss vdd first6 detector_dummy6 INVx3_ASAP7_75t_R
xdetector_dummy7 vss vdd first7 detector_dummy7 INVx3_ASAP7_75t_R
xdetector_dummy_b0 vss vdd first_b0 detector_dummy_b0 INVx3_ASAP7_75t_R
xdetector_dummy_b1 vss vdd first_b1 detector_dummy_b1 INVx3_ASAP7_75t_R
xdetector_dummy_b2 vss vdd first_b2 detector_dummy_b2 INVx3_ASAP7_75t_R
xdetector_dummy_b3 vss vdd first_b3 detector_dummy_b3 INVx3_ASAP7_75t_R
xdetector_dummy_b4 vss vdd first_b4 detector_dummy_b4 INVx3_ASAP7_75t_R
xdetector_dummy_b5 vss vdd first_b5 detector_dummy_b5 INVx3_ASAP7_75t_R
xdetector_dummy_b6 vss vdd first_b6 detector_dummy_b6 INVx3_ASAP7_75t_R
xdetector_dummy_b7 vss vdd first_b7 detector_dummy_b7 INVx3_ASAP7_75t_R
xdetector_dummy_b8 vss vdd first_b8 detector_dummy_b8 INVx3_ASAP7_75t_R

* SAMPLER BRANCH
* Tap 0 clocks the late and guard samplers, taps 1 to 8 give phases 1 to 7 and 0
xclock vss vdd first0 clock_ls INVx4_ASAP7_75t_R
xclock_b vss vdd first_b0 clock_ls_b INVx4_ASAP7_75t_R
xphase1 vss vdd first1 phase1 INVx4_ASAP7_75t_R
xphase_b1 vss vdd first_b1 phase_b1 INVx4_ASAP7_75t_R
xphase2 vss vdd first2 phase2 INVx4_ASAP7_75t_R
xphase_b2 vss vdd first_b2 phase_b2 INVx4_ASAP7_75t_R
xphase3 vss vdd first3 phase3 INVx4_ASAP7_75t_R
xphase_b3 vss vdd first_b3 phase_b3 INVx4_ASAP7_75t_R
xphase4 vss vdd first4 phase4 INVx4_ASAP7_75t_R
xphase_b4 vss vdd first_b4 phase_b4 INVx4_ASAP7_75t_R
xphase5 vss vdd first5 phase5 INVx4_ASAP7_75t_R
xphase_b5 vss vdd first_b5 phase_b5 INVx4_ASAP7_75t_R
xphase6 vss vdd first6 phase6 INVx4_ASAP7_75t_R
xphase_b6 vss vdd first_b6 phase_b6 INVx4_ASAP7_75t_R
xphase7 vss vdd first7 phase7 INVx4_ASAP7_75t_R
xphase_b7 vss vdd first_b7 phase_b7 INVx4_ASAP7_75t_R
xphase0 vss vdd first8 phase0 INVx4_ASAP7_75t_R
xphase_b0 vss vdd first_b8 phase_b0 INVx4_ASAP7_75t_R
cwire_pd_ref pd_ref vss {1f*cap_scale*wire_scale}
cwire_pd_fb pd_fb vss {1f*cap_scale*wire_scale}
cwire_clock_ls clock_ls vss {1f*cap_scale*wire_scale}
cwire_clock_ls_b clock_ls_b vss {1f*cap_scale*wire_scale}
cwire_phase0 phase0 vss {1f*cap_scale*wire_scale}
cwire_phase1 phase1 vss {1f*cap_scale*wire_scale}
cwire_phase2 phase2 vss {1f*cap_scale*wire_scale}
cwire_phase3 phase3 vss {1f*cap_scale*wire_scale}
cwire_phase4 phase4 vss {1f*cap_scale*wire_scale}
cwire_phase5 phase5 vss {1f*cap_scale*wire_scale}
cwire_phase6 phase6 vss {1f*cap_scale*wire_scale}
cwire_phase7 phase7 vss {1f*cap_scale*wire_scale}
cwire_phase_b0 phase_b0 vss {1f*cap_scale*wire_scale}
cwire_phase_b1 phase_b1 vss {1f*cap_scale*wire_scale}
cwire_phase_b2 phase_b2 vss {1f*cap_scale*wire_scale}
cwire_phase_b3 phase_b3 vss {1f*cap_scale*wire_scale}
cwire_phase_b4 phase_b4 vss {1f*cap_scale*wire_scale}
cwire_phase_b5 phase_b5 vss {1f*cap_scale*wire_scale}
cwire_phase_b6 phase_b6 vss {1f*cap_scale*wire_scale}
cwire_phase_b7 phase_b7 vss {1f*cap_scale*wire_scale}

* PHASE MULTIPLEXERS
* Even phases 0, 2, 4, 6 are taps 8, 2, 4, 6; odd phases are taps 1, 3, 5, 7.
* Dummy multiplexers, never selected, give tap 0 and every tap_n the same load.
xmux_even tap_p6 tap_p4 tap_p2 tap_p8 select_even3 select_even2 select_even1 select_even0 mux_even vreg vdd vss phase_mux
xmux_odd tap_p7 tap_p5 tap_p3 tap_p1 select_odd3 select_odd2 select_odd1 select_odd0 mux_odd vreg vdd vss phase_mux
xmux_even_dummy tap_n6 tap_n4 tap_n2 tap_n8 vss vss vss vss dummy_even vreg vdd vss phase_mux
xmux_odd_dummy tap_n7 tap_n5 tap_n3 tap_n1 vss vss vss vss dummy_odd vreg vdd vss phase_mux
xmux_tap0_dummy tap_n0 tap_p0 vss vss vss vss vss vss dummy_tap0 vreg vdd vss phase_mux
cwire_mux_even mux_even vss {0.15f*cap_scale*wire_scale}
cwire_mux_odd mux_odd vss {0.15f*cap_scale*wire_scale}

* LOCAL WIRES
cwire_first0 first0 vss {0.15f*cap_scale*wire_scale}
cwire_first_b0 first_b0 vss {0.15f*cap_scale*wire_scale}
cwire_first1 first1 vss {0.15f*cap_scale*wire_scale}
cwire_first_b1 first_b1 vss {0.15f*cap_scale*wire_scale}
cwire_first2 first2 vss {0.15f*cap_scale*wire_scale}
cwire_first_b2 first_b2 vss {0.15f*cap_scale*wire_scale}
cwire_first3 first3 vss {0.15f*cap_scale*wire_scale}
cwire_first_b3 first_b3 vss {0.15f*cap_scale*wire_scale}
cwire_first4 first4 vss {0.15f*cap_scale*wire_scale}
cwire_first_b4 first_b4 vss {0.15f*cap_scale*wire_scale}
cwire_first5 first5 vss {0.15f*cap_scale*wire_scale}
cwire_first_b5 first_b5 vss {0.15f*cap_scale*wire_scale}
cwire_first6 first6 vss {0.15f*cap_scale*wire_scale}
cwire_first_b6 first_b6 vss {0.15f*cap_scale*wire_scale}
cwire_first7 first7 vss {0.15f*cap_scale*wire_scale}
cwire_first_b7 first_b7 vss {0.15f*cap_scale*wire_scale}
cwire_first8 first8 vss {0.15f*cap_scale*wire_scale}
cwire_first_b8 first_b8 vss {0.15f*cap_scale*wire_scale}
.ends phase_generator
