rail_ladder: tap voltages as shares of the supply
.param res_scale=1 cap_scale=1 wire_scale=1
vdd vdd 0 {vdd}
xladder vdd 0 low mid high rail_ladder
.tran 1n 100n
.meas tran low_share find par('v(low)/vdd') at=100n
.meas tran mid_share find par('v(mid)/vdd') at=100n
.meas tran high_share find par('v(high)/vdd') at=100n
.meas tran ladder_ua find par('-i(vdd)*1e6') at=100n
.end
