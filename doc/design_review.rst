Design review
=============

The plan was reviewed from the requirements and the plan alone, for faults in ordinary operation, at limits, errors and mode changes, and against the budgets. The findings R1 to R13 changed the plan before any cell was drawn. A second reading of the plan and the specification added the cases S1 to S4, which concern the register file. This table follows each finding to the test or run that covers it. Where the column says "not covered yet", the part is not built and its rows stand in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A column mask (D = DN = 0 during a pulse) turns on both PMOS push-pull stacks and flips the stored bit once a stack PMOS is about 2.6 times the pair NMOS.
     - high
     - No mask. D and DN are always complementary, the legal inputs are (P ^ PN) & (D ^ DN), and Liberty enables the latch with P.
     - The legal rule is in signoff/enlat.toml. signoff logic on enlat_bit needs the cell's Liberty and Verilog, so it is not covered yet. A bench vector with D and DN swapped against Q is not written yet.
   * - R2
     - WE gated in the write driver reaches D and DN about 115 ps after it falls, while bit 7 is still being written.
     - medium
     - The write driver has no WE input. WA and WE are held by enlat_wlat while CLK is high.
     - Not covered yet: the slice bench (late_address_errors) and enlat_wlat are not built.
   * - R3
     - The read port inverts Q onto RBL, so a buffering keeper makes DOUT = !Q.
     - medium
     - enlat_rkeep inverts, so DOUT = Q.
     - Not covered yet: enlat_rkeep and the slice bench (wrong_reads) are not built. enlat_rport drives RBL = !A.
   * - R4
     - Settled levels can't judge a pulse generator, because P settles at 0 in every state.
     - high
     - The generators carry a bench and a reason in the configuration and stay out of the cell Liberty. Own benches check the pulse with WE high and none with WE low.
     - enlat_pgen carries bench = "word" and the reason in signoff/enlat.toml. The word bench and the fault generator_never_pulses are not written yet.
   * - R5
     - The pulse margin ignores the skew between P and PN, so a 45 ps push-pull window still reports 1.30.
     - medium
     - The width is the overlap of P above 50% and PN below 50% at bit 7, and the bisection applies the measured skew.
     - Not covered yet: the word bench and its unit test are not written.
   * - R6
     - With the margin constraint dropped the loop may end on the same sizes, so the fault would not be caught.
     - high
     - An own test of the loop's acceptance step on a fixed candidate table.
     - Not covered yet: the loop is not built.
   * - R7
     - The 2-core CI budget did not close.
     - medium
     - Every step of CI is timed on this machine and the estimate is replaced by the figures.
     - doc/ci_timing.rst, measured on this machine on all cores and on two.
   * - R8
     - A write driver with its own CLK-low latch and WE gating does not fit the pitch.
     - high
     - enlat_wlat and enlat_wdrv are separate one-row cells at the column pitch, and the WE gating is gone.
     - Not covered yet: neither cell is drawn.
   * - R9
     - A generator with a clock-gate latch per word can't be 12 sites and costs three times its energy share.
     - high
     - The WE latch moves ahead of the decoder. enlat_pgen has no latch, at most 20 sites and its own ties.
     - signoff lef and the goal pgen_width_um cover the width. The energy share waits for the word bench.
   * - R10
     - A read of 500 ps fails at tt.
     - high
     - read_ps is budgeted at 700 ps at tt.
     - Not covered yet: the slice bench is not built.
   * - R11
     - The whole macro can't be characterised or simulated in CI.
     - high
     - The macro's timing model comes from OpenSTA, and a slice of one word and one column is simulated.
     - Not covered yet: the block and the slice bench are not built.
   * - R12
     - The density budget of 30,000 bits/mm2 does not hold with decoders.
     - medium
     - 25,000 bits/mm2 with decoders for release 1.
     - Not covered yet: the routed block is not built.
   * - R13
     - A pitch of 12 sites came from a transistor count, not from the rules.
     - medium
     - Pitch of 10 sites, set by the widest column cell.
     - signoff lef and abutment on enlat_bit (7 sites) and enlat_rport (3 sites), and the goal bit_column_width_um. The other column cells are not drawn yet.

Cases of the second review
--------------------------

These cases were found by reading the plan and the specification, and each holds for the plan as written. They concern the register file, which is not built, so each stands as a rule in doc/regfile.rst and as a row in signoff/pending until the slice bench and the block exist.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - id
     - failing case
     - rule
   * - S1
     - WA moves 80 ps before CLK rises. That meets the setup of enlat_wlat, but the new address still has to pass the latch, the predecoder and the word gate, so the old word's WE is high at the edge and that word is overwritten. A late DIN eats the pulse margin the same way.
     - Setup of WA, WE and DIN is measured at the macro's pins in the slice bench at every corner, and the macro's Liberty carries those values.
   * - S2
     - signoff's routed check reads the 17-word block with the reference word, while users get a separately tiled and routed 16-word macro that no check has read.
     - The product macro is placed unchanged inside the block that the routed check reads, beside the reference word.
   * - S3
     - RE falls and RA changes on the same edge. If RA arrives first, the new word's read ports drive RBL before RE turns them off, and the keepers then hold the wrong data.
     - A hold time of RA after RE falls is measured in the slice bench at every corner, stated in the macro's Liberty, and the Verilog model gives X when it is broken.
   * - S4
     - A tiler that swaps two write-decoder outputs passes LVS, because LVS compares the layout with the tiler's own netlist, and a one-word slice bench can't see the wrong word.
     - The tiler's structural Verilog is simulated with the cell models and a pulsing generator model, writing different data to all 16 addresses and reading all of them back after each write.
