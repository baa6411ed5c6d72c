v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -580 0 0 {name=p2 lab=inn}
C {opin.sym} -700 -560 0 0 {name=p3 lab=early}
C {opin.sym} -700 -540 0 0 {name=p4 lab=late}
C {ipin.sym} -700 -520 0 0 {name=p5 lab=off[3:0]}
C {ipin.sym} -700 -500 0 0 {name=p6 lab=on[3:0]}
C {iopin.sym} -700 -480 0 0 {name=p7 lab=vreg}
C {iopin.sym} -700 -460 0 0 {name=p8 lab=vdd}
C {iopin.sym} -700 -440 0 0 {name=p9 lab=vss}
C {delay_stage.sym} 0 -300 0 0 {name=xearly0}
C {lab_pin.sym} -90 -300 0 0 {name=l400 lab=inp}
C {lab_pin.sym} -90 -280 0 0 {name=l401 lab=inn}
C {lab_pin.sym} 90 -300 0 0 {name=l402 lab=early_p}
C {lab_pin.sym} 90 -280 0 0 {name=l403 lab=early_n}
C {lab_pin.sym} -90 -260 0 0 {name=l404 lab=off[3:0]}
C {lab_pin.sym} -90 -240 0 0 {name=l405 lab=on[3:0]}
C {lab_pin.sym} 90 -260 0 0 {name=l406 lab=vreg}
C {lab_pin.sym} 90 -240 0 0 {name=l407 lab=vss}
T {stage 0 three times in parallel: the three share their own load, so early leads tap 0 by the gate loads that tap 0 carries and early does not} 160 -310 0 0 0.2 0.2 {}
C {delay_stage.sym} 0 -100 0 0 {name=xearly1}
C {lab_pin.sym} -90 -100 0 0 {name=l408 lab=inp}
C {lab_pin.sym} -90 -80 0 0 {name=l409 lab=inn}
C {lab_pin.sym} 90 -100 0 0 {name=l410 lab=early_p}
C {lab_pin.sym} 90 -80 0 0 {name=l411 lab=early_n}
C {lab_pin.sym} -90 -60 0 0 {name=l412 lab=off[3:0]}
C {lab_pin.sym} -90 -40 0 0 {name=l413 lab=on[3:0]}
C {lab_pin.sym} 90 -60 0 0 {name=l414 lab=vreg}
C {lab_pin.sym} 90 -40 0 0 {name=l415 lab=vss}
T {parallel copy of the early replica} 160 -110 0 0 0.2 0.2 {}
C {delay_stage.sym} 0 100 0 0 {name=xearly2}
C {lab_pin.sym} -90 100 0 0 {name=l416 lab=inp}
C {lab_pin.sym} -90 120 0 0 {name=l417 lab=inn}
C {lab_pin.sym} 90 100 0 0 {name=l418 lab=early_p}
C {lab_pin.sym} 90 120 0 0 {name=l419 lab=early_n}
C {lab_pin.sym} -90 140 0 0 {name=l420 lab=off[3:0]}
C {lab_pin.sym} -90 160 0 0 {name=l421 lab=on[3:0]}
C {lab_pin.sym} 90 140 0 0 {name=l422 lab=vreg}
C {lab_pin.sym} 90 160 0 0 {name=l423 lab=vss}
T {parallel copy of the early replica} 160 90 0 0 0.2 0.2 {}
C {level_shifter.sym} 3600 -100 0 0 {name=xearly_shift}
C {lab_pin.sym} 3510 -100 0 0 {name=l169 lab=early_p}
C {lab_pin.sym} 3510 -80 0 0 {name=l170 lab=early_n}
C {lab_pin.sym} 3690 -100 0 0 {name=l171 lab=early_shifted}
C {lab_pin.sym} 3690 -80 0 0 {name=l172 lab=early_shifted_b}
C {lab_pin.sym} 3690 -60 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 3690 -40 0 0 {name=l174 lab=vss}
T {the level shifter of a tap} 3750 -110 0 0 0.2 0.2 {}
C {asap7/cells/INVx3_ASAP7_75t_R.sym} 4000 -200 0 0 {name=xearly_clock}
C {lab_pin.sym} 4080 -220 0 0 {name=l501 lab=vss}
C {lab_pin.sym} 4080 -200 0 0 {name=l502 lab=vdd}
C {lab_pin.sym} 3920 -220 0 0 {name=l503 lab=early_shifted_b}
C {lab_pin.sym} 4080 -180 0 0 {name=l504 lab=early}
T {one gate after the shifter where tap 0 has two, so the clock leads by about the sampler's decision delay, on vdd like it} 4150 -210 0 0 0.2 0.2 {}
C {asap7/cells/INVx3_ASAP7_75t_R.sym} 4000 0 0 0 {name=xearly_dummy}
C {lab_pin.sym} 4080 -20 0 0 {name=l505 lab=vss}
C {lab_pin.sym} 4080 0 0 0 {name=l506 lab=vdd}
C {lab_pin.sym} 3920 -20 0 0 {name=l507 lab=early_shifted}
C {lab_pin.sym} 4080 20 0 0 {name=l508 lab=early_dummy}
T {equal load on the shifter's other output} 4150 -10 0 0 0.2 0.2 {}
C {capa.sym} 4800 300 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 4800 270 0 0 {name=l509 lab=early_shifted}
C {lab_pin.sym} 4800 330 0 0 {name=l510 lab=vss}
T {wire loads} 4830 290 0 0 0.2 0.2 {}
C {capa.sym} 4900 300 0 0 {name=C11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 4900 270 0 0 {name=l511 lab=early_shifted_b}
C {lab_pin.sym} 4900 330 0 0 {name=l512 lab=vss}
C {capa.sym} 5000 300 0 0 {name=C12 value="\{1.0f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 5000 270 0 0 {name=l513 lab=early}
C {lab_pin.sym} 5000 330 0 0 {name=l514 lab=vss}
T {the clock wire to the monitor sampler, as on the late side} 5030 290 0 0 0.2 0.2 {}
C {delay_stage.sym} 0 1100 0 0 {name=xlate}
C {lab_pin.sym} -90 1100 0 0 {name=l433 lab=inp}
C {lab_pin.sym} -90 1120 0 0 {name=l434 lab=inn}
C {lab_pin.sym} 90 1100 0 0 {name=l435 lab=late_p}
C {lab_pin.sym} 90 1120 0 0 {name=l436 lab=late_n}
C {lab_pin.sym} -90 1140 0 0 {name=l437 lab=off[3:0]}
C {lab_pin.sym} -90 1160 0 0 {name=l438 lab=on[3:0]}
C {lab_pin.sym} 90 1140 0 0 {name=l439 lab=vreg}
C {lab_pin.sym} 90 1160 0 0 {name=l440 lab=vss}
T {replica of stage 0 carrying the held code} 160 1090 0 0 0.2 0.2 {}
C {delay_stage.sym} 700 1100 0 0 {name=xlate_next}
C {lab_pin.sym} 610 1100 0 0 {name=l441 lab=late_p}
C {lab_pin.sym} 610 1120 0 0 {name=l442 lab=late_n}
C {lab_pin.sym} 790 1100 0 0 {name=l443 lab=late_next_p}
C {lab_pin.sym} 790 1120 0 0 {name=l444 lab=late_next_n}
C {lab_pin.sym} 610 1140 0 0 {name=l445 lab=off[3:0]}
C {lab_pin.sym} 610 1160 0 0 {name=l446 lab=on[3:0]}
C {lab_pin.sym} 790 1140 0 0 {name=l447 lab=vreg}
C {lab_pin.sym} 790 1160 0 0 {name=l448 lab=vss}
T {dummy stage input: the next stage's gate load on tap 0} 860 1090 0 0 0.2 0.2 {}
C {delay_stage.sym} 700 1300 0 0 {name=xlate_extra}
C {lab_pin.sym} 610 1300 0 0 {name=l449 lab=late_p}
C {lab_pin.sym} 610 1320 0 0 {name=l450 lab=late_n}
C {lab_pin.sym} 790 1300 0 0 {name=l451 lab=late_extra_p}
C {lab_pin.sym} 790 1320 0 0 {name=l452 lab=late_extra_n}
C {lab_pin.sym} 610 1340 0 0 {name=l453 lab=off[3:0]}
C {lab_pin.sym} 610 1360 0 0 {name=l454 lab=on[3:0]}
C {lab_pin.sym} 790 1340 0 0 {name=l455 lab=vreg}
C {lab_pin.sym} 790 1360 0 0 {name=l456 lab=vss}
T {one stage input more than tap 0: with xlate_extra2 and C5 and C6 the line side sets the late window, which the loop holds to T/8 at every corner} 860 1290 0 0 0.2 0.2 {}
C {phase_mux.sym} 700 1500 0 0 {name=xlate_mux}
C {lab_pin.sym} 600 1500 0 0 {name=l457 lab=late_n,late_p,vss,vss}
C {lab_pin.sym} 600 1520 0 0 {name=l458 lab=vss,vss,vss,vss}
C {lab_pin.sym} 800 1500 0 0 {name=l459 lab=late_mux}
C {lab_pin.sym} 800 1520 0 0 {name=l460 lab=vreg}
C {lab_pin.sym} 800 1540 0 0 {name=l461 lab=vdd}
C {lab_pin.sym} 800 1560 0 0 {name=l462 lab=vss}
T {never selected: tap 0's dummy multiplexer input} 870 1490 0 0 0.2 0.2 {}
C {delay_stage.sym} 700 1900 0 0 {name=xlate_extra2}
C {lab_pin.sym} 610 1900 0 0 {name=l601 lab=late_p}
C {lab_pin.sym} 610 1920 0 0 {name=l602 lab=late_n}
C {lab_pin.sym} 790 1900 0 0 {name=l603 lab=late_extra2_p}
C {lab_pin.sym} 790 1920 0 0 {name=l604 lab=late_extra2_n}
C {lab_pin.sym} 610 1940 0 0 {name=l605 lab=off[3:0]}
C {lab_pin.sym} 610 1960 0 0 {name=l606 lab=on[3:0]}
C {lab_pin.sym} 790 1940 0 0 {name=l607 lab=vreg}
C {lab_pin.sym} 790 1960 0 0 {name=l608 lab=vss}
T {a second stage input more than tap 0, the other half of the gate load in the late window} 860 1890 0 0 0.2 0.2 {}
C {capa.sym} 1250 1700 0 0 {name=C5 value="\{2.0f*cap_scale\}" m=1}
C {lab_pin.sym} 1250 1670 0 0 {name=l463 lab=late_p}
C {lab_pin.sym} 1250 1730 0 0 {name=l464 lab=vss}
T {2 fF scaled like the stage's own load, the rest of the late window in the mix of tap 0: a late onset of 7.6 ps (ff) to 11.0 ps (ss) without mismatch at the codes held at 4 GHz. The late shifter carries no more vdd load than the early one, since a vdd share of the window spreads it over corners} 1280 1690 0 0 0.2 0.2 {}
C {capa.sym} 1350 1700 0 0 {name=C6 value="\{2.0f*cap_scale\}" m=1}
C {lab_pin.sym} 1350 1670 0 0 {name=l465 lab=late_n}
C {lab_pin.sym} 1350 1730 0 0 {name=l466 lab=vss}
C {level_shifter.sym} 3600 1300 0 0 {name=xlate_shift}
T {the level shifter of a tap, as on the early side} 3750 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 3510 1300 0 0 {name=l365 lab=late_p}
C {lab_pin.sym} 3510 1320 0 0 {name=l366 lab=late_n}
C {lab_pin.sym} 3690 1300 0 0 {name=l367 lab=late_shifted}
C {lab_pin.sym} 3690 1320 0 0 {name=l368 lab=late_shifted_b}
C {lab_pin.sym} 3690 1340 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 3690 1360 0 0 {name=l370 lab=vss}
C {asap7/cells/INVx3_ASAP7_75t_R.sym} 4000 1200 0 0 {name=xlate_clock}
C {lab_pin.sym} 4080 1180 0 0 {name=l515 lab=vss}
C {lab_pin.sym} 4080 1200 0 0 {name=l516 lab=vdd}
C {lab_pin.sym} 3920 1180 0 0 {name=l517 lab=late_shifted_b}
C {lab_pin.sym} 4080 1220 0 0 {name=l518 lab=late}
T {as the early clock, with the same load, so both samplers decide alike} 4150 1190 0 0 0.2 0.2 {}
C {asap7/cells/INVx3_ASAP7_75t_R.sym} 4000 1400 0 0 {name=xlate_dummy}
C {lab_pin.sym} 4080 1380 0 0 {name=l519 lab=vss}
C {lab_pin.sym} 4080 1400 0 0 {name=l520 lab=vdd}
C {lab_pin.sym} 3920 1380 0 0 {name=l521 lab=late_shifted}
C {lab_pin.sym} 4080 1420 0 0 {name=l522 lab=late_dummy}
T {equal load on the shifter's other output} 4150 1390 0 0 0.2 0.2 {}
C {capa.sym} 4800 2100 0 0 {name=C13 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 4800 2070 0 0 {name=l539 lab=late_shifted}
C {lab_pin.sym} 4800 2130 0 0 {name=l540 lab=vss}
T {wire loads} 4830 2090 0 0 0.2 0.2 {}
C {capa.sym} 4900 2100 0 0 {name=C14 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 4900 2070 0 0 {name=l541 lab=late_shifted_b}
C {lab_pin.sym} 4900 2130 0 0 {name=l542 lab=vss}
C {capa.sym} 5000 2100 0 0 {name=C15 value="\{1.0f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 5000 2070 0 0 {name=l543 lab=late}
C {lab_pin.sym} 5000 2130 0 0 {name=l544 lab=vss}
