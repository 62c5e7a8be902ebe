* bias: ev_bias_rep on the tail of an x1 cell (spec rows tail_x1, bias_settle, bias_pm_min)
.param tramp=10n
vss vss 0 0

* power-up: VDD ramps from 0 in tramp
vramp vdd_r 0 pwl(0 0 {tramp} {vdd})
xbias vtail vbias vdd_r vss ev_bias_rep
* the x1 cell steered to Y_N, its supply through a meter
vmeter vdd_r vdd_x1 0
vlow a_n 0 {vdd*2/3}
xcell vdd_r a_n y y_n vtail vbias vdd_x1 vss ev_cml_inv_x1

* regulated VTAIL: the same circuit at a steady VDD
vdd vdd 0 {vdd}
xreg vt_reg vb_reg vdd vss ev_bias_rep
xcell_reg vdd a_n y_reg y_n_reg vt_reg vb_reg vdd vss ev_cml_inv_x1
iac_reg 0 vt_reg dc 0 ac 1

* the level every cell is characterised at
vlevel vtail_level 0 {vtail}

* the loop killed by an AC ground on the replica's output x, for the loop gain
xopen vt_open vb_open vdd vss ev_bias_rep
xcell_open vdd a_n y_open y_n_open vt_open vb_open vdd vss ev_cml_inv_x1
iac_open 0 vt_open dc 0 ac 1
cx xopen.x 0 1
.control

* loop gain, Blackman: T = Z(VTAIL, loop killed) / Z(VTAIL) - 1
ac dec 40 1k 100g
let t_loop = v(vt_open) / v(vt_reg) - 1
let t_db = db(t_loop)
let t_deg = 180 / pi * cph(t_loop)
meas ac loop_gain_db find t_db at=1k
meas ac f_unity when t_db=0 fall=1
meas ac t_deg_unity find t_deg at=f_unity
let pm_deg = 180 + t_deg_unity
let f_unity_mhz = f_unity / 1e6
print pm_deg f_unity_mhz

* power-up in 10 ns: VTAIL within 1% of the regulated level from settle_ns on
tran 0.1n 1u
let vtail_v = v(vt_reg)[0]
let vbias_v = v(vb_reg)[0]
print vtail_v vbias_v
let vtail_error_mv = 1000 * (vtail_v - v(vtail_level)[0])
print vtail_error_mv
set vtail_reg = "$&vtail_v"
let outside = abs(v(vtail) - vtail_v) gt 0.01 * vtail_v
let t_last = vecmax(time * outside)
if t_last > 0.8u
  echo "error: VTAIL is not within 1% of its regulated level over the last 200 ns of the run"
  quit 1
end
let settle_ns = 1e9 * t_last
let i_tail_x1_ua = 1e6 * i(vmeter)[length(time) - 1]
print settle_ns i_tail_x1_ua
set i_tail_fast = "$&i_tail_x1_ua"

* power-up in 1 us, from the ramp's start
alterparam tramp=1u
reset
tran 1n 3u
let outside = abs(v(vtail) - $vtail_reg) gt 0.01 * $vtail_reg
let t_last = vecmax(time * outside)
if t_last > 2.4u
  echo "error: after a 1 us ramp, VTAIL is not within 1% of its regulated level over the last 600 ns of the run"
  quit 1
end
let settle_1us_ns = 1e9 * t_last
print settle_1us_ns

* power-up in 1 ms: the tail current at its end against the 10 ns ramp's
alterparam tramp=1m
reset
tran 1u 1.2m
let i_tail_1ms_ua = 1e6 * i(vmeter)[length(time) - 1]
let tail_ramp_change_pct = 100 * abs(i_tail_1ms_ua - $i_tail_fast) / $i_tail_fast
print i_tail_1ms_ua tail_ramp_change_pct
.endc
.end
