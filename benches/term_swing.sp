* term_swing: the swing of a terminated net (project rows term_swing_min, term_swing_max; second design review, case 1)
.param period=2n
vdd vdd 0 {vdd}
vss vss 0 0
xbias vtail vbias vdd vss ev_bias_rep

* CMOS square wave into the converter, as in the demonstrator
va a_cmos 0 pulse(0 {vdd} 0.1n 30p 30p {period/2-30p} {period})
xin a_cmos a an vtail vbias vdd vss ev_cmos2cml_x1

* stage 2 drives ev_term and the converter back to CMOS, as the demonstrator's last CML stage does
x1 a an y1 y1n vtail vbias vdd vss ev_cml_inv_x1
x2 y1 y1n y2 y2n vtail vbias vdd vss ev_cml_drv_x1
xt y2 y2n vtail vbias vdd vss ev_term
x3 y2 y2n y3 vtail vbias vdd vss ev_cml2cmos_x1

* the corner's CML input swing, for the control block
vswing swing_level 0 {swing}
.tran 1p 8.1n
.control
run

* settled levels, last 100 ps of each half period
* Stage 2 follows a, so y2 is high in the window ending at 7.1 ns and y2n in the ones ending at
* 6.1 and 8.1 ns.
meas tran y_lo avg v(y2) from=6.0n to=6.1n
meas tran y_hi avg v(y2) from=7.0n to=7.1n
meas tran y_lo2 avg v(y2) from=8.0n to=8.1n
meas tran yn_hi avg v(y2n) from=6.0n to=6.1n
meas tran yn_lo avg v(y2n) from=7.0n to=7.1n
meas tran yn_hi2 avg v(y2n) from=8.0n to=8.1n

* least and greatest single-ended swing, each edge
let swing_min_v = min(min(y_hi - y_lo, y_hi - y_lo2), min(yn_hi - yn_lo, yn_hi2 - yn_lo))
let swing_max_v = max(max(y_hi - y_lo, y_hi - y_lo2), max(yn_hi - yn_lo, yn_hi2 - yn_lo))
print swing_min_v swing_max_v

* the mean swing, less the corner's swing
let swing_v = ((y_hi - y_lo) + (y_hi - y_lo2) + (yn_hi - yn_lo) + (yn_hi2 - yn_lo)) / 4
let swing_error_mv = 1000 * (swing_v - v(swing_level)[0])
print swing_v swing_error_mv
.endc
.end
