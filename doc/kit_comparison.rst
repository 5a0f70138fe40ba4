Kit comparison
==============

Our bit is enlat_bit, a twelve-transistor pulsed latch that the word's enlat_pgen writes through the P and PN lines. A register file built from the kit would use sg13g2_dlhq_1, a latch that is open while GATE is high, or sg13g2_dfrbpq_1, a flip-flop. We ran the same benches on the ``signoff extract`` netlists of all three, as the architecture asks in its section Flow, because the kit's Liberty is no stand-in for ngspice on the kit's own cells.

Every figure in this note comes from one run, ``make kit-comparison`` of 2026-12-19, whose report is runs/kit_comparison/report.txt. The table names it as run KC1.

What was compared
-----------------

* Our bit counts with its share of the generator. The bench is a word of one enlat_pgen driving eight enlat_bit with WE high. P and PN are each 39 um of Metal3, drawn as eight pi sections with one bit at the far end of each. The Metal3 figures are those of the kit's LibreLane configuration (libs.tech/librelane/config.tcl in the kit, LAYERS_RC), 1.54329 ohm/um and 0.182832 fF/um, so each line is 60.2 ohm and 7.13 fF. D and DN of all eight bits are driven together and are always complementary. Energy and leakage are the word's over eight. Q is bit 7, the far bit, and every other Q carries the same load.
* sg13g2_dlhq_1 is compared as a level latch clocked at the same 1 GHz with 50% duty, CLK driving GATE. Its clock to Q is GATE rising to Q with D set during the low phase, and its setup and hold are taken against GATE falling, where it latches.
* sg13g2_dfrbpq_1 has RESET_B tied high.

Our cells come from ``make && make extract``. The kit cells are extracted by ``signoff extract`` with a configuration of their own (runs/kit_comparison/kit.toml) whose layout is the kit's sg13g2_stdcell GDS and whose schematic is the kit's CDL, both read in place under PDK_ROOT. All four netlists have signoff's default parasitics, coupling capacitance without wire resistance inside the cells.

Benches
-------

The decks are runs/kit_comparison/energy.sp, leakage.sp and timing.sp. Each cell enters them through a small wrapper (word.inc, dlhq.inc, dfrbpq.inc), so the three cells see the same sources and measurements. The runner is the module enlat.kit_comparison, which gives each ngspice run its own folder under build/kit_comparison with the kit's .spiceinit and one thread.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - condition
     - value
   * - corner
     - mos_tt, 1.2 V, 25 C
   * - inputs
     - ideal sources with 30 ps linear ramps on CLK, D and DN
   * - load on Q
     - 2 fF and 10 fF
   * - energy
     - Two cycles write 0, then 16 cycles at 1 GHz store 1100100011101100. That is eight changes of D, four each way, so the activity is 50% and the sequence ends where it began. The supply charge over the 16 cycles times 1.2 V, leakage included, is divided by 16 and by the number of bits.
   * - clock pin
     - The charge that flows from the CLK source into the pin, times 1.2 V, as a driver would draw it from its supply. It is listed apart and then added to the supply energy.
   * - data pins
     - The same for D and DN. It is listed but not counted.
   * - clock to Q
     - CLK at 50% to Q at 50%, for the first rise and the first fall of Q in the energy run.
   * - leakage
     - CLK low and D equal to Q, a 1 held for 2 us and then a 0. The figure is the mean supply current of the last 100 ns of each hold. We used Gear integration here, because the trapezoidal rule rang at the long steps of the hold and moved the mean by 3%.
   * - setup and hold
     - Count-limited bisection of the time of the D change, 10 steps after both ends of the range are checked, so each value is within 1.1 ps above its boundary.

A setup or hold run passes when Q crosses half the supply toward the new value no later than 1.1 times the delay of a reference run, and stays on that side until 4.4 ns. For our bit and the flip-flop the delay counts from CLK rising. For the latch's setup it counts from the change of D, because D passes the open latch to Q. The setup reference has the new D 700 ps before CLK (250 ps before GATE falls for the latch). The hold reference sets it 800 ps before CLK and keeps it 600 ps after CLK (400 ps after GATE falls for the latch). Setup is the least lead of D before the latching edge, and hold the least time that D must stay after it. For our bit that edge is CLK rising at the word's generator, because P is internal. The P-referred figures shift them by the measured 99 ps from CLK to P at bit 7.

Results
-------

Our bit counts with one eighth of enlat_pgen, as above. Where a row gives rise and fall, the worse of the two follows it.

.. list-table::
   :header-rows: 1
   :widths: 36 18 16 16 8

   * - figure at tt
     - enlat_bit
     - sg13g2_dlhq_1
     - sg13g2_dfrbpq_1
     - run
   * - area (um2)
     - 16.56
     - 30.84
     - 48.99
     - KC1
   * - area with a quarter of enlat_tap (um2)
     - 17.46
     - 30.84
     - 48.99
     - KC1
   * - bit column with read port (um2)
     - 22.00
     - 48.99 with sg13g2_ebufn_2
     -
     - KC1
   * - clock to Q rise and fall, 2 fF (ps)
     - 213.3, 183.0
     - 163.4, 175.0
     - 138.4, 149.1
     - KC1
   * - clock to Q, worse, 2 fF (ps)
     - 213.3
     - 175.0
     - 149.1
     - KC1
   * - clock to Q rise and fall, 10 fF (ps)
     - 298.9, 270.1
     - 187.9, 196.8
     - 161.9, 169.2
     - KC1
   * - clock to Q, worse, 10 fF (ps)
     - 298.9
     - 196.8
     - 169.2
     - KC1
   * - supply energy per cycle, 2 fF (fJ)
     - 17.68
     - 29.44
     - 36.79
     - KC1
   * - clock pin energy per cycle (fJ)
     - 0.72
     - 4.24
     - 4.81
     - KC1
   * - energy with the clock pin, 2 fF (fJ)
     - 18.40
     - 33.68
     - 41.60
     - KC1
   * - energy with the clock pin, 10 fF (fJ)
     - 22.38
     - 36.67
     - 44.58
     - KC1
   * - data pin energy, not counted, 2 fF (fJ)
     - 1.46
     - 0.99
     - 0.86
     - KC1
   * - leakage, 1 held and 0 held (nW)
     - 0.092, 0.092
     - 0.297, 0.322
     - 0.471, 0.425
     - KC1
   * - setup of D rising and falling, 2 fF (ps)
     - -136, -124
     - 96, 36
     - 171, 149
     - KC1
   * - setup, worse, 2 fF (ps)
     - -124
     - 96
     - 171
     - KC1
   * - hold of D rising and falling, 2 fF (ps)
     - 209, 209
     - -26, -88
     - -34, -25
     - KC1
   * - hold, worse, 2 fF (ps)
     - 209
     - -26
     - -25
     - KC1
   * - setup, worse, 10 fF (ps)
     - -14 (rising)
     - 99 (rising)
     - 168 (rising)
     - KC1
   * - hold, worse, 10 fF (ps)
     - 257 (rising)
     - -26 (rising)
     - -34 (falling)
     - KC1
   * - setup and hold against P rising at bit 7, 2 fF (ps)
     - -25, 110
     -
     -
     - KC1
   * - setup and hold against P rising at bit 7, 10 fF (ps)
     - 85, 158
     -
     -
     - KC1

Notes
-----

Area
   Our bit with its share of the generator takes about half the area of the kit latch and a third of the flip-flop. Our bit and read port alone are 18.14 um2, which against 48.99 um2 for sg13g2_dlhq_1 beside sg13g2_ebufn_2 is the 2.7 of the architecture's section Bit pitch. With the generator's share the column is 22.00 um2, or 2.2 times denser. The kit cells carry their own well ties and ours do not, so the second row adds a quarter of enlat_tap. The word-line driver enlat_wland and the row ends are not drawn yet and are not counted.

Energy
   With its clock pin our bit uses 18.4 fJ per cycle at 2 fF, 55% of the latch and 44% of the flip-flop. The kit cells pay 4.2 to 4.8 fJ of it in their clock pins, which our word shares across eight bits. Our figure is above the 15 fJ of e_write in the architecture's section Budgets. That budget belongs to the word bench, which is not written yet and whose loads and drivers may differ, but this run gives no reason to expect it to be met. By C V^2 the two 7.13 fF lines alone cost 2.6 fJ per bit and cycle. No clock line was modelled for the kit cells, while ours include P and PN. A CLK line of the same 39 um along eight kit cells would add about 1.3 fJ to each of them by the same estimate, which was not simulated.

Clock to Q
   Our bit is the slowest of the three, 213 ps at 2 fF against 175 ps for the latch and 149 ps for the flip-flop. It is also above the 150 ps that the specification allows at tt, and 99 ps of it is CLK to P at bit 7. This agrees with the open item enlat_pgen:clk_to_p of the pending list. At 10 fF our Q slows to 299 ps while the kit cells lose 20 to 22 ps. Q is our storage node, with no output stage, so a load on Q is a load on the latch itself.

Setup and hold
   Our bit takes D up to 124 ps after CLK rises, but needs it held 209 ps after CLK, until P has closed at bit 7. Its window of setup plus hold is 85 ps, against 70 ps for the latch and 146 ps for the flip-flop. In the register file D and DN come through enlat_wlat, which is closed while CLK is high, so the hold is covered while the high phase lasts longer than 209 ps. At 2 GHz the high phase is 250 ps. At 10 fF the hold grows to 257 ps, which would not fit, although in a column our Q drives only one read port.

Leakage
   A held bit leaks 0.092 nW with its share of the generator, about a third of the latch and a fifth of the flip-flop.

What was not run
----------------

* Only tt was run. There are no ss or ff figures, and no mismatch samples.
* The inputs are ideal ramps, not kit drivers, and the kit cells have no clock wire.
* Idle energy (WE low) was not compared. The kit cells have no enable, and the clock gating a kit register file would need was not drawn.
* The read path was not simulated. The read port enters only the column area.
* Q carries a capacitor only. In a column our Q drives enlat_rport and the latch's Q drives sg13g2_ebufn_2.
* A glitch of Q that stays short of half the supply counts as a pass in the hold runs.
* Pulse width and pulse margin are left to the word bench, and none of the runs extracts wire resistance inside the cells.

To repeat the run, ``make kit-comparison`` builds and extracts our cells, extracts the two kit cells and runs every bench. It took 8 minutes 31 seconds of wall time on the 8 cores of this machine while other jobs were running, and it is not part of ``make`` or CI.
