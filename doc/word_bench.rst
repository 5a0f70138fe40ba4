Word bench
==========

The word bench (benches/word.sp) is the bench of record for the generator and the bit. One enlat_pgen drives eight enlat_bit through the Metal3 word lines, and signoff runs it on the extracted cells at tt, ss and ff as the [[bench]] named word. It stands in for enlat_pgen in signoff's logic and arcs checks, because P settles at 0 in every state, so settled levels can't tell a working generator from a dead one (design review R4).

Set-up
------

* P and PN are each 39 um of Metal3, 5.4 um from the generator to bit 0 and one 4.8 um bit pitch to each next bit, as pi sections. The wire is 0.2 um wide with the kit's typical 0.088 ohm per square and 0.183 fF/um, about 2.1 ohm and 0.88 fF per pitch.
* Kit buffers drive the word's inputs from ideal sources with 30 ps edges: sg13g2_buf_2 on CLK, sg13g2_buf_1 on WE and one sg13g2_buf_2 on each bit's DN line. At tt the pins see a CLK slew of 21 ps and a WE slew of 18 ps (20% to 80%), measured in a short run with a 1 ps step. signoff's ``[spice]`` include brings the kit's SPICE netlists of these cells into every simulation.
* Each DN line carries the rest of a bit line of the register file: 16 rows of Metal2 (60.5 um at 0.169 fF/um) and the DN pins of 15 other bits (1.32 fF each), 30 fF in all.
* DN changes at CLK fall, the earliest time that the column latches pass new data, so a pulse that outlasts CLK high shows as a lost write. Even bits take one fixed sequence and odd bits its complement. Each sequence changes exactly 8 times in 16 writes, so every bit has 50% activity.
* Q of every bit carries 2 fF.
* The word's energy is the energy drawn from its own supply plus what its CLK and WE pins cost the buffers that drive them. Each of these two buffers has a supply of its own and an unloaded twin, driven from the same source, on another, and the pin's cost is the difference of the two supplies' energy. It holds the pin's charge and the extra short-circuit current of the loaded buffer's slower edges, and the buffer's own energy cancels. The charge of the DN lines belongs to the column and is not counted.
* The least pulse is found on a spare bit on its own supply. Its P and PN are ideal, with the slews and the P-to-PN skew measured at bit 7, and the width is bisected 14 times after both ends of the bracket have been run. The harder of writing 1 and writing 0 counts.
* The largest load on Q is found on the same spare bit. Its overlap is that of bit 7 on write 9 over 1.3, and the load on its Q is bisected ten times between 0.5 fF and 40 fF, after both ends, for writing 1 and writing 0. The lighter of the two counts. Write 9's overlap must be within 1% of the least overlap of the 16 writes.
* The setup and hold of WE are found on the word itself, at the third CLK edge of a short run, after DN has changed, so that every bit flips and bit 7 falls. WE rises (setup) or falls (hold) at an offset from that edge, and the offset is bisected eleven times after both ends. A step passes when every bit ends within 10% of its rail and CLK to Q of bit 7 is at most 1.1 times that of the first run, at the passing end. The figure is the least lead of WE at the generator's pins, between the 50% points, that passed. The deck writes each step's Q levels and delay, and enlat.word judges every step again.
* enlat.word reads the waveforms that the deck writes and prints the figures. A missing, garbled or truncated file, a NaN or a least-pulse bisection that did not bracket ends the run with no figure. A setup, hold or load search that did not bracket leaves its own figure out with a note, so that a generator that never pulses still gives every other figure.

Figures of the chosen word
--------------------------

From ``signoff run signoff/enlat.toml`` at commit f5e28dd on 2026-12-20, on the ten-transistor bit and the generator with a prepared enable (note Word), built from sizes/start.toml, with the driven inputs above. The limits of clk_q_ps, e_write_fj, e_idle_fj, pulse_margin, missed_writes and unwanted_pulses are the specification's. The WE and Q-load rows are the project's own, in signoff/enlat.toml: the setup may take half the shortest period specified at a corner (2 GHz at tt and ff, 1 GHz at ss), so that the write decode keeps the other half, the hold is held to the specification's 50 ps hold at the macro's pins, which it bounds whatever the decoder's shortest delay is, and Q must take at least 5 fF.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - figure
     - tt
     - ss
     - ff
     - row
   * - clk_q_ps, worse edge (rise, fall)
     - 140 (129, 140)
     - 229 (211, 229)
     - 95 (87, 95)
     - 150 at tt, 320 at ss, met
   * - e_write_fj
     - 15.46
     - 12.44
     - 18.94
     - 15 at tt, missed (pending)
   * - e_idle_fj
     - 0.88
     - 0.71
     - 1.06
     - 1.5 at tt, met
   * - e_file_fj = e_write_fj + 15 x e_idle_fj
     - 28.7
     - 23.0
     - 34.9
     - no row, the sizing loop's objective
   * - CLK pin's share of e_write_fj (fJ)
     - 0.95
     - 0.86
     - 1.12
     -
   * - pulse_margin
     - 1.64
     - 1.62
     - 1.73
     - 1.3, met
   * - pulse width at bit 7 (ps)
     - 201
     - 323
     - 126
     -
   * - least pulse that writes bit 7, 1 and 0 (ps)
     - 123, 101
     - 200, 163
     - 73, 63
     -
   * - PN behind P at bit 7 (ps)
     - -27
     - -41
     - -18
     -
   * - we_setup_ps
     - 146
     - 239
     - 92
     - 250 at tt and ff, 500 at ss, met
   * - we_hold_ps
     - 8
     - 21
     - 6
     - 50, met
   * - q_max_load_ff, writing 1 (writing 0)
     - 4.32 (8.06)
     - 4.28 (7.60)
     - 4.74 (7.71)
     - at least 5, missed (pending)
   * - slew at the pins, CLK rising, WE rising and falling (ps)
     - 21, 18, 16
     - 31, 27, 25
     - 14, 12, 11
     -
   * - missed_writes, at 100 MHz, at 2 GHz
     - 0, 0, 0
     - 0, 0, 16
     - 0, 0, 0
     - 0, met (2 GHz at tt and ff only)
   * - unwanted_pulses
     - 0
     - 0
     - 0
     - 0, met
   * - P and PN line energy, share of e_write
     - 6.6 fJ, 0.43
     - 5.2 fJ, 0.42
     - 8.3 fJ, 0.44
     -

Falling Q is the slower edge at every corner. It waits for P, which is two gates from CLK, while rising Q waits for PN, one gate from CLK, so PN leads P at bit 7. Writing a 1 needs the longer pulse, because the write PMOS stack is weaker than the NMOS, and for the same reason writing a 1 sets the largest load on Q. The P and PN lines take 42 to 44% of the write energy, and tests/test_word.py holds the measured line energy between a hand figure for the wires alone and one with every gate's full oxide capacitance. The generator loses 16 writes at 2 GHz at ss, where the specification does not ask for 2 GHz.

The driven inputs cost 5 ps of CLK to Q at tt and 13 ps at ss against the ideal 30 ps edges of the previous bench (135 ps and 216 ps, signoff run of commit 00bb1ea), because the buffered CLK is slower at the pin. e_write grows by what the CLK pin costs, 0.95 fJ at tt, and exceeds its 15 fJ row, which stands in signoff/pending for the sizing loop. e_idle is almost all CLK pin, since the idle word's own supply draws 0.007 fJ a bit and cycle. The DN lines are charged by the column, once for all 16 words, so they are left out of e_write and e_idle. At the 1.32 fF of a DN pin and 50% activity they would add about 0.48 fJ a bit and cycle.

The largest load on Q, 4.28 fF at ss, misses the 5 fF row and stays in signoff/pending. In the register file Q drives one read port, whose A pin takes 1.8 fF, and a short wire.

Figures that signoff does not re-simulate have a second check of our own:

* The line energy is held between two hand figures, as above.
* The least pulse is compared with the Liberty's least P pulse of enlat_bit, which the characteriser finds by a bisection of its own with PN moving with P, within a third.
* e_file_fj less e_write_fj, 15 times e_idle_fj, is 13.3 fJ at tt. Fifteen idle words each charge a CLK pin of 4.6 fF (the generator's Liberty) once a cycle, 15 x 4.6 fF x (1.2 V)^2 / 8 = 12.5 fJ a written bit, and tests/test_word_rows.py holds the two within 20%.
* The largest load on Q is compared with a lone bit at ss (note Liberty and Verilog views, Checks).
* The WE setup and hold are compared with the generator's Liberty, which must be no smaller. That case is a listed miss (note Liberty and Verilog views, Checks).
