charge_pump: up and down currents, their match over vctrl, charge per pulse, locked, off and turn-on cases
.param res_scale=1 cap_scale=1 wire_scale=1
.param width=25p
.options klu method=trap

* SUPPLIES
* Supplies ramp up from zero so that the transient needs no operating point.
vdd vdd 0 dc {vdd} pwl(0 0 100p {vdd})
vdd_pump vdd_pump 0 dc {vdd} pwl(0 0 100p {vdd})
vdd_hold vdd_hold 0 dc {vdd} pwl(0 0 100p {vdd})
vreg vreg 0 0.55

* DETECTOR PULSES
* Each of up, upb, dn and dnb comes from its own source through two kit inverters, as from the
* detector. A 25 ps flat top with 15 ps edges gives 40 ps at half swing.
* up alone at 10 ns, dn alone at 11 ns, both at 12 ns (locked); pump off from 12.8 ns, then
* up alone at 14 ns and both at 15 ns.
vsrc_up src_up 0 pwl(0 0 10n 0 10.015n {vdd} {10.015n+width} {vdd} {10.03n+width} 0 12n 0 12.015n {vdd} {12.015n+width} {vdd} {12.03n+width} 0
+ 14n 0 14.015n {vdd} {14.015n+width} {vdd} {14.03n+width} 0 15n 0 15.015n {vdd} {15.015n+width} {vdd} {15.03n+width} 0)
vsrc_upb src_upb 0 pwl(0 {vdd} 10n {vdd} 10.015n 0 {10.015n+width} 0 {10.03n+width} {vdd} 12n {vdd} 12.015n 0 {12.015n+width} 0 {12.03n+width} {vdd}
+ 14n {vdd} 14.015n 0 {14.015n+width} 0 {14.03n+width} {vdd} 15n {vdd} 15.015n 0 {15.015n+width} 0 {15.03n+width} {vdd})
vsrc_dn src_dn 0 pwl(0 0 11n 0 11.015n {vdd} {11.015n+width} {vdd} {11.03n+width} 0 12n 0 12.015n {vdd} {12.015n+width} {vdd} {12.03n+width} 0
+ 15n 0 15.015n {vdd} {15.015n+width} {vdd} {15.03n+width} 0)
vsrc_dnb src_dnb 0 pwl(0 {vdd} 11n {vdd} 11.015n 0 {11.015n+width} 0 {11.03n+width} {vdd} 12n {vdd} 12.015n 0 {12.015n+width} 0 {12.03n+width} {vdd}
+ 15n {vdd} 15.015n 0 {15.015n+width} 0 {15.03n+width} {vdd})
vsrc_on src_on 0 pwl(0 0 100p {vdd} 12.8n {vdd} 12.815n 0)

.subckt detector_drive in out vdd
rsource in in_r 100
xfirst 0 vdd in_r middle INVx1_ASAP7_75t_R
xsecond 0 vdd middle out INVx2_ASAP7_75t_R
.ends
xdrive_up src_up up vdd detector_drive
xdrive_upb src_upb upb vdd detector_drive
xdrive_dn src_dn dn vdd detector_drive
xdrive_dnb src_dnb dnb vdd detector_drive
xdrive_on src_on pump_on vdd detector_drive

* PULSED PUMPS, vctrl held at 0.30 V and at the lock band's edges
vctrl_030 vctrl_030 0 0.30
xpump_030 up upb dn dnb vctrl_030 vreg pump_on vdd_pump 0 charge_pump
vctrl_025 vctrl_025 0 0.25
xpump_025 up upb dn dnb vctrl_025 vreg pump_on vdd 0 charge_pump
vctrl_035 vctrl_035 0 0.35
xpump_035 up upb dn dnb vctrl_035 vreg pump_on vdd 0 charge_pump

* PUMPS WITH UP OR DOWN HELD, for the static currents against vctrl
vup_010 vup_010 0 0.10
xup_010 vdd_hold 0 0 vdd_hold vup_010 vreg vdd_hold vdd_hold 0 charge_pump
vdn_010 vdn_010 0 0.10
xdn_010 0 vdd_hold vdd_hold 0 vdn_010 vreg vdd_hold vdd_hold 0 charge_pump
vup_025 vup_025 0 0.25
xup_025 vdd_hold 0 0 vdd_hold vup_025 vreg vdd_hold vdd_hold 0 charge_pump
vdn_025 vdn_025 0 0.25
xdn_025 0 vdd_hold vdd_hold 0 vdn_025 vreg vdd_hold vdd_hold 0 charge_pump
vup_030 vup_030 0 0.30
xup_030 vdd_hold 0 0 vdd_hold vup_030 vreg vdd_hold vdd_hold 0 charge_pump
vdn_030 vdn_030 0 0.30
xdn_030 0 vdd_hold vdd_hold 0 vdn_030 vreg vdd_hold vdd_hold 0 charge_pump
vup_035 vup_035 0 0.35
xup_035 vdd_hold 0 0 vdd_hold vup_035 vreg vdd_hold vdd_hold 0 charge_pump
vdn_035 vdn_035 0 0.35
xdn_035 0 vdd_hold vdd_hold 0 vdn_035 vreg vdd_hold vdd_hold 0 charge_pump
vup_055 vup_055 0 0.55
xup_055 vdd_hold 0 0 vdd_hold vup_055 vreg vdd_hold vdd_hold 0 charge_pump
vdn_055 vdn_055 0 0.55
xdn_055 0 vdd_hold vdd_hold 0 vdn_055 vreg vdd_hold vdd_hold 0 charge_pump


* OFF FROM POWER-UP
* pump_on stays low from zero, so every internal node starts at 0 V as in the loop. vctrl starts at
* 0.30 V on a weak preset, 8.6 kohm with 1 pF of ladder and 0.5 pF of filter. From 1.5 ns the
* detector pulses at 4 GHz, with 40 ps reset pulses on both outputs or 140 ps on one of them.
vsrc_reset src_reset 0 pulse(0 {vdd} 1.5n 15p 15p 25p 250p)
vsrc_resetb src_resetb 0 pulse({vdd} 0 1.5n 15p 15p 25p 250p)
vsrc_long src_long 0 pulse(0 {vdd} 1.4n 15p 15p 125p 250p)
vsrc_longb src_longb 0 pulse({vdd} 0 1.4n 15p 15p 125p 250p)
vpreset preset 0 0.30
.subckt weak_preset vctrl preset
rpreset vctrl preset 8.6k
cpreset vctrl 0 1.5p
.ends

xoff_quiet 0 vdd 0 vdd pin_quiet vreg 0 vdd 0 charge_pump
vsense_quiet pin_quiet off_quiet 0
xpreset_quiet off_quiet preset weak_preset

xdrive_reset_up src_reset reset_up vdd detector_drive
xdrive_reset_upb src_resetb reset_upb vdd detector_drive
xdrive_reset_dn src_reset reset_dn vdd detector_drive
xdrive_reset_dnb src_resetb reset_dnb vdd detector_drive
xoff_reset reset_up reset_upb reset_dn reset_dnb pin_reset vreg 0 vdd 0 charge_pump
vsense_reset pin_reset off_reset 0
xpreset_reset off_reset preset weak_preset

xdrive_long_up src_long long_up vdd detector_drive
xdrive_long_upb src_longb long_upb vdd detector_drive
xdrive_short_dn src_reset short_dn vdd detector_drive
xdrive_short_dnb src_resetb short_dnb vdd detector_drive
xoff_up long_up long_upb short_dn short_dnb pin_up vreg 0 vdd 0 charge_pump
vsense_up pin_up off_up 0
xpreset_up off_up preset weak_preset

xdrive_short_up src_reset short_up vdd detector_drive
xdrive_short_upb src_resetb short_upb vdd detector_drive
xdrive_long_dn src_long long_dn vdd detector_drive
xdrive_long_dnb src_longb long_dnb vdd detector_drive
xoff_dn short_up short_upb long_dn long_dnb pin_dn vreg 0 vdd 0 charge_pump
vsense_dn pin_dn off_dn 0
xpreset_dn off_dn preset weak_preset
.ic v(off_quiet)=0.30 v(off_reset)=0.30 v(off_up)=0.30 v(off_dn)=0.30

* TURN-ON
* Off from power-up with the detector pulsing at lock, as in the off cases, then pump_on rises at
* 8.125 ns, between two reset pulses. vctrl is held at 0.30 V, so the charge shows as current.
vsrc_turn_on src_turn_on 0 pwl(0 0 8.125n 0 8.14n {vdd})
xdrive_turn_on src_turn_on turn_on vdd detector_drive
vturn_on pin_turn_on 0 0.30
xturn_on reset_up reset_upb reset_dn reset_dnb pin_turn_on vreg turn_on vdd 0 charge_pump

.control
tran 0.5p 16n 0 1p uic

* STATIC CURRENTS, positive into vctrl
meas tran up_010 avg i(vup_010) from=9n to=9.9n
meas tran dn_010 avg i(vdn_010) from=9n to=9.9n
meas tran up_025 avg i(vup_025) from=9n to=9.9n
meas tran dn_025 avg i(vdn_025) from=9n to=9.9n
meas tran up_030 avg i(vup_030) from=9n to=9.9n
meas tran dn_030 avg i(vdn_030) from=9n to=9.9n
meas tran up_035 avg i(vup_035) from=9n to=9.9n
meas tran dn_035 avg i(vdn_035) from=9n to=9.9n
meas tran up_055 avg i(vup_055) from=9n to=9.9n
meas tran dn_055 avg i(vdn_055) from=9n to=9.9n
let up_ua = up_030*1e6
let dn_ua = -dn_030*1e6
let nominal = (up_030 - dn_030)/2
let mismatch_pct = (up_030 + dn_030)/nominal*100
let mismatch_025_pct = (up_025 + dn_025)/((up_025 - dn_025)/2)*100
let mismatch_035_pct = (up_035 + dn_035)/((up_035 - dn_035)/2)*100
let up_010_pct = (up_010/nominal - 1)*100
let dn_010_pct = (-dn_010/nominal - 1)*100
let up_055_pct = (up_055/nominal - 1)*100
let dn_055_pct = (-dn_055/nominal - 1)*100
print up_ua dn_ua mismatch_pct mismatch_025_pct mismatch_035_pct up_010_pct dn_010_pct up_055_pct dn_055_pct

* CHARGE PER PULSE AT VCTRL 0.30 V
let half_vdd = v(vdd)[length(v(vdd))-1]/2
meas tran up_width trig v(up) val=$&half_vdd rise=1 targ v(up) val=$&half_vdd fall=1
meas tran dn_width trig v(dn) val=$&half_vdd rise=1 targ v(dn) val=$&half_vdd fall=1
meas tran q_up integ i(vctrl_030) from=9.9n to=10.6n
meas tran q_dn integ i(vctrl_030) from=10.9n to=11.6n
meas tran q_locked integ i(vctrl_030) from=11.9n to=12.6n
meas tran q_locked_025 integ i(vctrl_025) from=11.9n to=12.6n
meas tran q_locked_035 integ i(vctrl_035) from=11.9n to=12.6n
meas tran q_off integ i(vctrl_030) from=13.9n to=15.6n
let up_width_ps = up_width*1e12
let dn_width_ps = dn_width*1e12
let q_up_fc = q_up*1e15
let q_dn_fc = q_dn*1e15
let q_locked_fc = q_locked*1e15
let q_locked_025_fc = q_locked_025*1e15
let q_locked_035_fc = q_locked_035*1e15
let q_off_fc = q_off*1e15
let locked_error_ps = q_locked/nominal*1e12
let locked_error_025_ps = q_locked_025/nominal*1e12
let locked_error_035_ps = q_locked_035/nominal*1e12
print up_width_ps dn_width_ps q_up_fc q_dn_fc q_locked_fc q_locked_025_fc q_locked_035_fc q_off_fc
print locked_error_ps locked_error_025_ps locked_error_035_ps

* POWER, pump on and idle
meas tran supply avg i(vdd_pump) from=9n to=9.9n
meas tran supply_off avg i(vdd_pump) from=13.5n to=13.9n
let power_uw = -supply*v(vdd_pump)[length(v(vdd_pump))-1]*1e6
let power_off_uw = -supply_off*v(vdd_pump)[length(v(vdd_pump))-1]*1e6
print power_uw power_off_uw
* OFF FROM POWER-UP, first 10 ns: charge into vctrl and the excursion of vctrl from 0.30 V
meas tran q_quiet integ i(vsense_quiet) from=0 to=10n
meas tran q_reset integ i(vsense_reset) from=0 to=10n
meas tran q_long_up integ i(vsense_up) from=0 to=10n
meas tran q_long_dn integ i(vsense_dn) from=0 to=10n
meas tran low_quiet min v(off_quiet) from=0 to=10n
meas tran low_reset min v(off_reset) from=0 to=10n
meas tran low_long_up min v(off_up) from=0 to=10n
meas tran low_long_dn min v(off_dn) from=0 to=10n
meas tran high_quiet max v(off_quiet) from=0 to=10n
meas tran high_reset max v(off_reset) from=0 to=10n
meas tran high_long_up max v(off_up) from=0 to=10n
meas tran high_long_dn max v(off_dn) from=0 to=10n
let off_quiet_q_fc = q_quiet*1e15
let off_reset_q_fc = q_reset*1e15
let off_long_up_q_fc = q_long_up*1e15
let off_long_dn_q_fc = q_long_dn*1e15
let off_quiet_low_mv = (low_quiet - 0.30)*1e3
let off_reset_low_mv = (low_reset - 0.30)*1e3
let off_long_up_low_mv = (low_long_up - 0.30)*1e3
let off_long_dn_low_mv = (low_long_dn - 0.30)*1e3
let off_quiet_high_mv = (high_quiet - 0.30)*1e3
let off_reset_high_mv = (high_reset - 0.30)*1e3
let off_long_up_high_mv = (high_long_up - 0.30)*1e3
let off_long_dn_high_mv = (high_long_dn - 0.30)*1e3
print off_quiet_q_fc off_reset_q_fc off_long_up_q_fc off_long_dn_q_fc
print off_quiet_low_mv off_reset_low_mv off_long_up_low_mv off_long_dn_low_mv
print off_quiet_high_mv off_reset_high_mv off_long_up_high_mv off_long_dn_high_mv

* TURN-ON: charge into vctrl in the 3 ns after pump_on rises, and in the 3 ns before it
meas tran q_turn_on integ i(vturn_on) from=8.125n to=11.125n
meas tran q_before_on integ i(vturn_on) from=5.125n to=8.125n
let turn_on_q_fc = q_turn_on*1e15
let turn_on_before_q_fc = q_before_on*1e15
let turn_on_error_ps = q_turn_on/nominal*1e12
print turn_on_q_fc turn_on_before_q_fc turn_on_error_ps
.endc
.end
