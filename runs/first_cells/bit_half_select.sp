enlat_bit under an unwritten word: DN swings with 10 ps edges, P low
.include corner.inc
.include extracted/enlat_bit.spice
vdd VDD 0 {vdd}
vss VSS 0 0
vdn DN 0 pwl(0 {vdd} 0.5n {vdd} 0.51n 0 1.5n 0 1.51n {vdd} 2.5n {vdd} 2.51n 0)
vp P 0 0
vpn PN 0 {vdd}
cq Q 0 1f
xbit DN P PN Q VDD VSS enlat_bit
.ic v(Q)=0 v(xbit.qn)={vdd}
.tran 1p 3n
.meas tran bit_half_select_q_max max v(Q)
.meas tran bit_half_select_qn_min min v(xbit.qn)
.end
