.subckt reference_buffer ref ref_vdd inp inn vdd vreg vss
Nunit[1] ref_vdd ref vss vss nmos_lvt l=20n nfin=1
Nunit[0] ref_vdd ref vss vss nmos_lvt l=20n nfin=1
.ends
.subckt delay_stage inp inn outp outn off[3] off[2] off[1] off[0] on[3] on[2] on[1] on[0] vreg vss
Nunit[1] inn inp vss vss nmos_lvt l=20n nfin=1
Nunit[0] inn inp vss vss nmos_lvt l=20n nfin=1
.ends
.subckt level_shifter inp inn out outb vdd vss
Nunit[1] inn inp vss vss nmos_lvt l=20n nfin=1
Nunit[0] inn inp vss vss nmos_lvt l=20n nfin=1
.ends
.subckt phase_mux in[3] in[2] in[1] in[0] select[3] select[2] select[1] select[0] out vreg vdd vss
Nunit[1] in[2] in[3] vss vss nmos_lvt l=20n nfin=1
Nunit[0] in[2] in[3] vss vss nmos_lvt l=20n nfin=1
.ends
.subckt sampler clk inp inn q qb vdd vss
Nunit[1] inp clk vss vss nmos_lvt l=20n nfin=1
Nunit[0] inp clk vss vss nmos_lvt l=20n nfin=1
.ends
.subckt monitor_stage inp inn early late off[3] off[2] off[1] off[0] on[3] on[2] on[1] on[0] vreg vdd vss
xreplica inp inn early_p early_n off[3] off[2] off[1] off[0] on[3] on[2] on[1] on[0] vreg vss delay_stage
xshift early_p early_n early late vdd vss level_shifter
.ends
.subckt INVx2_ASAP7_75t_R VSS VDD A Y
MM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=2
MM1 Y A VDD VDD pmos_rvt l=2e-08 nfin=2
.ends
.subckt INVx3_ASAP7_75t_R VSS VDD A Y
MM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=2
MM1 Y A VDD VDD pmos_rvt l=2e-08 nfin=2
.ends
.subckt INVx4_ASAP7_75t_R VSS VDD A Y
MM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=2
MM1 Y A VDD VDD pmos_rvt l=2e-08 nfin=2
.ends
.subckt BUFx4_ASAP7_75t_R VSS VDD A Y
MM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=2
MM1 Y A VDD VDD pmos_rvt l=2e-08 nfin=2
.ends
