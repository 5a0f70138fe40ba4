enlat_pgen pulse: two edges with WE high, one with WE low, 17 fF on P and PN
.include corner.inc
.include extracted/enlat_pgen.spice
vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLK 0 pwl(0 0 1n 0 1.03n {vdd} 2n {vdd} 2.03n 0 3n 0 3.03n {vdd} 4n {vdd} 4.03n 0 5n 0 5.03n {vdd} 6n {vdd} 6.03n 0)
vwe WE 0 pwl(0 0 0.5n 0 0.53n {vdd} 4.3n {vdd} 4.33n 0)
xgen CLK WE P PN VDD VSS enlat_pgen
cp P 0 17f
cpn PN 0 17f
.tran 1p 7n
.meas tran pgen_clk_to_p_s trig v(CLK) val='vdd/2' rise=2 targ v(P) val='vdd/2' rise=2
.meas tran pgen_clk_to_pn_s trig v(CLK) val='vdd/2' rise=2 targ v(PN) val='vdd/2' fall=2
.meas tran p_rise when v(P)='vdd/2' rise=2
.meas tran p_fall when v(P)='vdd/2' fall=2
.meas tran pn_fall when v(PN)='vdd/2' fall=2
.meas tran pn_rise when v(PN)='vdd/2' rise=2
.meas tran pgen_we_low_p_max max v(P) from=4.5n to=7n
.meas tran pgen_we_low_pn_min min v(PN) from=4.5n to=7n
.meas tran pgen_pulse_width_s param='min(p_fall, pn_rise) - max(p_rise, pn_fall)'
.end
