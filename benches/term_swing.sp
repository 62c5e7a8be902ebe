* term_swing: the swing of a terminated net (project rows term_swing_min, term_swing_max; second design review, case 1)
* ev_cml_drv_x1 (stage 2, twice the x1 tail current into the x1 load) drives a net terminated by
* ev_term and the input of one x1 stage, as the demonstrator's last CML stage feeds its converter;
* an x1 stage driven by ideal sources at a 500 MHz square wave drives stage 2.
* Figures: swing_min_v and swing_max_v, the smallest and largest single-ended swing of stage 2's
* Y and Y_N on both edges (settled high minus settled low, each averaged over the last 100 ps of
* its half period). Bias: VTAIL is the fixed 0.74 V stand-in until ev_bias_rep exists.
.param period=2n
vdd vdd 0 {vdd}
vss vss 0 0
vtail vtail 0 0.74
vbias vbias 0 0
va a 0 pulse({vdd-0.4} {vdd} 0.1n 30p 30p {period/2-30p} {period})
van an 0 pulse({vdd} {vdd-0.4} 0.1n 30p 30p {period/2-30p} {period})
x1 a an y1 y1n vtail vbias vdd vss ev_cml_inv_x1
x2 y1 y1n y2 y2n vtail vbias vdd vss ev_cml_drv_x1
xt y2 y2n vtail vbias vdd vss ev_term
x3 y2 y2n y3 y3n vtail vbias vdd vss ev_cml_inv_x1
.tran 1p 8.1n
.control
run
* stage 2 follows a (two inversions): y2 high in the window ending at 7.1 ns, low in those ending
* at 6.1 and 8.1 ns; y2n is the opposite
meas tran y_lo avg v(y2) from=6.0n to=6.1n
meas tran y_hi avg v(y2) from=7.0n to=7.1n
meas tran y_lo2 avg v(y2) from=8.0n to=8.1n
meas tran yn_hi avg v(y2n) from=6.0n to=6.1n
meas tran yn_lo avg v(y2n) from=7.0n to=7.1n
meas tran yn_hi2 avg v(y2n) from=8.0n to=8.1n
let swing_min_v = min(min(y_hi - y_lo, y_hi - y_lo2), min(yn_hi - yn_lo, yn_hi2 - yn_lo))
let swing_max_v = max(max(y_hi - y_lo, y_hi - y_lo2), max(yn_hi - yn_lo, yn_hi2 - yn_lo))
print swing_min_v swing_max_v
.endc
.end
