Word bench
==========

The word bench (benches/word.sp) is the bench of record for the generator and the bit. One enlat_pgen drives eight enlat_bit through the Metal3 word lines, and signoff runs it on the extracted cells at tt, ss and ff as the [[bench]] named word. It stands in for enlat_pgen in signoff's logic and arcs checks, because the generator has no Liberty (design review R4).

Set-up
------

* P and PN are each 39 um of Metal3, 5.4 um from the generator to bit 0 and one 4.8 um bit pitch to each next bit, as pi sections. The wire is 0.2 um wide with the kit's typical 0.088 ohm per square and 0.183 fF/um, about 2.1 ohm and 0.88 fF per pitch.
* CLK and WE are ideal sources with 30 ps edges. The word has its own supply, which is the one measured.
* D and DN change at CLK fall, the earliest time that the column latches pass new data, with 110 ps ramps. Even bits take one fixed sequence and odd bits its complement. Each sequence changes exactly 8 times in 16 writes, so every bit has 50% activity.
* Q of every bit carries 2 fF.
* The least pulse is found on a spare bit on its own supply. Its P and PN are ideal, with the slews and the P-to-PN skew measured at bit 7, and the width is bisected 14 times after both ends of the bracket have been run. The harder of writing 1 and writing 0 counts.
* enlat.word reads the waveforms that the deck writes and prints the figures. A missing, garbled or truncated file, a NaN or a bisection that did not bracket ends the run with no figure.

Figures of the start point
--------------------------

From the ``signoff run signoff/enlat.toml`` of commit f17ef47 on 2026-12-20, on the cells built from sizes/start.toml. The row limits are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - figure
     - tt
     - ss
     - ff
     - row
   * - clk_q_ps, worse edge (rise, fall)
     - 213 (213, 184)
     - 337 (337, 289)
     - 147 (147, 131)
     - 150 at tt, 320 at ss, missed
   * - e_write_fj
     - 17.8
     - 14.3
     - 22.0
     - 15 at tt, missed
   * - e_idle_fj
     - 0.015
     - 0.017
     - 0.017
     - 1.5 at tt, met
   * - pulse_margin
     - 1.57
     - 1.62
     - 1.38
     - 1.3, met
   * - pulse width at bit 7 (ps)
     - 124
     - 215
     - 75
     -
   * - least pulse that writes bit 7 (ps)
     - 79
     - 133
     - 54
     -
   * - PN behind P at bit 7 (ps)
     - 42
     - 66
     - 27
     -
   * - missed_writes, at 100 MHz, at 2 GHz
     - 0, 0, 0
     - 0, 0, 4
     - 0, 0, 0
     - 0, met (2 GHz at tt and ff only)
   * - unwanted_pulses
     - 0
     - 0
     - 0
     - 0, met
   * - P and PN line energy, share of e_write
     - 7.5 fJ, 0.42
     - 5.9 fJ, 0.42
     - 9.0 fJ, 0.41
     -

Rising Q is the slower edge at every corner. Q is pulled up by a PMOS stack, which waits for PN, one inverter behind P, or by the pair once QN has fallen, while falling Q is pulled down directly by the stack that P opens. The P and PN lines take 42% of the write energy. The architecture's estimate of 3.5 fJ for them counted about 0.5 fF of gate per bit on each line. The extracted bit puts about 1.9 fF on each, and tests/test_word.py holds the measured line energy between a hand figure for the wires alone and one with every gate's full oxide capacitance.

CLK to Q and the write energy are over their rows at the start sizes, and stay in signoff/pending with these figures. The generator loses 4 writes at 2 GHz at ss, where the specification does not ask for 2 GHz. The faster, leaner generator and bit of the next step are to close these rows.

Two figures that signoff does not re-simulate have a second check in tests/test_word.py. The line energy is held between two hand figures, as above. The least pulse is compared with the Liberty's least P pulse of enlat_bit, which the characteriser finds by a bisection of its own with PN moving with P. At tt P is high for 119 ps at the bench's least pulse (the 79 ps overlap plus PN's lag), and the Liberty gives 110 ps at bit 7's P slew of 81 ps, which the test accepts within a third (signoff run of commit f17ef47 and lib/enlat_tt.lib).

The inputs are ideal, so the energy that CLK, WE, D and DN draw from their drivers is not counted (change review C12, a pending row).
