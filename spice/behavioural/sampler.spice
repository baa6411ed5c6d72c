* Behavioural sampler: q takes inp > inn at each rising clock edge
.subckt sampler clk inp inn q qb vdd vss
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p
.model flop d_dff clk_delay=30p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p
bcompare decision vss v = 0.35 * (1 + tanh(50 * (v(inp) - v(inn))))
ainputs [clk decision] [clk_d decision_d] to_digital
asample decision_d clk_d null null q_d qb_d flop
aoutputs [q_d qb_d] [q qb] to_analog
.ends sampler
