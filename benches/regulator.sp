regulator: gain, range, dropout, ripple under the 4 GHz load, settling, loop stability and the step from each load the chip adds
.param res_scale=1 cap_scale=1 wire_scale=1
.param cbank=341f
.param rbank={1/(2*cbank*cap_scale*4e9)}
.param cline=197f cmonitor=99f cinterpolator=11f
.options klu method=trap

* SUPPLIES
* Supplies ramp up from zero so that the transient needs no operating point.
vdd vdd 0 dc {vdd} pwl(0 0 200p {vdd})
vdd_b vdd_b 0 dc {vdd} pwl(0 0 200p {vdd})
vdd_clk vdd_clk 0 dc {vdd} pwl(0 0 200p {vdd})

* REGULATOR UNDER THE INVERTER BANK
* vctrl visits 0.07, 0.30, 0.36 and 0.60 V (saturated, for the dropout).
vctrl_a vctrl_a 0 dc 0.3 pwl(0 0 200p 0.07 8n 0.07 8.02n 0.30 14n 0.30 14.02n 0.36 20n 0.36 20.02n 0.60 26n 0.60)
xreg_a vctrl_a vreg_a vdd 0 regulator
vsense vreg_a vreg_bank 0

* 4 GHz clock in two phases, so the bank draws a spike every 125 ps
vclk0 clk0 0 pulse(0 {vdd} 0 15p 15p 110p 250p)
vclk1 clk1 0 pulse(0 {vdd} 125p 15p 15p 110p 250p)
rclk0 clk0 clk0_r 100
rclk1 clk1 clk1_r 100
xbuf0 0 vdd_clk clk0_r drive0 BUFx4_ASAP7_75t_R
xbuf1 0 vdd_clk clk1_r drive1 BUFx4_ASAP7_75t_R

* Each inverter charges cbank to vreg once a cycle: 2*cbank*vreg*4 GHz, 1.5 mA at vreg 0.55 V.
Nbank_p0 bank0 drive0 vreg_bank vreg_bank pmos_lvt l=20n nfin=240
Nbank_n0 bank0 drive0 0 0 nmos_lvt l=20n nfin=120
cbank0 bank0 0 {cbank*cap_scale}
Nbank_p1 bank1 drive1 vreg_bank vreg_bank pmos_lvt l=20n nfin=240
Nbank_n1 bank1 drive1 0 0 nmos_lvt l=20n nfin=120
cbank1 bank1 0 {cbank*cap_scale}

* REGULATOR UNDER THE BANK'S AVERAGE LOAD
* The bank averages to a resistor 1/(2*cbank*4 GHz) with one cbank on vreg through the
* conducting inverter; without its ripple, settling and the load step can be read to 1 mV.
vctrl_b vctrl_b 0 dc 0.3 ac 1 pwl(0 0.3 10n 0.3 10.02n 0.32)
xreg_b vctrl_b vreg_b vdd_b 0 regulator
rload_b vreg_b 0 {rbank}
cload_b vreg_b 0 {cbank*cap_scale}
iload_b vreg_b 0 dc 0 pwl(0 0 16n 0 16.02n 0.5m)

* REGULATOR AT THE PRESET UNDER THE LINE AND EACH LOAD THAT JOINS IT
* Each load is the average draw of a switched capacitance at 4 GHz, from the supply bench at ss: cline for the
* line with its reference buffer and muxes, cmonitor for the monitor stage, cinterpolator for the interpolator.
* The monitor stage joins at 10 ns and the interpolator at 18 ns.
vdd_c vdd_c 0 dc {vdd} pwl(0 0 200p {vdd})
vctrl_c vctrl_c 0 dc 0.25
xreg_c vctrl_c vreg_c vdd_c 0 regulator
vmonitor_on monitor_on 0 dc 0 pwl(0 0 10n 0 10.1n 1)
vinterpolator_on interpolator_on 0 dc 0 pwl(0 0 18n 0 18.1n 1)
bline vreg_c 0 i=v(vreg_c)*{cline*cap_scale*4e9}
bmonitor vreg_c 0 i=v(vreg_c)*v(monitor_on)*{cmonitor*cap_scale*4e9}
binterpolator vreg_c 0 i=v(vreg_c)*v(interpolator_on)*{cinterpolator*cap_scale*4e9}
cload_c vreg_c 0 {(cline+cmonitor+cinterpolator)*cap_scale}

* The kit buffers keep the operating point from converging on its own, and a failed one
* silently falls back to the all-zero start of the supply ramp. These guesses fix that.
.nodeset v(clk0_r)=0 v(clk1_r)=0 v(drive0)=0 v(drive1)=0 v(bank0)=0.54 v(bank1)=0.54
.nodeset v(vreg_a)=0.54 v(vreg_b)=0.54 v(xreg_a.gate)=0.3 v(xreg_b.gate)=0.3 v(vreg_c)=0.45 v(xreg_c.gate)=0.3

.control
tran 0.5p 26n 0 1p uic

* BANK LOAD
meas tran vreg_007 avg v(vreg_a) from=6n to=8n
meas tran vreg_030 avg v(vreg_a) from=12n to=14n
meas tran vreg_036 avg v(vreg_a) from=18n to=20n
meas tran vreg_sat avg v(vreg_a) from=24n to=26n
meas tran ripple_v pp v(vreg_a) from=12n to=14n
meas tran load_a avg i(vsense) from=12n to=14n
meas tran supply_a avg i(vdd) from=12n to=14n
meas tran vdd_level avg v(vdd) from=24n to=26n
let gain = vreg_030/0.30
let dropout_mv = (vdd_level - vreg_sat)*1e3
let ripple_mv = ripple_v*1e3
let load_ma = load_a*1e3
let ota_divider_ua = (-supply_a - load_a)*1e6
let ota_divider_uw = ota_divider_ua*vdd_level
print gain vreg_007 vreg_030 vreg_036 dropout_mv ripple_mv load_ma ota_divider_ua ota_divider_uw

* SETTLING AFTER A 20 MV VCTRL STEP, AND A 0.5 MA LOAD STEP
meas tran vreg_before avg v(vreg_b) from=9n to=10n
meas tran vreg_after avg v(vreg_b) from=15n to=16n
let error_b = abs(v(vreg_b) - vreg_after)
meas tran settled when error_b=1m cross=last from=10n to=16n
let settle_ps = (settled - 10n)*1e12
meas tran droop_low min v(vreg_b) from=16n to=26n
meas tran vreg_loaded avg v(vreg_b) from=24n to=26n
meas tran recovery_high max v(vreg_b) from=16.3n to=26n
let load_step_droop_mv = (vreg_after - droop_low)*1e3
let load_step_overshoot_mv = (recovery_high - vreg_loaded)*1e3
print settle_ps load_step_droop_mv load_step_overshoot_mv

* LINE AND THE LOADS THAT JOIN IT, AT THE PRESET
meas tran vreg_line_only avg v(vreg_c) from=8n to=10n
meas tran vreg_line_monitor avg v(vreg_c) from=16n to=18n
meas tran vreg_chip_early avg v(vreg_c) from=22n to=24n
meas tran vreg_chip avg v(vreg_c) from=24n to=26n
let monitor_shift_mv = (vreg_line_only - vreg_line_monitor)*1e3
let interpolator_shift_mv = (vreg_line_monitor - vreg_chip)*1e3
let chip_drift_mv = (vreg_chip_early - vreg_chip)*1e3
print vreg_line_only vreg_line_monitor vreg_chip monitor_shift_mv interpolator_shift_mv chip_drift_mv

* LOOP GAIN FROM THE CLOSED LOOP
* With the ideal divider the loop gain is T = H/(1.8 - H), H = vreg/vctrl.
ac dec 40 1e5 1e11
let h = v(vreg_b)
let hmag = mag(h)
let loop = h/(1.8 - h)
let loopmag = mag(loop)
let loopdeg = 180/pi*cph(loop)
meas ac h_dc find hmag at=1e5
let h_3db = h_dc/sqrt(2)
meas ac f_3db when hmag=h_3db fall=last
meas ac f_unity when loopmag=1 fall=last
meas ac phase_unity find loopdeg at=$&f_unity
let bw_mhz = f_3db/1e6
let unity_mhz = f_unity/1e6
let pm_deg = 180 + phase_unity
let peaking_db = 20*log10(vecmax(hmag)/h_dc)
print bw_mhz unity_mhz pm_deg peaking_db
.endc
.end
