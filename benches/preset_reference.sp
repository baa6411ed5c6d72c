preset_reference: preset control level and the vreg it gives through the regulator, its move with vdd +-5 %, output resistance and start-up
.param res_scale=1 cap_scale=1 wire_scale=1
.options method=trap rshunt=1e9

* SUPPLIES
* The cell under test at the corner's supply and at 5 % below and above it, each on its own
* supply (so the nominal one gives the cell's current) and into its own regulator, which runs
* from the corner's supply.
* Supplies ramp up from zero so that the transient needs no operating point.
vdd vdd 0 pwl(0 0 200p {vdd})
vdd_cell vdd_cell 0 pwl(0 0 200p {vdd})
vdd_low vdd_low 0 pwl(0 0 200p {0.95*vdd})
vdd_high vdd_high 0 pwl(0 0 200p {1.05*vdd})

* PRESET CELLS AND REGULATORS
xpreset vdd_cell 0 level preset_reference
xpreset_low vdd_low 0 level_low preset_reference
xpreset_high vdd_high 0 level_high preset_reference
xregulator level vreg vdd 0 regulator
xregulator_low level_low vreg_low vdd 0 regulator
xregulator_high level_high vreg_high vdd 0 regulator
* 1 kohm on each vreg (0.5 mA at 0.5 V) stands for the line's draw: unloaded, the pass device's
* leakage at 125 C holds vreg near 0.59 V whatever vctrl is.
rload vreg 0 {1k}
rload_low vreg_low 0 {1k}
rload_high vreg_high 0 {1k}

* LOAD STEP: 2 uA drawn from the nominal level at 60 ns, for its output resistance
iload level 0 dc 0 pwl(0 0 60n 0 60.1n 2u)

* PRESET FROM THE RAIL THRESHOLDS
* A rail flag restarts the search from code 0 with vctrl at 0.1 or 0.9 of vdd, and the filter is switched onto
* its own cell at 40 ns. The search's first reading comes two lclk cycles later (4 ns at 4 GHz).
vpreset preset_source 0 pwl(0 0 40n 0 40.015n {vdd})
rpreset preset_source preset_in 100
xpreset_driver0 0 vdd preset_in preset_middle INVx1_ASAP7_75t_R
xpreset_driver1 0 vdd preset_middle preset INVx1_ASAP7_75t_R
xpreset_from_low vdd 0 level_from_low preset_reference
xfilter_from_low vctrl_from_low 0 0 0 0 preset level_from_low vdd 0 loop_filter
xregulator_from_low vctrl_from_low vreg_from_low vdd 0 regulator
rload_from_low vreg_from_low 0 {1k}
xpreset_from_high vdd 0 level_from_high preset_reference
xfilter_from_high vctrl_from_high 0 0 0 0 preset level_from_high vdd 0 loop_filter
xregulator_from_high vctrl_from_high vreg_from_high vdd 0 regulator
rload_from_high vreg_from_high 0 {1k}
* vctrl is held at the rail through 1 kohm until the filter is switched onto the cell
vhold hold 0 pwl(0 1 39.9n 1 39.95n 0)
bhold_low vctrl_from_low 0 i=v(hold)*(v(vctrl_from_low) - {0.1*vdd})/1k
bhold_high vctrl_from_high 0 i=v(hold)*(v(vctrl_from_high) - {0.9*vdd})/1k

.tran 10p 100n 0 20p uic

* MEASURES
* Each rail run settles on its own cell's level, taken at the end of the run; its error counts either way.
.control
run

* LEVEL, ITS MOVE WITH VDD, OUTPUT RESISTANCE AND START-UP
meas tran preset_vctrl avg v(level) from=50n to=60n
meas tran preset_vreg avg v(vreg) from=50n to=60n
meas tran vctrl_low avg v(level_low) from=50n to=60n
meas tran vctrl_high avg v(level_high) from=50n to=60n
meas tran vreg_low avg v(vreg_low) from=50n to=60n
meas tran vreg_high avg v(vreg_high) from=50n to=60n
meas tran vctrl_loaded avg v(level) from=95n to=100n
meas tran cell_current avg i(vdd_cell) from=50n to=60n
meas tran vctrl_5ns find v(level) at=5n
meas tran vdd_level avg v(vdd) from=50n to=60n

* SETTLING FROM THE RAILS
meas tran start_from_low find v(vctrl_from_low) at=39.9n
meas tran start_from_high find v(vctrl_from_high) at=39.9n
meas tran final_from_low avg v(vctrl_from_low) from=90n to=100n
meas tran final_from_high avg v(vctrl_from_high) from=90n to=100n
meas tran vreg_final_from_low avg v(vreg_from_low) from=90n to=100n
meas tran vreg_final_from_high avg v(vreg_from_high) from=90n to=100n
let error_from_low = abs(v(vctrl_from_low) - final_from_low)
let error_from_high = abs(v(vctrl_from_high) - final_from_high)
let vreg_error_from_low = abs(v(vreg_from_low) - vreg_final_from_low)
let vreg_error_from_high = abs(v(vreg_from_high) - vreg_final_from_high)
meas tran settled_from_low when error_from_low=1m cross=last from=40n to=100n
meas tran settled_from_high when error_from_high=1m cross=last from=40n to=100n
meas tran vreg_settled_from_low when vreg_error_from_low=2m cross=last from=40n to=100n
meas tran vreg_settled_from_high when vreg_error_from_high=2m cross=last from=40n to=100n
meas tran reading_error_low find error_from_low at=44n
meas tran reading_error_high find error_from_high at=44n
meas tran vreg_reading_error_low find vreg_error_from_low at=44n
meas tran vreg_reading_error_high find vreg_error_from_high at=44n
let preset_vctrl_mv = preset_vctrl*1e3
let vdd_low_vctrl_mv = (vctrl_low - preset_vctrl)*1e3
let vdd_high_vctrl_mv = (vctrl_high - preset_vctrl)*1e3
let vdd_low_vreg_mv = (vreg_low - preset_vreg)*1e3
let vdd_high_vreg_mv = (vreg_high - preset_vreg)*1e3
let vdd_share = (vctrl_high - vctrl_low)/(0.1*vdd_level)
let rout_kohm = (preset_vctrl - vctrl_loaded)/2u/1e3
let cell_ua = -cell_current*1e6
let start_error_mv = (vctrl_5ns - preset_vctrl)*1e3
print preset_vctrl_mv vdd_low_vctrl_mv vdd_high_vctrl_mv vdd_low_vreg_mv vdd_high_vreg_mv vdd_share rout_kohm cell_ua start_error_mv
let settle_from_low_ns = (settled_from_low - 40n)*1e9
let settle_from_high_ns = (settled_from_high - 40n)*1e9
let vreg_settle_from_low_ns = (vreg_settled_from_low - 40n)*1e9
let vreg_settle_from_high_ns = (vreg_settled_from_high - 40n)*1e9
let reading_error_from_low_mv = reading_error_low*1e3
let reading_error_from_high_mv = reading_error_high*1e3
let vreg_reading_error_from_low_mv = vreg_reading_error_low*1e3
let vreg_reading_error_from_high_mv = vreg_reading_error_high*1e3
print settle_from_low_ns settle_from_high_ns vreg_settle_from_low_ns vreg_settle_from_high_ns
print reading_error_from_low_mv reading_error_from_high_mv vreg_reading_error_from_low_mv vreg_reading_error_from_high_mv
.endc
.end
