.subckt delay_line inp inn tap_p[0] tap_p[1] tap_p[2] tap_p[3] tap_p[4] tap_p[5] tap_p[6] tap_p[7] tap_p[8] tap_n[0] tap_n[1] tap_n[2] tap_n[3] tap_n[4] tap_n[5] tap_n[6] tap_n[7] tap_n[8] off[3] off[2] off[1] off[0] on[3] on[2] on[1] on[0] vreg vss
* STAGES
* Stage 0 gives tap 0, the detector's reference edge, so tap 0 and tap 8 come
* through the same kind of stage. Stage 9 only loads tap 8 like the other taps.
xstage0 inp inn tap_p[0] tap_n[0] off[3] off[2] off[1] off[0] on[3] on[2] on[1] on[0] vreg vss delay_stage
xstage1 tap_p[0] tap_n[0] tap_p[1] tap_n[1] off[3] off[2] off[1] off[0] on[3] on[2] on[1] on[0] vreg vss delay_stage
xstage2 tap_p[1] tap_n[1] tap_p[2] tap_n[2] off[3] off[2] off[1] off[0] on[3] on[2] on[1] on[0] vreg vss delay_stage
xstage3 tap_p[2] tap_n[2] tap_p[3] tap_n[3] off[3] off[2] off[1] off[0] on[3] on[2] on[1] on[0] vreg vss delay_stage
xstage4 tap_p[3] tap_n[3] tap_p[4] tap_n[4] off[3] off[2] off[1] off[0] on[3] on[2] on[1] on[0] vreg vss delay_stage
xstage5 tap_p[4] tap_n[4] tap_p[5] tap_n[5] off[3] off[2] off[1] off[0] on[3] on[2] on[1] on[0] vreg vss delay_stage
xstage6 tap_p[5] tap_n[5] tap_p[6] tap_n[6] off[3] off[2] off[1] off[0] on[3] on[2] on[1] on[0] vreg vss delay_stage
xstage7 tap_p[6] tap_n[6] tap_p[7] tap_n[7] off[3] off[2] off[1] off[0] on[3] on[2] on[1] on[0] vreg vss delay_stage
xstage8 tap_p[7] tap_n[7] tap_p[8] tap_n[8] off[3] off[2] off[1] off[0] on[3] on[2] on[1] on[0] vreg vss delay_stage
xstage9 tap_p[8] tap_n[8] dummy_p dummy_n off[3] off[2] off[1] off[0] on[3] on[2] on[1] on[0] vreg vss delay_stage

* DUMMY STAGE LOAD
* The input of a stage and a level shifter, so stage 9 switches as the others do
cdummy_p dummy_p vss {6f*cap_scale}
cdummy_n dummy_n vss {6f*cap_scale}
.ends delay_line
