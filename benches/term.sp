* term: ev_term's resistance, each side, over the x1 load resistance (spec row term_ratio)
* Both cells in one bench: each side of ev_term and one load of ev_cml_inv_x1 are forced to
* vdd - 0.4 V (the stated swing) and their currents compared; the inverter's tail and pair are
* off (VTAIL = 0 V, A = A_N = 0 V), so its Y current is its load's; a source's current is positive
* where the load feeds it from VDD. r_ratio is printed once a
* side: R(side) / R(x1 load) = I(x1 load) / I(side).
vdd vdd 0 {vdd}
vss vss 0 0
vtail vtail 0 0
vbias vbias 0 0
vga ga 0 0
vta ta 0 {vdd-0.4}
vtan tan 0 {vdd-0.4}
vy y 0 {vdd-0.4}
vyn yn 0 {vdd-0.4}
xterm ta tan vtail vbias vdd vss ev_term
xinv ga ga y yn vtail vbias vdd vss ev_cml_inv_x1
.op
.control
run
let i_load = i(vy)
let i_a = i(vta)
let i_an = i(vtan)
let r_load_kohm = 0.4 / i_load / 1000
print r_load_kohm
let r_ratio = i_load / i_a
print r_ratio
let r_ratio = i_load / i_an
print r_ratio
.endc
.end
