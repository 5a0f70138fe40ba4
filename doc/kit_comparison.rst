Kit comparison
==============

Our bit is enlat_bit, a ten-transistor pulsed latch that writes the complement of DN onto Q while the word's enlat_pgen holds P high and PN low. A register file built from the kit would use sg13g2_dlhq_1, a latch that is open while GATE is high, or sg13g2_dfrbpq_1, a flip-flop. We ran the same benches on the ``signoff extract`` netlists of all three, as the architecture asks in its section Flow, because the kit's Liberty is no stand-in for ngspice on the kit's own cells.

Every figure in this note comes from one run, ``make kit-comparison`` of 2026-12-20, whose report is runs/kit_comparison/report.txt. The table names it as run KC2. Run KC1 measured the earlier bit and generator, and the section Against run KC1 keeps the few of its figures that show what the change did.

What was compared
-----------------

* Our bit counts with its share of the generator. The bench is a word of one enlat_pgen driving eight enlat_bit with WE high. P and PN are each 39 um of Metal3, drawn as eight pi sections with one bit at the far end of each. The Metal3 figures are those of the kit's LibreLane configuration (libs.tech/librelane/config.tcl in the kit, LAYERS_RC), 1.54329 ohm/um and 0.182832 fF/um, so each line is 60.2 ohm and 7.13 fF. Energy and leakage are the word's over eight. Q is bit 7, the far bit, and every other Q carries the same load.
* The benches drive D and DN together, always complementary, and D is the value that Q must hold. Our bits read DN and store its complement, and D is left open in the word. The kit cells read D, and DN is left open.
* sg13g2_dlhq_1 is compared as a level latch clocked at the same 1 GHz with 50% duty, CLK driving GATE. Its clock to Q is GATE rising to Q with D set during the low phase, and its setup and hold are taken against GATE falling, where it latches.
* sg13g2_dfrbpq_1 has RESET_B tied high.

Our cells are built from sizes/start.toml and extracted by ``make extract``. The kit cells are extracted by ``signoff extract`` with a configuration of their own (runs/kit_comparison/kit.toml) whose layout is the kit's sg13g2_stdcell GDS and whose schematic is the kit's CDL, both read in place under PDK_ROOT. All four netlists have signoff's default parasitics, coupling capacitance without wire resistance inside the cells.

Benches
-------

The decks are runs/kit_comparison/energy.sp, leakage.sp and timing.sp. Each cell enters them through a small wrapper (word.inc, dlhq.inc, dfrbpq.inc), so the three cells see the same sources and measurements. The runner is the module enlat.kit_comparison, which gives each ngspice run its own folder under build/kit_comparison with the kit's .spiceinit and one thread, and runs three of them at once.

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
     - The same for D and DN, which is DN alone for our word and D alone for the kit cells. It is listed but not counted.
   * - clock to Q
     - CLK at 50% to Q at 50%, for the first rise and the first fall of Q in the energy run.
   * - leakage
     - CLK low and D equal to Q, a 1 held for 2 us and then a 0. The figure is the mean supply current of the last 100 ns of each hold. We used Gear integration here, because the trapezoidal rule rang at the long steps of the hold and moved the mean by 3%.
   * - setup and hold
     - Count-limited bisection of the time of the D change, 10 steps after both ends of the range are checked, so each value is within 1.1 ps above its boundary.

A setup or hold run passes when Q crosses half the supply toward the new value no later than 1.1 times the delay of a reference run, and stays on that side until 4.4 ns. For our bit and the flip-flop the delay counts from CLK rising. For the latch's setup it counts from the change of D, because D passes the open latch to Q. The setup reference has the new D 700 ps before CLK (250 ps before GATE falls for the latch). The hold reference sets it 800 ps before CLK and keeps it 600 ps after CLK (400 ps after GATE falls for the latch). Setup is the least lead of D before the latching edge, and hold the least time that D must stay after it. For our bit that edge is CLK rising at the word's generator, because P is internal. The P-referred figures add to the setup, and take from the hold, the time from CLK to P rising at bit 7 that the reference run of the same case measured.

Every search of this run bracketed its boundary within the ranges of run KC1, which the runner checks before it bisects, so no range was widened. The two cases whose reference runs lost their write had no search.

A run in which a cell does not store the value written is a lost write. The report names it with the voltage that Q reached and gives no figure for it, nor a worse edge where one of the two edges is lost. The runner writes the report first and then ends with status 1, so ``make kit-comparison`` fails for as long as a write is lost.

Results
-------

Our bit counts with one eighth of enlat_pgen, as above. Where a row gives rise and fall, the worse of the two follows it. Lost marks a case in which our bit lost the write of a 1.

.. list-table::
   :header-rows: 1
   :widths: 36 18 16 16 8

   * - figure at tt
     - enlat_bit
     - sg13g2_dlhq_1
     - sg13g2_dfrbpq_1
     - run
   * - area (um2)
     - 17.01
     - 30.84
     - 48.99
     - KC2
   * - area with a quarter of enlat_tap (um2)
     - 17.92
     - 30.84
     - 48.99
     - KC2
   * - bit column with read port (um2)
     - 22.45
     - 48.99 with sg13g2_ebufn_2
     -
     - KC2
   * - clock to Q rise and fall, 2 fF (ps)
     - 126.2, 139.9
     - 163.4, 175.0
     - 138.4, 149.1
     - KC2
   * - clock to Q, worse, 2 fF (ps)
     - 139.9
     - 175.0
     - 149.1
     - KC2
   * - clock to Q rise and fall, 10 fF (ps)
     - lost
     - 187.9, 196.8
     - 161.9, 169.2
     - KC2
   * - clock to Q, worse, 10 fF (ps)
     - lost
     - 196.8
     - 169.2
     - KC2
   * - supply energy per cycle, 2 fF (fJ)
     - 14.48
     - 29.44
     - 36.79
     - KC2
   * - clock pin energy per cycle (fJ)
     - 1.46
     - 4.24
     - 4.81
     - KC2
   * - energy with the clock pin, 2 fF (fJ)
     - 15.94
     - 33.68
     - 41.60
     - KC2
   * - energy with the clock pin, 10 fF (fJ)
     - lost
     - 36.67
     - 44.58
     - KC2
   * - data pin energy, not counted, 2 fF (fJ)
     - 0.64
     - 0.99
     - 0.86
     - KC2
   * - leakage, 1 held and 0 held (nW)
     - 0.086, 0.074
     - 0.297, 0.322
     - 0.471, 0.425
     - KC2
   * - setup of D rising and falling, 2 fF (ps)
     - -61, -85
     - 96, 36
     - 171, 149
     - KC2
   * - setup, worse, 2 fF (ps)
     - -61
     - 96
     - 171
     - KC2
   * - hold of D rising and falling, 2 fF (ps)
     - 204, 178
     - -26, -88
     - -34, -25
     - KC2
   * - hold, worse, 2 fF (ps)
     - 204
     - -26
     - -25
     - KC2
   * - setup of D rising and falling, 10 fF (ps)
     - lost, -83
     - 99, 38
     - 168, 146
     - KC2
   * - setup, worse, 10 fF (ps)
     - lost (rising)
     - 99 (rising)
     - 168 (rising)
     - KC2
   * - hold of D rising and falling, 10 fF (ps)
     - lost, 233
     - -26, -88
     - -36, -34
     - KC2
   * - hold, worse, 10 fF (ps)
     - lost (rising)
     - -26 (rising)
     - -34 (falling)
     - KC2
   * - setup and hold against P rising at bit 7, 2 fF (ps)
     - 11, 132
     -
     -
     - KC2
   * - CLK to P rising at bit 7, D rising and falling, 2 fF (ps)
     - 71.1, 73.7
     -
     -
     - KC2
   * - CLK to P rising at bit 7, D falling, 10 fF (ps)
     - 73.7
     -
     -
     - KC2

Notes
-----

Area
   Our bit with its share of the generator takes 55% of the area of the kit latch and 35% of the flip-flop. Our bit and read port alone are 18.14 um2, which against 48.99 um2 for sg13g2_dlhq_1 beside sg13g2_ebufn_2 is the 2.7 of the architecture's section Bit pitch. With the generator's share the column is 22.45 um2, or 2.2 times denser. The kit cells carry their own well ties and ours do not, so the second row adds a quarter of enlat_tap. The word-line driver enlat_wland and the row ends are not drawn yet and are not counted.

Energy
   With its clock pin our bit uses 15.94 fJ per cycle at 2 fF, 47% of the latch and 38% of the flip-flop. The kit cells pay 4.2 to 4.8 fJ of it in their clock pins. Our word shares one clock pin among eight bits, at 1.46 fJ a bit. The supply energy alone, 14.48 fJ, is below the 15 fJ of e_write in the architecture's section Budgets. The word bench is the bench of record for that row, and like this run it drives CLK from an ideal source. The open item word:driven_inputs of the pending list will count the CLK load in e_write. Counting this run's clock pin as well gives 15.94 fJ, above the budget. By C V^2 the two 7.13 fF lines alone cost 2.6 fJ per bit and cycle. No clock line was modelled for the kit cells, while ours include P and PN. A CLK line of the same 39 um along eight kit cells would add about 1.3 fJ to each of them by the same estimate, which was not simulated.

Clock to Q
   At 2 fF our bit is the fastest of the three on its worse edge, 139.9 ps against 175.0 ps for the latch and 149.1 ps for the flip-flop, and below the 150 ps that the specification allows at tt. Falling Q is our slower edge. CLK to P at bit 7 takes 71 to 74 ps of it, and the remaining 55 to 66 ps are the bit's own. At 10 fF our bit loses the write of a 1, in the energy run and in both reference runs of D rising. In those reference runs Q rises no further than 0.53 V while the pulse lasts, and the keeper takes it back to 0 once the pulse ends. Rising Q is pulled up only through the write PMOS stack while PN is low, and Q is the storage node with no output stage, so a load on Q is a load on the latch itself and the pulse sets the largest load that a write can move. The kit cells lose 20 to 22 ps from 2 fF to 10 fF. In a column our Q drives only the gate of one enlat_rport.

Setup and hold
   Our bit takes D up to 61 ps after CLK rises, or 11 ps before P rises at bit 7, but needs it held 204 ps after CLK. D rising is the worse edge of both. Its window of setup plus hold is 143 ps, against 70 ps for the latch and 146 ps for the flip-flop. In the register file D and DN come through enlat_wlat, which is closed while CLK is high, so the hold is covered while the high phase lasts longer than 204 ps. At 2 GHz the high phase is 250 ps. At 10 fF D falling needs 233 ps of hold, and D rising has no figure because its write is lost.

Leakage
   A held bit leaks 0.086 nW with a 1 and 0.074 nW with a 0, with its share of the generator. That is about a quarter of the latch and a fifth of the flip-flop.

The window and the bit's own part of clock to Q are sums and differences of the table's figures. The percentages are our figure over the kit cell's, with the worse of the two leakage states on each side.

Against run KC1
---------------

Run KC1 of 2026-12-19 measured the start point's bit and NAND3 generator (the note Word, section Circuit study, variant A) with the same decks. Our clock to Q at 2 fF was 213.3 ps (KC1) and is now 139.9 ps, and the energy with the clock pin was 18.40 fJ (KC1) and is now 15.94 fJ, although the clock pin's part grew from 0.72 fJ (KC1) to 1.46 fJ. The earlier bit wrote a 1 into 10 fF, with a clock to Q of 298.9 ps (KC1), and the new bit does not. The area grew from 16.56 um2 (KC1) to 17.01 um2 with the wider generator. The kit cells' figures are the same in both runs to the last digit, since their netlists and decks did not change.

What was not run
----------------

* Only tt was run. There are no ss or ff figures, and no mismatch samples.
* The largest load on Q that our bit still writes was not searched.
* The inputs are ideal ramps, not kit drivers, and the kit cells have no clock wire.
* Idle energy (WE low) was not compared. The kit cells have no enable, and the clock gating a kit register file would need was not drawn.
* The read path was not simulated. The read port enters only the column area.
* Q carries a capacitor only. In a column our Q drives enlat_rport and the latch's Q drives sg13g2_ebufn_2.
* A glitch of Q that stays short of half the supply counts as a pass in the hold runs.
* Pulse width and pulse margin are left to the word bench, and none of the runs extracts wire resistance inside the cells.

To repeat the run, ``make kit-comparison`` builds and extracts our cells, extracts the two kit cells and runs every bench. It took 10 minutes 51 seconds of wall time on the 8 cores of this machine while other jobs were running, and it is not part of ``make`` or CI.
