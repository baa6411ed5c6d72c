.subckt phase_generator ref ref_vdd pd_ref pd_fb clock_ls phase[0] phase[1] phase[2] phase[3] phase[4] phase[5] phase[6] phase[7] phase_b[0] phase_b[1] phase_b[2] phase_b[3] phase_b[4] phase_b[5] phase_b[6] phase_b[7] monitor_early monitor_late mux_even mux_odd code[3] code[2] code[1] code[0] select_even[3] select_even[2] select_even[1] select_even[0] select_odd[3] select_odd[2] select_odd[1] select_odd[0] vreg vdd vss

* CODE DRIVERS
* Kit inverters on vdd, since every bank enable of the line sits on these nets
xcode_on0 vss vdd code[0] on[0] INVx2_ASAP7_75t_R
xcode_off0 vss vdd on[0] off[0] INVx2_ASAP7_75t_R
xcode_on1 vss vdd code[1] on[1] INVx2_ASAP7_75t_R
xcode_off1 vss vdd on[1] off[1] INVx2_ASAP7_75t_R
xcode_on2 vss vdd code[2] on[2] INVx2_ASAP7_75t_R
xcode_off2 vss vdd on[2] off[2] INVx2_ASAP7_75t_R
xcode_on3 vss vdd code[3] on[3] INVx2_ASAP7_75t_R
xcode_off3 vss vdd on[3] off[3] INVx2_ASAP7_75t_R
cwire_on0 on[0] vss {1f*cap_scale*wire_scale}
cwire_off0 off[0] vss {1f*cap_scale*wire_scale}
cwire_on1 on[1] vss {1f*cap_scale*wire_scale}
cwire_off1 off[1] vss {1f*cap_scale*wire_scale}
cwire_on2 on[2] vss {1f*cap_scale*wire_scale}
cwire_off2 off[2] vss {1f*cap_scale*wire_scale}
cwire_on3 on[3] vss {1f*cap_scale*wire_scale}
cwire_off3 off[3] vss {1f*cap_scale*wire_scale}

* REFERENCE AND LINE
xreference ref ref_vdd inp inn vdd vreg vss reference_buffer
xline inp inn tap_p[0] tap_p[1] tap_p[2] tap_p[3] tap_p[4] tap_p[5] tap_p[6] tap_p[7] tap_p[8] tap_n[0] tap_n[1] tap_n[2] tap_n[3] tap_n[4] tap_n[5] tap_n[6] tap_n[7] tap_n[8] off[3] off[2] off[1] off[0] on[3] on[2] on[1] on[0] vreg vss delay_line
xmonitor inp inn monitor_early monitor_late off[3] off[2] off[1] off[0] on[3] on[2] on[1] on[0] vreg vdd vss monitor_stage
cwire_inp inp vss {0.15f*cap_scale*wire_scale}
cwire_inn inn vss {0.15f*cap_scale*wire_scale}
cwire_vreg vreg vss {1f*cap_scale*wire_scale}

* LEVEL SHIFTERS AND FIRST BUFFERS
* Every shifter output drives one INVx3, and every INVx3 output drives one
* INVx3 and one INVx4, used or dummy, so that each tap sees the same load.
xshift0 tap_p[0] tap_n[0] shifted[0] shifted_b[0] vdd vss level_shifter
xfirst0 vss vdd shifted[0] first[0] INVx3_ASAP7_75t_R
xfirst_b0 vss vdd shifted_b[0] first_b[0] INVx3_ASAP7_75t_R
xshift1 tap_p[1] tap_n[1] shifted[1] shifted_b[1] vdd vss level_shifter
xfirst1 vss vdd shifted[1] first[1] INVx3_ASAP7_75t_R
xfirst_b1 vss vdd shifted_b[1] first_b[1] INVx3_ASAP7_75t_R
xshift2 tap_p[2] tap_n[2] shifted[2] shifted_b[2] vdd vss level_shifter
xfirst2 vss vdd shifted[2] first[2] INVx3_ASAP7_75t_R
xfirst_b2 vss vdd shifted_b[2] first_b[2] INVx3_ASAP7_75t_R
xshift3 tap_p[3] tap_n[3] shifted[3] shifted_b[3] vdd vss level_shifter
xfirst3 vss vdd shifted[3] first[3] INVx3_ASAP7_75t_R
xfirst_b3 vss vdd shifted_b[3] first_b[3] INVx3_ASAP7_75t_R
xshift4 tap_p[4] tap_n[4] shifted[4] shifted_b[4] vdd vss level_shifter
xfirst4 vss vdd shifted[4] first[4] INVx3_ASAP7_75t_R
xfirst_b4 vss vdd shifted_b[4] first_b[4] INVx3_ASAP7_75t_R
xshift5 tap_p[5] tap_n[5] shifted[5] shifted_b[5] vdd vss level_shifter
xfirst5 vss vdd shifted[5] first[5] INVx3_ASAP7_75t_R
xfirst_b5 vss vdd shifted_b[5] first_b[5] INVx3_ASAP7_75t_R
xshift6 tap_p[6] tap_n[6] shifted[6] shifted_b[6] vdd vss level_shifter
xfirst6 vss vdd shifted[6] first[6] INVx3_ASAP7_75t_R
xfirst_b6 vss vdd shifted_b[6] first_b[6] INVx3_ASAP7_75t_R
xshift7 tap_p[7] tap_n[7] shifted[7] shifted_b[7] vdd vss level_shifter
xfirst7 vss vdd shifted[7] first[7] INVx3_ASAP7_75t_R
xfirst_b7 vss vdd shifted_b[7] first_b[7] INVx3_ASAP7_75t_R
xshift8 tap_p[8] tap_n[8] shifted[8] shifted_b[8] vdd vss level_shifter
xfirst8 vss vdd shifted[8] first[8] INVx3_ASAP7_75t_R
xfirst_b8 vss vdd shifted_b[8] first_b[8] INVx3_ASAP7_75t_R

* DETECTOR BRANCH
* Tap 0 and tap 8 reach the detector through equal paths
xdetector_ref vss vdd first[0] pd_ref INVx3_ASAP7_75t_R
xdetector_fb vss vdd first[8] pd_fb INVx3_ASAP7_75t_R
xdetector_dummy1 vss vdd first[1] detector_dummy[1] INVx3_ASAP7_75t_R
xdetector_dummy2 vss vdd first[2] detector_dummy[2] INVx3_ASAP7_75t_R
xdetector_dummy3 vss vdd first[3] detector_dummy[3] INVx3_ASAP7_75t_R
xdetector_dummy4 vss vdd first[4] detector_dummy[4] INVx3_ASAP7_75t_R
xdetector_dummy5 vss vdd first[5] detector_dummy[5] INVx3_ASAP7_75t_R
xdetector_dummy6 vss vdd first[6] detector_dummy[6] INVx3_ASAP7_75t_R
xdetector_dummy7 vss vdd first[7] detector_dummy[7] INVx3_ASAP7_75t_R
xdetector_dummy_b0 vss vdd first_b[0] detector_dummy_b[0] INVx3_ASAP7_75t_R
xdetector_dummy_b1 vss vdd first_b[1] detector_dummy_b[1] INVx3_ASAP7_75t_R
xdetector_dummy_b2 vss vdd first_b[2] detector_dummy_b[2] INVx3_ASAP7_75t_R
xdetector_dummy_b3 vss vdd first_b[3] detector_dummy_b[3] INVx3_ASAP7_75t_R
xdetector_dummy_b4 vss vdd first_b[4] detector_dummy_b[4] INVx3_ASAP7_75t_R
xdetector_dummy_b5 vss vdd first_b[5] detector_dummy_b[5] INVx3_ASAP7_75t_R
xdetector_dummy_b6 vss vdd first_b[6] detector_dummy_b[6] INVx3_ASAP7_75t_R
xdetector_dummy_b7 vss vdd first_b[7] detector_dummy_b[7] INVx3_ASAP7_75t_R
xdetector_dummy_b8 vss vdd first_b[8] detector_dummy_b[8] INVx3_ASAP7_75t_R

* SAMPLER BRANCH
* Tap 0 clocks the late and guard samplers, taps 1 to 8 give phases 1 to 7 and 0
xclock vss vdd first[0] clock_ls INVx4_ASAP7_75t_R
xclock_b vss vdd first_b[0] clock_ls_b INVx4_ASAP7_75t_R
xphase1 vss vdd first[1] phase[1] INVx4_ASAP7_75t_R
xphase_b1 vss vdd first_b[1] phase_b[1] INVx4_ASAP7_75t_R
xphase2 vss vdd first[2] phase[2] INVx4_ASAP7_75t_R
xphase_b2 vss vdd first_b[2] phase_b[2] INVx4_ASAP7_75t_R
xphase3 vss vdd first[3] phase[3] INVx4_ASAP7_75t_R
xphase_b3 vss vdd first_b[3] phase_b[3] INVx4_ASAP7_75t_R
xphase4 vss vdd first[4] phase[4] INVx4_ASAP7_75t_R
xphase_b4 vss vdd first_b[4] phase_b[4] INVx4_ASAP7_75t_R
xphase5 vss vdd first[5] phase[5] INVx4_ASAP7_75t_R
xphase_b5 vss vdd first_b[5] phase_b[5] INVx4_ASAP7_75t_R
xphase6 vss vdd first[6] phase[6] INVx4_ASAP7_75t_R
xphase_b6 vss vdd first_b[6] phase_b[6] INVx4_ASAP7_75t_R
xphase7 vss vdd first[7] phase[7] INVx4_ASAP7_75t_R
xphase_b7 vss vdd first_b[7] phase_b[7] INVx4_ASAP7_75t_R
xphase0 vss vdd first[8] phase[0] INVx4_ASAP7_75t_R
xphase_b0 vss vdd first_b[8] phase_b[0] INVx4_ASAP7_75t_R
cwire_pd_ref pd_ref vss {1f*cap_scale*wire_scale}
cwire_pd_fb pd_fb vss {1f*cap_scale*wire_scale}
cwire_clock_ls clock_ls vss {1f*cap_scale*wire_scale}
cwire_clock_ls_b clock_ls_b vss {1f*cap_scale*wire_scale}
cwire_phase0 phase[0] vss {1f*cap_scale*wire_scale}
cwire_phase1 phase[1] vss {1f*cap_scale*wire_scale}
cwire_phase2 phase[2] vss {1f*cap_scale*wire_scale}
cwire_phase3 phase[3] vss {1f*cap_scale*wire_scale}
cwire_phase4 phase[4] vss {1f*cap_scale*wire_scale}
cwire_phase5 phase[5] vss {1f*cap_scale*wire_scale}
cwire_phase6 phase[6] vss {1f*cap_scale*wire_scale}
cwire_phase7 phase[7] vss {1f*cap_scale*wire_scale}
cwire_phase_b0 phase_b[0] vss {1f*cap_scale*wire_scale}
cwire_phase_b1 phase_b[1] vss {1f*cap_scale*wire_scale}
cwire_phase_b2 phase_b[2] vss {1f*cap_scale*wire_scale}
cwire_phase_b3 phase_b[3] vss {1f*cap_scale*wire_scale}
cwire_phase_b4 phase_b[4] vss {1f*cap_scale*wire_scale}
cwire_phase_b5 phase_b[5] vss {1f*cap_scale*wire_scale}
cwire_phase_b6 phase_b[6] vss {1f*cap_scale*wire_scale}
cwire_phase_b7 phase_b[7] vss {1f*cap_scale*wire_scale}

* PHASE MULTIPLEXERS
* Even phases 0, 2, 4, 6 are taps 8, 2, 4, 6; odd phases are taps 1, 3, 5, 7.
* Dummy multiplexers, never selected, give tap 0 and every tap_n the same load.
xmux_even tap_p[6] tap_p[4] tap_p[2] tap_p[8] select_even[3] select_even[2] select_even[1] select_even[0] mux_even vreg vdd vss phase_mux
xmux_odd tap_p[7] tap_p[5] tap_p[3] tap_p[1] select_odd[3] select_odd[2] select_odd[1] select_odd[0] mux_odd vreg vdd vss phase_mux
xmux_even_dummy tap_n[6] tap_n[4] tap_n[2] tap_n[8] vss vss vss vss dummy_even vreg vdd vss phase_mux
xmux_odd_dummy tap_n[7] tap_n[5] tap_n[3] tap_n[1] vss vss vss vss dummy_odd vreg vdd vss phase_mux
xmux_tap0_dummy tap_n[0] tap_p[0] vss vss vss vss vss vss dummy_tap0 vreg vdd vss phase_mux
cwire_mux_even mux_even vss {0.15f*cap_scale*wire_scale}
cwire_mux_odd mux_odd vss {0.15f*cap_scale*wire_scale}

* LOCAL WIRES
cwire_first0 first[0] vss {0.15f*cap_scale*wire_scale}
cwire_first_b0 first_b[0] vss {0.15f*cap_scale*wire_scale}
cwire_first1 first[1] vss {0.15f*cap_scale*wire_scale}
cwire_first_b1 first_b[1] vss {0.15f*cap_scale*wire_scale}
cwire_first2 first[2] vss {0.15f*cap_scale*wire_scale}
cwire_first_b2 first_b[2] vss {0.15f*cap_scale*wire_scale}
cwire_first3 first[3] vss {0.15f*cap_scale*wire_scale}
cwire_first_b3 first_b[3] vss {0.15f*cap_scale*wire_scale}
cwire_first4 first[4] vss {0.15f*cap_scale*wire_scale}
cwire_first_b4 first_b[4] vss {0.15f*cap_scale*wire_scale}
cwire_first5 first[5] vss {0.15f*cap_scale*wire_scale}
cwire_first_b5 first_b[5] vss {0.15f*cap_scale*wire_scale}
cwire_first6 first[6] vss {0.15f*cap_scale*wire_scale}
cwire_first_b6 first_b[6] vss {0.15f*cap_scale*wire_scale}
cwire_first7 first[7] vss {0.15f*cap_scale*wire_scale}
cwire_first_b7 first_b[7] vss {0.15f*cap_scale*wire_scale}
cwire_first8 first[8] vss {0.15f*cap_scale*wire_scale}
cwire_first_b8 first_b[8] vss {0.15f*cap_scale*wire_scale}
.ends phase_generator
