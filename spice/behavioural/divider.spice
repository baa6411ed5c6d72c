* Behavioural divide-by-8
.subckt divider clk out vdd vss
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=0.7 t_rise=20p t_fall=20p
.model by8 d_fdiv div_factor=8 high_cycles=4 i_count=0 rise_delay=30p fall_delay=30p
ainput [clk] [clk_d] to_digital
adivide clk_d out_d by8
aoutput [out_d] [out] to_analog
.ends divider
