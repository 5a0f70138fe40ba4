enlat_pgen driving eight enlat_bit at tt, for the generator's constraints and widths measured apart from the characteriser
.lib cornerMOSlv.lib mos_tt
.include extracted/enlat_bit.spice
.include extracted/enlat_pgen.spice
.temp 25
.param vdd=1.2

* CLK goes from c0 to c1 at t1 and to c2 at t2, WE from w0 to w1 at tw, all at
* their 50% points; rc and rw are the full ramps.
.param c0=0 c1=1 c2=1 t1=2n t2=3n rc=0.1667n
.param w0=1 w1=1 tw=1n rw=0.1667n
bclk clk 0 v = {vdd} * ({c0} + ({c1}-{c0}) * max(0, min(1, (time - ({t1})) / ({rc}) + 0.5))
+ + ({c2}-{c1}) * max(0, min(1, (time - ({t2})) / ({rc}) + 0.5)))
bwe we 0 v = {vdd} * ({w0} + ({w1}-{w0}) * max(0, min(1, (time - ({tw})) / ({rw}) + 0.5)))
.include benches/pgen_word.sp
