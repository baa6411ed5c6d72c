delay_stage: stage delay at codes 0 and 15 with its next stage and tap loads
.param res_scale=1 cap_scale=1 wire_scale=1 vreg_level=0.55

* SUPPLIES
vdd vdd 0 {vdd}
vreg vreg 0 {vreg_level}
vmeasured vreg_measured 0 {vreg_level}

* REFERENCE, 1 GHz with 15 ps edges, slow enough for code 15
vsource source 0 pulse(0 {vdd} 100p 15p 15p 485p 1000p)
rsource source ref_in 50
xbuffer 0 vdd ref_in ref BUFx4_ASAP7_75t_R

* COMPLEMENTARY VREG DRIVE
Ndrive1p refb ref vreg vreg pmos_lvt l=20n nfin=4
Ndrive1n refb ref 0 0 nmos_lvt l=20n nfin=4
Ndrive2p inp refb vreg vreg pmos_lvt l=20n nfin=4
Ndrive2n inp refb 0 0 nmos_lvt l=20n nfin=4
Ndrive3p inn ref vreg vreg pmos_lvt l=20n nfin=3
Ndrive3n inn ref 0 0 nmos_lvt l=20n nfin=3

* CODE: 0 until 5 ns, then 15
voff off 0 pwl(0 0 5n 0 5.02n {vdd})
von on 0 pwl(0 {vdd} 5n {vdd} 5.02n 0)

* STAGES: the second is measured, the third is its load
xfirst inp inn p1 n1 off off off off on on on on vreg 0 delay_stage
xmeasured p1 n1 p2 n2 off off off off on on on on vreg_measured 0 delay_stage
xload p2 n2 p3 n3 off off off off on on on on vreg 0 delay_stage
cp1 p1 0 {2.5f*cap_scale}
cn1 n1 0 {2.5f*cap_scale}
cp2 p2 0 {2.5f*cap_scale}
cn2 n2 0 {2.5f*cap_scale}
cp3 p3 0 {8f*cap_scale}
cn3 n3 0 {8f*cap_scale}

.options method=trap rshunt=1e9
.tran 0.5p 10n 0 1p

* MEASURES
.meas tran rise_code0 trig v(p1) val={vreg_level/2} rise=3 targ v(p2) val={vreg_level/2} rise=3
.meas tran fall_code0 trig v(p1) val={vreg_level/2} fall=3 targ v(p2) val={vreg_level/2} fall=3
.meas tran rise_code15 trig v(p1) val={vreg_level/2} rise=8 targ v(p2) val={vreg_level/2} rise=8
.meas tran fall_code15 trig v(p1) val={vreg_level/2} fall=8 targ v(p2) val={vreg_level/2} fall=8
.meas tran edge_code0 trig v(p2) val={0.2*vreg_level} rise=3 targ v(p2) val={0.8*vreg_level} rise=3
.meas tran edge_code15 trig v(p2) val={0.2*vreg_level} rise=8 targ v(p2) val={0.8*vreg_level} rise=8
.meas tran skew_code0 trig v(p2) val={vreg_level/2} rise=3 targ v(n2) val={vreg_level/2} fall=3
.meas tran charge_code0 integ i(vmeasured) from=3n to=4n
.meas tran delay_code0_ps param='(rise_code0 + fall_code0) / 2 * 1e12'
.meas tran delay_code15_ps param='(rise_code15 + fall_code15) / 2 * 1e12'
.meas tran ratio_15_to_0 param='delay_code15_ps / delay_code0_ps'
.meas tran rise_fall_code0_ps param='(rise_code0 - fall_code0) * 1e12'
.meas tran edge_code0_ps param='edge_code0 * 1e12'
.meas tran edge_code15_ps param='edge_code15 * 1e12'
.meas tran side_skew_code0_ps param='skew_code0 * 1e12'
.meas tran stage_current_ua_4g param='-charge_code0 / 1n * 4 * 1e6'
.end
