Kit comparison setup and hold: CLK pulses at 1 ns and 3 ns, D goes to its new value at t1 and back at t2
.include corner.inc
.include params.inc
.include dut.inc

* SUPPLY AND CLOCK
* The pulse at 1 ns writes the old value, the pulse at 3 ns the new one.
vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLK 0 pwl(0 0
+ {1n-slew/2} 0 {1n+slew/2} {vdd} {1.5n-slew/2} {vdd} {1.5n+slew/2} 0
+ {3n-slew/2} 0 {3n+slew/2} {vdd} {3.5n-slew/2} {vdd} {3.5n+slew/2} 0)

* DATA
vd D 0 pwl(0 {old} {t1-slew/2} {old} {t1+slew/2} {new} {t2-slew/2} {new} {t2+slew/2} {old})
vdn DN 0 pwl(0 {new} {t1-slew/2} {new} {t1+slew/2} {old} {t2-slew/2} {old} {t2+slew/2} {new})

* CELL AND LOAD
xdut CLK D DN Q PULSE VDD VSS dut
cq Q VSS {cload}

* TIME ON THE OLD SIDE OF HALF SUPPLY
* Braces are left out of this expression on purpose, because ngspice gave a wrong
* value for {1-rising} inside a B source.
bwrong wrong 0 v=rising*u(vdd/2-v(Q)) + (1-rising)*u(v(Q)-vdd/2)

.tran 1p 4.5n

.meas tran q_before find v(Q) at=2.6n
.meas tran wrong_time integ v(wrong) from={launch} to=4.4n
.meas tran q_min min v(Q) from={deadline} to=4.4n
.meas tran q_max max v(Q) from={deadline} to=4.4n
.meas tran q_end find v(Q) at=4.4n
.meas tran pulse_time when v(PULSE)='vdd/2' rise=2
.end
