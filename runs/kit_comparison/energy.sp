Kit comparison energy: two cycles writing 0, then 16 cycles at 1 GHz with eight changes of D
.include corner.inc
.include params.inc
.include dut.inc

* SUPPLY AND CLOCK
vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLK 0 pulse(0 {vdd} {1n-slew/2} {slew} {slew} {0.5n-slew} 1n)

* DATA
* D changes 250 ps before the rising CLK edges of cycles 0, 2, 4, 5, 8, 11, 12 and 14
* of the sequence 1100100011101100, which starts and ends at 0.
vd D 0 pwl(0 0
+ {2.75n-slew/2} 0 {2.75n+slew/2} {vdd}
+ {4.75n-slew/2} {vdd} {4.75n+slew/2} 0
+ {6.75n-slew/2} 0 {6.75n+slew/2} {vdd}
+ {7.75n-slew/2} {vdd} {7.75n+slew/2} 0
+ {10.75n-slew/2} 0 {10.75n+slew/2} {vdd}
+ {13.75n-slew/2} {vdd} {13.75n+slew/2} 0
+ {14.75n-slew/2} 0 {14.75n+slew/2} {vdd}
+ {16.75n-slew/2} {vdd} {16.75n+slew/2} 0)
vdn DN 0 pwl(0 {vdd}
+ {2.75n-slew/2} {vdd} {2.75n+slew/2} 0
+ {4.75n-slew/2} 0 {4.75n+slew/2} {vdd}
+ {6.75n-slew/2} {vdd} {6.75n+slew/2} 0
+ {7.75n-slew/2} 0 {7.75n+slew/2} {vdd}
+ {10.75n-slew/2} {vdd} {10.75n+slew/2} 0
+ {13.75n-slew/2} 0 {13.75n+slew/2} {vdd}
+ {14.75n-slew/2} {vdd} {14.75n+slew/2} 0
+ {16.75n-slew/2} 0 {16.75n+slew/2} {vdd})

* CELL AND LOAD
xdut CLK D DN Q PULSE VDD VSS dut
cq Q VSS {cload}

* CHARGE INTO THE CLOCK AND DATA PINS
* Only the charge that flows into a pin counts, as a CMOS driver would draw it from
* its supply. An ideal source gets back on the falling edge what it gave on the rise.
bclock clock_current 0 v=max(-i(vclk),0)
bdata data_current 0 v=max(-i(vd),0)+max(-i(vdn),0)

.tran 1p 18.7n

* ENERGY WINDOW
.meas tran supply_charge integ i(vdd) from=2.65n to=18.65n
.meas tran clock_charge integ v(clock_current) from=2.65n to=18.65n
.meas tran data_charge integ v(data_current) from=2.65n to=18.65n

* CLOCK TO Q
.meas tran clk_q_rise trig v(CLK) val='vdd/2' rise=3 targ v(Q) val='vdd/2' rise=1 td=2.9n
.meas tran clk_q_fall trig v(CLK) val='vdd/2' rise=5 targ v(Q) val='vdd/2' fall=1 td=4.9n

* STORED VALUE AFTER EACH CYCLE
.meas tran q_before find v(Q) at=2.6n
.meas tran q_cycle_00 find v(Q) at=3.6n
.meas tran q_cycle_01 find v(Q) at=4.6n
.meas tran q_cycle_02 find v(Q) at=5.6n
.meas tran q_cycle_03 find v(Q) at=6.6n
.meas tran q_cycle_04 find v(Q) at=7.6n
.meas tran q_cycle_05 find v(Q) at=8.6n
.meas tran q_cycle_06 find v(Q) at=9.6n
.meas tran q_cycle_07 find v(Q) at=10.6n
.meas tran q_cycle_08 find v(Q) at=11.6n
.meas tran q_cycle_09 find v(Q) at=12.6n
.meas tran q_cycle_10 find v(Q) at=13.6n
.meas tran q_cycle_11 find v(Q) at=14.6n
.meas tran q_cycle_12 find v(Q) at=15.6n
.meas tran q_cycle_13 find v(Q) at=16.6n
.meas tran q_cycle_14 find v(Q) at=17.6n
.meas tran q_cycle_15 find v(Q) at=18.6n
.end
