enlat_bit write check: a 1 then a 0 with 150 ps pulses from ideal sources
.include corner.inc
.include extracted/enlat_bit.spice
vdd VDD 0 {vdd}
vss VSS 0 0
vdn DN 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0 2.5n 0 2.52n {vdd})
vp P 0 pwl(0 0 1n 0 1.02n {vdd} 1.17n {vdd} 1.19n 0 3n 0 3.02n {vdd} 3.17n {vdd} 3.19n 0)
vpn PN 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 1.17n 0 1.19n {vdd} 3n {vdd} 3.02n 0 3.17n 0 3.19n {vdd})
cq Q 0 1f
xbit DN P PN Q VDD VSS enlat_bit
.ic v(Q)=0 v(xbit.qn)={vdd}
.tran 1p 4n
.meas tran bit_q_after_write1 find v(Q) at=1.9n
.meas tran bit_q_after_write0 find v(Q) at=3.9n
.meas tran bit_p_to_q_rise_s trig v(P) val='vdd/2' rise=1 targ v(Q) val='vdd/2' rise=1
.meas tran bit_p_to_q_fall_s trig v(P) val='vdd/2' rise=2 targ v(Q) val='vdd/2' fall=1
.end
