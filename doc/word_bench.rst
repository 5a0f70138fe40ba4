Word bench
==========

The word bench (benches/word.sp) is the bench of record for the generator and the bit. One enlat_pgen drives eight enlat_bit through the Metal3 word lines, and signoff runs it on the extracted cells at tt, ss and ff as the [[bench]] named word. It stands in for enlat_pgen in signoff's logic and arcs checks, because P settles at 0 in every state, so settled levels can't tell a working generator from a dead one (design review R4).

The timing bench (benches/word_timing.sp, the [[bench]] named word_timing) runs the same circuit for the two searches that only our own rows need, the setup and hold of WE and the largest load on Q. Only the spec check runs it, so the logic check and the generator's fault (generator_never_pulses, caught by spec:missed_writes) run the word bench without these searches.

Both decks include the circuit (benches/word_circuit.inc) and the 1 GHz run with the set-up of the spare bit (benches/word_pulse.inc), and their spare-bit loops include one run of the spare bit (benches/word_spare_run.inc). signoff reads these files in, and so does enlat.word when it assembles parts of the benches for the characteriser, the study and the tests.

Set-up
------

* P and PN are each 39 um of Metal3, 5.4 um from the generator to bit 0 and one 4.8 um bit pitch to each next bit, as pi sections. The wire is 0.2 um wide with the kit's typical 0.088 ohm per square and 0.183 fF/um, about 2.1 ohm and 0.88 fF per pitch.
* Kit buffers drive the word's inputs from ideal sources with 30 ps edges: sg13g2_buf_2 on CLK, sg13g2_buf_1 on WE and one sg13g2_buf_2 on each bit's DN line. At tt the pins see a CLK slew of 21 ps and a WE slew of 18 ps (20% to 80%), measured in a short run with a 1 ps step. signoff's ``[spice]`` include brings the kit's SPICE netlists of these cells into every simulation.
* Each DN line carries the rest of a bit line of the register file: 16 rows of Metal2 (60.5 um at 0.169 fF/um) and the DN pins of 15 other bits (1.32 fF each), 30 fF in all.
* DN changes at CLK fall, the earliest time that the column latches pass new data, so a pulse that outlasts CLK high shows as a lost write. Even bits take one fixed sequence and odd bits its complement. Each sequence changes exactly 8 times in 16 writes, so every bit has 50% activity.
* Q of every bit carries 2 fF.
* The word's energy is the energy drawn from its own supply plus what its CLK and WE pins cost the buffers that drive them. Each of these two buffers has a supply of its own and an unloaded twin, driven from the same source, on another, and the pin's cost is the difference of the two supplies' energy. It holds the pin's charge and the extra short-circuit current of the loaded buffer's slower edges, and the buffer's own energy cancels. The charge of the DN lines belongs to the column and is not counted.
* The least pulse is found on a spare bit on its own supply, in the word bench. Its P and PN are ideal, with the slews and the P-to-PN skew measured at bit 7, and the width is bisected ten times after both ends of the bracket (1 ps and 400 ps) have been run, to 0.4 ps. The harder of writing 1 and writing 0 counts.
* The largest load on Q is found on the same spare bit, in the timing bench. Its overlap is that of bit 7 on write 9 over 1.3, and the load on its Q is bisected nine times between 0.5 fF and 40 fF, after both ends, to 0.08 fF, for writing 1 and writing 0. The lighter of the two counts. Write 9's overlap must be within 1% of the least overlap of the 16 writes.
* The setup and hold of WE are found on the word itself, in the timing bench, at the third CLK edge of a 3.4 ns run, after DN has changed, so that every bit flips and bit 7 falls. WE rises (setup) or falls (hold) at an offset from that edge, and the offset is bisected ten times after both ends, to 0.6 ps for the setup and 0.9 ps for the hold. A step passes when every bit ends within 10% of its rail and CLK to Q of bit 7 is at most 1.1 times that of the first run, at the passing end. The figure is the least lead of WE at the generator's pins, between the 50% points, that passed. The deck writes each step's Q levels and delay, and enlat.word judges every step again.
* Between the runs of a search only sources and the load change, by ``alter``, so that no run re-reads the kit's models with a ``reset``. For the spare bit the word is held idle, with CLK, WE and the data at their first levels. A switch holds the spare bit's Q at the complement of the level to be written through the operating point and opens at 40 ps, in place of an ``.ic`` that would need a reset. The deck records Q before each pulse, and it must lie within 10% of that rail. A spare-bit run ends 0.5 ns after the pulse.
* The WE runs keep their 3.4 ns end. At ss, with WE falling 20 ps after CLK, the even bits are still creeping to their rail at 3.2 ns, and an end there moves the hold from 21 ps to 40 ps.
* The margin of 1.3, the growth of 10% and the write level of 10% are ``.csparam`` lines of the circuit (margin, growth and full), which the control blocks read. enlat.word holds the same three values and stops where a bench's differ.
* enlat.word reads the waveforms that a deck writes and prints the figures (``python3 -m enlat.word`` for the word bench, ``python3 -m enlat.word timing`` for the timing bench). A missing, garbled or truncated file, a NaN or a least-pulse bisection that did not bracket ends the run with no figure. A setup, hold or load search that did not bracket leaves its own figure out with a note, so that a generator that never pulses still gives every other figure.

Figures of the chosen word
--------------------------

From ``signoff sim signoff/enlat.toml word --corner C`` and the same for word_timing, at tt, ss and ff at commit d38742e, on the ten-transistor bit and the generator with a prepared enable (note Word), built from sizes/start.toml, with the driven inputs above. The limits of clk_q_ps, e_write_fj, e_idle_fj, pulse_margin, missed_writes and unwanted_pulses are the specification's. The WE and Q-load rows are the project's own, in signoff/enlat.toml: the setup may take half the shortest period specified at a corner (2 GHz at tt and ff, 1 GHz at ss), so that the write decode keeps the other half, the hold is held to the specification's 50 ps hold at the macro's pins, which it bounds whatever the decoder's shortest delay is, and Q must take at least 5 fF.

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
     - 73, 64
     -
   * - PN behind P at bit 7 (ps)
     - -27
     - -41
     - -18
     -
   * - we_setup_ps (timing bench)
     - 146
     - 239
     - 93
     - 250 at tt and ff, 500 at ss, met
   * - we_hold_ps (timing bench)
     - 8
     - 21
     - 7
     - 50, met
   * - q_max_load_ff, writing 1 (writing 0) (timing bench)
     - 4.28 (8.06)
     - 4.28 (7.60)
     - 4.74 (7.67)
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

Cost of the benches
-------------------

Before the split (commit 4ed3f18) the word bench held both searches, and every search step re-read the kit's models with a ``reset``. The table gives the CPU time, user and system, of ``signoff sim signoff/enlat.toml BENCH --corner C`` under ``taskset -c 4``, with other work sharing the machine.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - bench
     - tt (s)
     - ss (s)
     - ff (s)
   * - word at 4ed3f18, with both searches
     - 280
     - 286
     - 283
   * - word at d38742e
     - 87
     - 74
     - 93
   * - word_timing at d38742e
     - 99
     - 95
     - 115

The spec check runs both benches at the three corners, 562 s against 848 s. The logic check and the generator's fault run only the word bench, 254 s at the three corners against 848 s. A spare-bit step takes about 1.2 s against 2.1 s, and most of it is the idle word, which is simulated beside the spare bit. Every figure stayed within the resolution of the new halvings. The least pulse grew by 0.1 to 0.3 ps (writing 0 at every corner and writing 1 at ss, which takes pulse_margin at ss from 1.617 to 1.616), the WE hold at tt and ff and the setup at ff by 0.3 to 0.5 ps, and the largest load at tt (writing 1) and at ff (writing 0) fell by 0.04 fF.
