* Behavioural tri-state detector: two flip-flops reset 20 ps after both are set
.subckt phase_detector ref fb up upb dn dnb vdd vss
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p
.model flop d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p
.model both d_and rise_delay=20p fall_delay=20p
vhigh high vss 0.7
ainputs [ref fb high] [ref_d fb_d high_d] to_digital
aup high_d ref_d null reset_d up_d upb_d flop
adn high_d fb_d null reset_d dn_d dnb_d flop
areset [up_d dn_d] reset_d both
aoutputs [up_d upb_d dn_d dnb_d] [up upb dn dnb] to_analog
.ends phase_detector
