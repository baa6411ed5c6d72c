ulutaps_control through d_cosim: code steps for a line that always reads early
* Run from the project root after `make logic`.

* STIMULUS
* lclk 500 MHz, rst_n released at 4 ns, enable raised at 10 ns
vlclk lclk_a 0 pulse(0 0.7 1n 20p 20p 980p 2n)
vrst rst_n_a 0 pwl(0 0 4n 0 4.02n 0.7)
venable enable_a 0 pwl(0 0 10n 0 10.02n 0.7)
vlow low_a 0 0
vhigh high_a 0 0.7

.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=5p fall_delay=5p
aclock [lclk_a rst_n_a enable_a low_a high_a] [lclk rst_n enable low high] to_digital

* CONTROL LOGIC
* start_code 2, lock_cycles 8, icode 13 (phase 1 and phase 2, 5 units on phase 2)
* late 0 (early), guard 1100 (pass), monitor clear, no rail flags
acontrol [lclk rst_n low enable high
+         low low high low
+         low low low low high low low low
+         low low high high low high
+         low
+         high high low low
+         low high low low]
+        [code3 code2 code1 code0 preset pump_on lock cal_fail searching
+         monitor_flag rail_low_seen rail_high_seen
+         select_even3 select_even2 select_even1 select_even0
+         select_odd3 select_odd2 select_odd1 select_odd0
+         weight7 weight6 weight5 weight4 weight3 weight2 weight1 weight0] control
.model control d_cosim simulation="build/logic/ulutaps_control.so" delay=10p

.model to_analog dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=5p t_fall=5p
aread [code3 code2 code1 code0 preset pump_on lock cal_fail searching
+      select_even3 select_even2 select_even1 select_even0
+      select_odd3 select_odd2 select_odd1 select_odd0
+      weight7 weight6 weight5 weight4 weight3 weight2 weight1 weight0]
+     [code3_a code2_a code1_a code0_a preset_a pump_on_a lock_a cal_fail_a searching_a
+      se3_a se2_a se1_a se0_a so3_a so2_a so1_a so0_a
+      w7_a w6_a w5_a w4_a w3_a w2_a w1_a w0_a] to_analog

* DECODED OUTPUTS
bcode code_v 0 v = 8*v(code3_a) + 4*v(code2_a) + 2*v(code1_a) + v(code0_a)
beven even_v 0 v = 8*v(se3_a) + 4*v(se2_a) + 2*v(se1_a) + v(se0_a)
bodd odd_v 0 v = 8*v(so3_a) + 4*v(so2_a) + 2*v(so1_a) + v(so0_a)
bunits units_v 0 v = v(w7_a) + v(w6_a) + v(w5_a) + v(w4_a) + v(w3_a) + v(w2_a) + v(w1_a) + v(w0_a)

* HELD OUTPUTS
* The pump on, preset low, lock high, searching low before cal_fail, or the
* interpolator off icode 13 once loaded, charge acc, and check then never
* rises, so t_held_ok fails.
bbad bad 0 v = (time > 0.1n ? v(pump_on_a) + 1 - v(preset_a) + v(lock_a) : 0)
+   + (time > 0.1n && time < 434n ? 1 - v(searching_a) : 0)
+   + (time > 10n ? abs(v(even_v) - 2) + abs(v(odd_v) - 1) + abs(v(units_v) - 3) : 0)
gacc 0 acc bad 0 1
cacc acc 0 1n
racc acc 0 1e12
vend end_a 0 pwl(0 0 440n 0 440.1n 1)
bcheck check 0 v = v(acc) < 0.1 ? v(end_a) : 0

.tran 10p 445n

* CHECKS
* One step is 7 lclk cycles. The search leaves start code 2 at 29 ns, reaches
* 15 at 197 ns, fails on the step from 15 and restarts at code 0 at 211 ns,
* and the second pass ends in cal_fail at 435 ns. Each event must fall in its
* 1 ns window.
.meas tran start_code find v(code_v) at=12n
.meas tran t_code3 when v(code_v)=2.5 rise=1 from=28.5n to=29.5n
.meas tran t_code15 when v(code_v)=14.5 rise=1 from=196.5n to=197.5n
.meas tran t_restart when v(code_v)=0.5 fall=1 from=210.5n to=211.5n
.meas tran t_code15_again when v(code_v)=14.5 rise=1 from=420.5n to=421.5n
.meas tran t_cal_fail when v(cal_fail_a)=0.5 rise=1 from=434.5n to=435.5n
.meas tran t_search_end when v(searching_a)=0.5 fall=1 from=434.5n to=435.5n
.meas tran t_held_ok when v(check)=0.5 rise=1 from=439n
.meas tran even_select find v(even_v) at=20n
.meas tran odd_select find v(odd_v) at=20n
.meas tran odd_units find v(units_v) at=20n
.meas tran step_ns param='(t_code15 - t_code3) / 12 * 1e9'
.meas tran restart_ns param='(t_restart - t_code15) * 1e9'
.meas tran cal_fail_ns param='t_cal_fail * 1e9'

.control
set num_threads=1
.endc

.end
