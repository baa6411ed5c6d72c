.subckt delay_line inp inn tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8 tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8 off3 off2 off1 off0 on3 on2 on1 on0 vreg vss
* STAGES
* Stage 0 gives tap 0, the detector's reference edge, so tap 0 and tap 8 come
* through the same kind of stage. Stage 9 only loads tap 8 like the other taps.
xstage0 inp inn tap_p0 tap_n0 off3 off2 off1 off0 on3 on2 on1 on0 vreg vss delay_stage
xstage1 tap_p0 tap_n0 tap_p1 tap_n1 off3 off2 off1 off0 on3 on2 on1 on0 vreg vss delay_stage
xstage2 tap_p1 tap_n1 tap_p2 tap_n2 off3 off2 off1 off0 on3 on2 on1 on0 vreg vss delay_stage
xstage3 tap_p2 tap_n2 tap_p3 tap_n3 off3 off2 off1 off0 on3 on2 on1 on0 vreg vss delay_stage
xstage4 tap_p3 tap_n3 tap_p4 tap_n4 off3 off2 off1 off0 on3 on2 on1 on0 vreg vss delay_stage
xstage5 tap_p4 tap_n4 tap_p5 tap_n5 off3 off2 off1 off0 on3 on2 on1 on0 vreg vss delay_stage
xstage6 tap_p5 tap_n5 tap_p6 tap_n6 off3 off2 off1 off0 on3 on2 on1 on0 vreg vss delay_stage
xstage7 tap_p6 tap_n6 tap_p7 tap_n7 off3 off2 off1 off0 on3 on2 on1 on0 vreg vss delay_stage
xstage8 tap_p7 tap_n7 tap_p8 tap_n8 off3 off2 off1 off0 on3 on2 on1 on0 vreg vss delay_stage
xstage9 tap_p8 tap_n8 dummy_p dummy_n off3 off2 off1 off0 on3 on2 on1 on0 vreg vss delay_stage

* DUMMY STAGE LOAD
* The input of a stage and a level shifter, so stage 9 switches as the others do
cdummy_p dummy_p vss {6f*cap_scale}
cdummy_n dummy_n vss {6f*cap_scale}
.ends delay_line
