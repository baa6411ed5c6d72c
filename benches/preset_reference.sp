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

.tran 10p 100n 0 100p uic

* MEASURES
.meas tran preset_vctrl avg v(level) from=50n to=60n
.meas tran preset_vreg avg v(vreg) from=50n to=60n
.meas tran vctrl_low avg v(level_low) from=50n to=60n
.meas tran vctrl_high avg v(level_high) from=50n to=60n
.meas tran vreg_low avg v(vreg_low) from=50n to=60n
.meas tran vreg_high avg v(vreg_high) from=50n to=60n
.meas tran vctrl_loaded avg v(level) from=95n to=100n
.meas tran cell_current avg i(vdd_cell) from=50n to=60n
.meas tran vctrl_5ns find v(level) at=5n
.meas tran preset_vctrl_mv param='preset_vctrl*1e3'
.meas tran vdd_low_vctrl_mv param='(vctrl_low - preset_vctrl)*1e3'
.meas tran vdd_high_vctrl_mv param='(vctrl_high - preset_vctrl)*1e3'
.meas tran vdd_low_vreg_mv param='(vreg_low - preset_vreg)*1e3'
.meas tran vdd_high_vreg_mv param='(vreg_high - preset_vreg)*1e3'
.meas tran vdd_share param='(vctrl_high - vctrl_low)/(0.1*vdd)'
.meas tran rout_kohm param='(preset_vctrl - vctrl_loaded)/2u/1e3'
.meas tran cell_ua param='-cell_current*1e6'
.meas tran start_error_mv param='(vctrl_5ns - preset_vctrl)*1e3'
.end
