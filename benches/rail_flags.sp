rail_flags: rail comparators on the ladder taps while vctrl walks past both thresholds
.param wire_scale=1
.param fref=4e9
.param period={8/fref}
.param slope=1e6
.param band={0.11*vdd/slope}
.param t_down={2*period}
.param t_low_top={t_down+4*period}
.param t_low_edge={t_low_top+band}
.param t_bottom={t_low_edge+2*period}
.param t_low_back={t_bottom+2*period}
.param t_low_out={t_low_back+band}
.param t_mid={t_low_out+4*period}
.param t_up={t_mid+2*period}
.param t_high_bottom={t_up+4*period}
.param t_high_edge={t_high_bottom+band}
.param t_top={t_high_edge+2*period}
.param t_high_back={t_top+2*period}
.param t_high_out={t_high_back+band}
.param t_end={t_high_out+4*period}
.param t_stop={t_end+4*period}
.csparam period={period}
.csparam t_down={t_down}
.csparam t_bottom={t_bottom}
.csparam t_low_back={t_low_back}
.csparam t_up={t_up}
.csparam t_top={t_top}
.csparam t_high_back={t_high_back}
.csparam t_stop={t_stop}

* SUPPLY AND LADDER
vdd vdd 0 {vdd}
xladder vdd 0 ladder_low ladder_mid ladder_high rail_ladder

* LCLK
vclock clock_source 0 pulse(0 {vdd} 0 15p 15p {period/2-15p} {period})
rclock clock_source clock_gate {100*res_scale}
xclock 0 vdd clock_gate lclk BUFx4_ASAP7_75t_R
cwire_lclk lclk 0 {1f*cap_scale*wire_scale}

* VCTRL WALK
* 2 mV a cycle through 0.16 to 0.05 vdd and 0.84 to 0.95 vdd, faster
* elsewhere, so a threshold outside 0.05 to 0.15 vdd (0.85 to 0.95 vdd) still
* reads outside.
vwalk vctrl_source 0 pwl(0 0.3 {t_down} 0.3 {t_low_top} {0.16*vdd} {t_low_edge} {0.05*vdd}
+ {t_bottom} {0.03*vdd} {t_low_back} {0.05*vdd} {t_low_out} {0.16*vdd} {t_mid} 0.3
+ {t_up} 0.3 {t_high_bottom} {0.84*vdd} {t_high_edge} {0.95*vdd}
+ {t_top} {0.97*vdd} {t_high_back} {0.95*vdd} {t_high_out} {0.84*vdd} {t_end} 0.3)
rwalk vctrl_source vctrl {1k*res_scale}
cwire_vctrl vctrl 0 {0.15f*cap_scale*wire_scale}

* The loop filter is high impedance and at code 0 is its five capacitors in
* series (50.8 fF), the least it ever puts on vctrl. Without the capacitor vctrl
* is kicked about as hard as the ladder taps and most of the taps' offset hides.
cfilter vctrl 0 {50.8f*cap_scale}

* RAIL COMPARATORS
* Each flag drives a kit inverter in place of the synchroniser's input.
xrail_low lclk ladder_low vctrl rail_low rail_low_b vdd 0 sampler_pmos
xrail_high lclk vctrl ladder_high rail_high rail_high_b vdd 0 sampler
xsync_low 0 vdd rail_low rail_low_sync INVx1_ASAP7_75t_R
xsync_high 0 vdd rail_high rail_high_sync INVx1_ASAP7_75t_R

.options method=trap abstol=1e-10
* abstol: after a decision the PMOS sampler's input units carry only gate
* tunnelling current, and the default 1 pA test cuts the steps to femtoseconds.
.tran 1p {t_stop} 0 2p

.control
save vdd lclk vctrl vctrl_source ladder_low ladder_high rail_low rail_high
run
let supply = v(vdd)[0]
let half = supply/2

* LOW FLAG
meas tran low_rise_time when v(rail_low)=$&half rise=1 from=$&t_down to=$&t_low_back
let before = low_rise_time - period
meas tran low_rise_edge when v(lclk)=$&half rise=1 td=$&before
meas tran low_on_source find v(vctrl_source) at=$&low_rise_edge
let rail_low_on_v = low_on_source
meas tran low_fall_time when v(rail_low)=$&half fall=1 from=$&t_bottom to=$&t_up
let before = low_fall_time - period
meas tran low_fall_edge when v(lclk)=$&half rise=1 td=$&before
meas tran low_off_source find v(vctrl_source) at=$&low_fall_edge
let rail_low_off_v = low_off_source
let rail_low_rises = low_rise_time gt 0
let rail_low_clears = low_fall_time gt low_rise_time
let rail_low_on_share = rail_low_on_v/supply
let rail_low_off_share = rail_low_off_v/supply

* HIGH FLAG
meas tran high_rise_time when v(rail_high)=$&half rise=1 from=$&t_up to=$&t_high_back
let before = high_rise_time - period
meas tran high_rise_edge when v(lclk)=$&half rise=1 td=$&before
meas tran high_on_source find v(vctrl_source) at=$&high_rise_edge
let rail_high_on_v = high_on_source
meas tran high_fall_time when v(rail_high)=$&half fall=1 from=$&t_top to=$&t_stop
let before = high_fall_time - period
meas tran high_fall_edge when v(lclk)=$&half rise=1 td=$&before
meas tran high_off_source find v(vctrl_source) at=$&high_fall_edge
let rail_high_off_v = high_off_source
let rail_high_rises = high_rise_time gt 0
let rail_high_clears = high_fall_time gt high_rise_time
let rail_high_on_share = rail_high_on_v/supply
let rail_high_off_share = rail_high_off_v/supply

* FALSE FLAGS
* Mid-window is vctrl between 0.2 and 0.8 vdd, from the second lclk edge on.
let settled = 2*period
let mid_window = (v(vctrl_source) ge 0.2*supply) * (v(vctrl_source) le 0.8*supply) * (time ge settled)
let rail_low_false = vecmax(v(rail_low)*mid_window)
let rail_high_false = vecmax(v(rail_high)*mid_window)

* KICKBACK
let kick_vctrl = abs(v(vctrl) - v(vctrl_source))
let kickback_vctrl_mv = 1e3*vecmax(kick_vctrl)
let kick_low = abs(v(ladder_low) - v(ladder_low)[0])
let kick_high = abs(v(ladder_high) - v(ladder_high)[0])
let kickback_low_mv = 1e3*vecmax(kick_low)
let kickback_high_mv = 1e3*vecmax(kick_high)

* VERDICT
let low_in_range = (rail_low_on_share ge 0.05) * (rail_low_on_share le 0.15) * (rail_low_off_share ge 0.05) * (rail_low_off_share le 0.15)
let high_in_range = (rail_high_on_share ge 0.85) * (rail_high_on_share le 0.95) * (rail_high_off_share ge 0.85) * (rail_high_off_share le 0.95)
let quiet = (rail_low_false lt 0.1*supply) * (rail_high_false lt 0.1*supply)
let rail_flags = rail_low_rises * rail_low_clears * rail_high_rises * rail_high_clears * low_in_range * high_in_range * quiet

echo "rail_low_rises = $&rail_low_rises"
echo "rail_low_on_v = $&rail_low_on_v"
echo "rail_low_on_share = $&rail_low_on_share"
echo "rail_low_clears = $&rail_low_clears"
echo "rail_low_off_v = $&rail_low_off_v"
echo "rail_low_off_share = $&rail_low_off_share"
echo "rail_high_rises = $&rail_high_rises"
echo "rail_high_on_v = $&rail_high_on_v"
echo "rail_high_on_share = $&rail_high_on_share"
echo "rail_high_clears = $&rail_high_clears"
echo "rail_high_off_v = $&rail_high_off_v"
echo "rail_high_off_share = $&rail_high_off_share"
echo "rail_low_false = $&rail_low_false"
echo "rail_high_false = $&rail_high_false"
echo "kickback_vctrl_mv = $&kickback_vctrl_mv"
echo "kickback_low_mv = $&kickback_low_mv"
echo "kickback_high_mv = $&kickback_high_mv"
echo "rail_flags = $&rail_flags"
.endc
.end
