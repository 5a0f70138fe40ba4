enlat_rport at tt: one disable delay and the RWL pin energy, measured apart from the characteriser
.lib cornerMOSlv.lib mos_tt
.include extracted/enlat_rport.spice
.temp 25
.param vdd=1.2
.option method=gear
vdd VDD 0 {vdd}
vss VSS 0 0
va A 0 0
xdut A RWL RWLN RBL VDD VSS enlat_rport

* first run: RWL falls at 1 ns with a 0.04 ns 20-80 slew, RBL on 15 fF and 100 kOhm to ground
* second run: RWL pulses at 1 ns and 2 ns with RBL already high on 10 fF
vrwl RWL 0 pwl(0 {vdd} 1n {vdd} 1.066667n 0)
vrwln RWLN 0 pwl(0 0 1n 0 1.066667n {vdd})
cl RBL 0 15f
rpull RBL 0 100k

.control
tran 0.5p 8n 0 2p
meas tran t_off when v(rwl)=0.6 fall=1
meas tran driven find v(rbl) at=0.9n
let level = driven - 0.12
meas tran t_released when v(rbl)=$&level fall=1
let release_ps = (t_released - t_off) * 1e12
echo "release_ps = $&release_ps"
destroy all

alter @vrwl[pwl] = [ 0 1.2 0.3n 1.2 0.31n 0 1n 0 1.066667n 1.2 2n 1.2 2.066667n 0 ]
alter @vrwln[pwl] = [ 0 0 0.3n 0 0.31n 1.2 1n 1.2 1.066667n 0 2n 0 2.066667n 1.2 ]
alter cl = 10f
alter rpull = 1e15
tran 0.5p 3n 0 2p
let drawn = -i(vdd) * 1.2
meas tran rise_j integ drawn from=0.95n to=1.9n
meas tran fall_j integ drawn from=1.95n to=2.9n
meas tran quiet_j integ drawn from=2.6n to=2.9n
let rwl_rise_fj = (rise_j - quiet_j * 0.95 / 0.3) * 1e15
let rwl_fall_fj = (fall_j - quiet_j * 0.95 / 0.3) * 1e15
echo "rwl_rise_fj = $&rwl_rise_fj"
echo "rwl_fall_fj = $&rwl_fall_fj"
.endc
.end
