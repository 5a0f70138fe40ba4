Word bench
==========

The word bench (benches/word.sp) is the bench of record for the generator and the bit. One enlat_pgen drives eight enlat_bit through the Metal3 word lines, and signoff runs it on the extracted cells at tt, ss and ff as the [[bench]] named word. It stands in for enlat_pgen in signoff's logic and arcs checks, because the generator has no Liberty (design review R4).

Set-up
------

* P and PN are each 39 um of Metal3, 5.4 um from the generator to bit 0 and one 4.8 um bit pitch to each next bit, as pi sections. The wire is 0.2 um wide with the kit's typical 0.088 ohm per square and 0.183 fF/um, about 2.1 ohm and 0.88 fF per pitch.
* CLK and WE are ideal sources with 30 ps edges. The word has its own supply, which is the one measured.
* DN changes at CLK fall, the earliest time that the column latches pass new data, with 110 ps ramps, so a pulse that outlasts CLK high shows as a lost write. Even bits take one fixed sequence and odd bits its complement. Each sequence changes exactly 8 times in 16 writes, so every bit has 50% activity.
* Q of every bit carries 2 fF.
* The least pulse is found on a spare bit on its own supply. Its P and PN are ideal, with the slews and the P-to-PN skew measured at bit 7, and the width is bisected 14 times after both ends of the bracket have been run. The harder of writing 1 and writing 0 counts.
* enlat.word reads the waveforms that the deck writes and prints the figures. A missing, garbled or truncated file, a NaN or a bisection that did not bracket ends the run with no figure.

Figures of the chosen word
--------------------------

From ``signoff run signoff/enlat.toml`` of commit 00bb1ea on 2026-12-20, on the ten-transistor bit and the generator with a prepared enable (note Word), built from sizes/start.toml. The row limits are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - figure
     - tt
     - ss
     - ff
     - row
   * - clk_q_ps, worse edge (rise, fall)
     - 135 (122, 135)
     - 216 (196, 216)
     - 92 (83, 92)
     - 150 at tt, 320 at ss, met
   * - e_write_fj
     - 14.5
     - 11.6
     - 17.8
     - 15 at tt, met
   * - e_idle_fj
     - 0.009
     - 0.010
     - 0.011
     - 1.5 at tt, met
   * - pulse_margin
     - 1.66
     - 1.65
     - 1.74
     - 1.3, met
   * - pulse width at bit 7 (ps)
     - 200
     - 323
     - 126
     -
   * - least pulse that writes bit 7, 1 and 0 (ps)
     - 121, 101
     - 196, 164
     - 72, 64
     -
   * - PN behind P at bit 7 (ps)
     - -28
     - -42
     - -18
     -
   * - missed_writes, at 100 MHz, at 2 GHz
     - 0, 0, 0
     - 0, 0, 2
     - 0, 0, 0
     - 0, met (2 GHz at tt and ff only)
   * - unwanted_pulses
     - 0
     - 0
     - 0
     - 0, met
   * - P and PN line energy, share of e_write
     - 6.7 fJ, 0.46
     - 5.2 fJ, 0.45
     - 8.2 fJ, 0.46
     -

Falling Q is the slower edge at every corner. It waits for P, which is two gates from CLK, while rising Q waits for PN, one gate from CLK, so PN leads P at bit 7. Writing a 1 needs the longer pulse, because the write PMOS stack is weaker than the NMOS. The P and PN lines take 46% of the write energy, and tests/test_word.py holds the measured line energy between a hand figure for the wires alone and one with every gate's full oxide capacitance. The generator loses 2 writes at 2 GHz at ss, where the specification does not ask for 2 GHz. The start point of the previous step gave 213 ps and 337 ps and 17.8 fJ (signoff run of commit f17ef47), and the note Word compares the two.

Two figures that signoff does not re-simulate have a second check in tests/test_word.py. The line energy is held between two hand figures, as above. The least pulse is compared with the Liberty's least P pulse of enlat_bit, which the characteriser finds by a bisection of its own with PN moving with P. At tt P is high for 123 ps at the bench's least pulse (the 121 ps overlap plus the 2 ps by which P outlasts the overlap at bit 7), and the Liberty gives 102 ps at bit 7's P slew of 63 ps, which the test accepts within a third (the word bench at tt on the cells of commit 00bb1ea, and lib/enlat_tt.lib).

The inputs are ideal, so the energy that CLK, WE and DN draw from their drivers is not counted (change review C12, a pending row). With the CLK pin's charge e_write at tt would be 15.3 fJ (design review W2).
