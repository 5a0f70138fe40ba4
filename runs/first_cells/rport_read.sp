enlat_rport read into 60 fF of RBL, then A toggling with the port off
.include corner.inc
.include extracted/enlat_rport.spice
vdd VDD 0 {vdd}
vss VSS 0 0
va A 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 5.5n {vdd} 5.55n 0 6n 0 6.05n {vdd})
vrwl RWL 0 pwl(0 {vdd} 4.5n {vdd} 4.55n 0)
vrwln RWLN 0 pwl(0 0 4.5n 0 4.55n {vdd})
crbl RBL 0 60f
xport A RWL RWLN RBL VDD VSS enlat_rport
.tran 1p 7n
.meas tran rport_a_to_rbl_fall_s trig v(A) val='vdd/2' rise=1 targ v(RBL) val='vdd/2' fall=1
.meas tran rport_a_to_rbl_rise_s trig v(A) val='vdd/2' fall=1 targ v(RBL) val='vdd/2' rise=1
.meas tran rport_held_rbl_min min v(RBL) from=4.6n to=7n
.meas tran rport_held_rbl_max max v(RBL) from=4.6n to=7n
.end
