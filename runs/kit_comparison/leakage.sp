Kit comparison leakage: a 1 written and held for 2 us, then a 0, with CLK low and D equal to Q
.include corner.inc
.include params.inc
.include dut.inc

* SUPPLY AND INPUTS
vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLK 0 pwl(0 0
+ {1n-slew/2} 0 {1n+slew/2} {vdd} {1.5n-slew/2} {vdd} {1.5n+slew/2} 0
+ {2001n-slew/2} 0 {2001n+slew/2} {vdd} {2001.5n-slew/2} {vdd} {2001.5n+slew/2} 0)
vd D 0 pwl(0 0 {0.75n-slew/2} 0 {0.75n+slew/2} {vdd} {2000.75n-slew/2} {vdd} {2000.75n+slew/2} 0)
vdn DN 0 pwl(0 {vdd} {0.75n-slew/2} {vdd} {0.75n+slew/2} 0 {2000.75n-slew/2} 0 {2000.75n+slew/2} {vdd})

* CELL AND LOAD
xdut CLK D DN Q PULSE VDD VSS dut
cq Q VSS {cload}

* Gear integration, because the trapezoidal rule rang at these long steps and moved the
* averages by 3%.
.options method=gear
.tran 10p 4001n 0 2n

* HELD 1
.meas tran supply_current_1 avg i(vdd) from=1000n to=2000n
.meas tran supply_current_1_late avg i(vdd) from=1900n to=2000n
.meas tran q_held_1 find v(Q) at=2000n

* HELD 0
.meas tran supply_current_0 avg i(vdd) from=3000n to=4000n
.meas tran supply_current_0_late avg i(vdd) from=3900n to=4000n
.meas tran q_held_0 find v(Q) at=4000n
.end
