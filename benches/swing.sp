* swing: ev_cml_inv_x1 in a chain between the converters at a 500 MHz square wave (spec rows swing_min, swing_max, delay_stretch)
.param period=2n
vdd vdd 0 {vdd}
vss vss 0 0
xbias vtail vbias vdd vss ev_bias_rep

* CMOS square wave into the converter, as in the demonstrator
va a_cmos 0 pulse(0 {vdd} 0.1n 30p 30p {period/2-30p} {period})
xin a_cmos a an vtail vbias vdd vss ev_cmos2cml_x1

* stage 3 is measured; stage 4 loads it, stage 5 loads stage 4 and feeds the converter back
x1 a an y1 y1n vtail vbias vdd vss ev_cml_inv_x1
x2 y1 y1n y2 y2n vtail vbias vdd vss ev_cml_inv_x1
x3 y2 y2n y3 y3n vtail vbias vdd vss ev_cml_inv_x1
x4 y3 y3n y4 y4n vtail vbias vdd vss ev_cml_inv_x1
x5 y4 y4n y5 y5n vtail vbias vdd vss ev_cml_inv_x1
xout y5 y5n out vtail vbias vdd vss ev_cml2cmos_x1

* the corner's CML input swing, for the control block
vswing swing_level 0 {swing}

* differential input and output of stage 3
bdin din 0 v=v(y2)-v(y2n)
bdout dout 0 v=v(y3)-v(y3n)
.tran 1p 8.1n
.control
run

* settled levels, last 100 ps of each half period
* Stage 3 inverts a, so y3 is high in the windows ending at 6.1 and 8.1 ns and y3n in the one
* ending at 7.1 ns.
meas tran y3_hi avg v(y3) from=6.0n to=6.1n
meas tran y3_lo avg v(y3) from=7.0n to=7.1n
meas tran y3_hi2 avg v(y3) from=8.0n to=8.1n
meas tran yn_lo avg v(y3n) from=6.0n to=6.1n
meas tran yn_hi avg v(y3n) from=7.0n to=7.1n
meas tran yn_lo2 avg v(y3n) from=8.0n to=8.1n
meas tran a_lo avg v(a) from=6.0n to=6.1n
meas tran a_hi avg v(a) from=7.0n to=7.1n
meas tran a_lo2 avg v(a) from=8.0n to=8.1n
meas tran an_hi avg v(an) from=6.0n to=6.1n
meas tran an_lo avg v(an) from=7.0n to=7.1n
meas tran an_hi2 avg v(an) from=8.0n to=8.1n

* single-ended swings, each edge
let s_y_fall = y3_hi - y3_lo
let s_y_rise = y3_hi2 - y3_lo
let s_yn_rise = yn_hi - yn_lo
let s_yn_fall = yn_hi - yn_lo2

* least and greatest swing
let swing_min_v = min(min(s_y_rise, s_y_fall), min(s_yn_fall, s_yn_rise))
let swing_max_v = max(max(s_y_rise, s_y_fall), max(s_yn_fall, s_yn_rise))
print swing_min_v swing_max_v

* stage 3's mean swing, less the corner's swing
let swing_v = (s_y_rise + s_y_fall + s_yn_rise + s_yn_fall) / 4
let swing_error_mv = 1000 * (swing_v - v(swing_level)[0])
print swing_v swing_error_mv

* the converter's mean swing, less the corner's swing
let cmos2cml_swing_v = ((a_hi - a_lo) + (a_hi - a_lo2) + (an_hi - an_lo) + (an_hi2 - an_lo)) / 4
let cmos2cml_swing_error_mv = 1000 * (cmos2cml_swing_v - v(swing_level)[0])
print cmos2cml_swing_v cmos2cml_swing_error_mv

* delay of stage 3, mean of both edges
* a rises at 6.1 ns (din rises, dout falls) and falls at 7.1 ns
meas tran t_in_r when v(din)=0 rise=1 from=6.1n
meas tran t_out_f when v(dout)=0 fall=1 from=6.1n
meas tran t_in_f when v(din)=0 fall=1 from=7.1n
meas tran t_out_r when v(dout)=0 rise=1 from=7.1n
let delay_ps = 1e12 * ((t_out_f - t_in_r) + (t_out_r - t_in_f)) / 2
print delay_ps

* VTAIL's ripple over the last two periods, from the converters' edges
meas tran vtail_max max v(vtail) from=6.0n to=8.0n
meas tran vtail_min min v(vtail) from=6.0n to=8.0n
let vtail_pp_mv = 1000 * (vtail_max - vtail_min)
print vtail_pp_mv
.endc
.end
