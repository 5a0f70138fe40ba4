enlat_pgen at tt: a leakage state, the CLK capacitance and the energy of a pulse, measured apart from the characteriser
.lib cornerMOSlv.lib mos_tt
.include extracted/enlat_pgen.spice
.temp 25
.param vdd=1.2
.option method=gear
vdd VDD 0 {vdd}
vss VSS 0 0

* CLK rises at 1 ns and falls at 2 ns with a 0.04 ns 20-80 slew, WE stays
* high, and each line carries 18 fF
vclk CLK 0 pwl(0 0 1n 0 1.066667n {vdd} 2n {vdd} 2.066667n 0)
vwe WE 0 {vdd}
xdut CLK WE P PN VDD VSS enlat_pgen
cp P 0 18f
cpn PN 0 18f

.control
op
let leak_w = -vdd#branch * 1.2
echo "leak_w = $&leak_w"
tran 0.5p 3n 0 2p
let drawn = -i(vdd) * 1.2
meas tran pulse_j integ drawn from=0.9n to=1.95n
meas tran clk_fall_j integ drawn from=1.95n to=2.9n
let into_clk = -i(vclk)
meas tran clk_rise_c integ into_clk from=0.95n to=1.9n
echo "pulse_j = $&pulse_j"
echo "clk_fall_j = $&clk_fall_j"
echo "clk_rise_c = $&clk_rise_c"
.endc
.end
