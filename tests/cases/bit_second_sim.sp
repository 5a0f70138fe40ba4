enlat_bit at tt: one P-to-Q energy point and one leakage state, measured apart from the characteriser
.lib cornerMOSlv.lib mos_tt
.include extracted/enlat_bit.spice
.temp 25
.param vdd=1.2
.option method=gear
vdd VDD 0 {vdd}
vss VSS 0 0

* P writes 0 until 0.3 ns, DN falls at 0.5 ns, P rises at 1 ns with a 0.04 ns 20-80 slew into 2 fF
vdn DN 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
vp P 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0 1n 0 1.066667n {vdd})
vpn PN 0 pwl(0 0 0.3n 0 0.32n {vdd} 1n {vdd} 1.066667n 0)
xdut DN P PN Q VDD VSS enlat_bit
cl Q 0 2f

.control
op
let leak_p_dn_nq_pw = -vdd#branch * 1.2 * 1e12
echo "leak_p_dn_nq_pw = $&leak_p_dn_nq_pw"
tran 0.5p 4n 0 2p
let drawn = -i(vdd) * 1.2
meas tran supply_fj integ drawn from=0.9n to=4n
meas tran quiet_fj integ drawn from=3.7n to=4n
let internal_q_rise_fj = (supply_fj - quiet_fj * 3.1 / 0.3) * 1e15 - 2 * 1.2 * 1.2
echo "internal_q_rise_fj = $&internal_q_rise_fj"
meas tran p_to_q_ps trig v(p) val=0.6 rise=1 targ v(q) val=0.6 rise=1
let p_to_q_ps = p_to_q_ps * 1e12
echo "p_to_q_ps = $&p_to_q_ps"
.endc
.end
