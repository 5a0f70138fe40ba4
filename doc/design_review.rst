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
     - The bit of the word study reads DN alone, so no mask can be expressed, and the legal rule is now P ^ PN. signoff's logic check passes on enlat_bit at tt and ss with it, through writes of both values against the stored one. The word bench writes against the stored value in half of its cycles, and missed_writes is 0 at tt, ss and ff.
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
     - enlat_pgen carries bench = "word" and the reason in signoff/enlat.toml. The word bench checks the pulse with WE high and none with WE low (unwanted_pulses) at tt, ss and ff, and signoff's faults check catches generator_never_pulses through missed_writes. The bench's rows we_setup, we_setup_ss and we_hold hold the setup and hold of WE at tt, ss and ff. The CLK-to-P delay has no row, and the generator's Liberty arcs are compared with the bench at bit 7 by our tests.
   * - R5
     - The pulse margin ignores the skew between P and PN, so a 45 ps push-pull window still reports 1.30.
     - medium
     - The width is the overlap of P above 50% and PN below 50% at bit 7, and the bisection applies the measured skew.
     - The word bench measures the overlap at bit 7 and bisects with the measured skew (pulse_margin at tt, ss and ff). tests/test_word.py holds the overlap arithmetic with PN late and with PN early.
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
     - signoff lef and the goal pgen_width_um cover the width. The word bench gives e_write_fj of 14.5 fJ per bit at tt with the new bit and generator, under the 15 fJ row. The circuit study (note Word) gives the generator's share, which holds the P and PN lines, as about 0.78.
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

Review of the changes made with the first cells
-----------------------------------------------

Drawing the first cells changed the plan in four places: the order of the bit's write stacks, the generator's topology, the width goals judged by our own check, and the register-file rules S1 to S4. The changes were reviewed from the requirements and the change alone, partly with schematic-level ngspice runs of the review's own. Its findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - id
     - failing case
     - severity
     - fix, and what covers it
   * - C1
     - With the data transistor next to the storage node, a bit line that swings under an unwritten word shares charge with the node: QN fell from 1.08 V to 0.89 V at ss and 125 C, and further with wider stacks.
     - medium
     - Fixed. P and PN are next to the node and D and DN at the rail. The half-select runs of runs/first_cells/report.txt and the schematic test of the stack order cover it.
   * - C2
     - PN passes one more stage than P, so it lags and the useful overlap shrinks.
     - medium
     - Closed by the new bit and generator. PN now comes one gate from CLK and leads P at bit 7 (pn_skew_ps of -28 ps at tt, -42 ps at ss and -18 ps at ff). In the new bit Q falls with P alone and rises with PN alone, and the keeper turns off with the same line that opens each write stack, so a skew in either order opens no fight. The pulse width is still the overlap, and the margin row sees any skew.
   * - C3
     - The Liberty-derived bit model ignores DN and PN, so S4 passes a tiler that swaps DN or PN lines. Data equal to the address leaves DIN[7:4] at 0.
     - high
     - S4 amended in doc/regfile.rst. Not built yet.
   * - C4
     - A one-word slice can't see a pulse in another word, so S1 passes while an old word is overwritten.
     - high
     - S1 amended: at least two words whose addresses differ in the switched bit. Not built yet.
   * - C5
     - A WE that arrives after CLK still gives a late full pulse, so "writes fully" understates the setup while the write lands late.
     - medium
     - S1 amended: the setup is the least lead time at which the write completes and CLK to Q of bit 7 grows by at most 10%. Not built yet.
   * - C6
     - In a one-word slice no other read port can drive RBL, so the RA hold always passes. A plain hold check on RE needs a clock there, and no setup of RA before RE falls is defined.
     - high
     - S3 amended: two words on one RBL, non-sequential setup and hold checks that OpenSTA must report, and tt and ss in release 1. Not built yet.
   * - C7
     - A hard 16-word macro inside the block has no pins on D, DN and RBL, so the reference word can't share its columns.
     - medium
     - S2 amended: one flat 17-word tiling, and the product macro's netlist compared with the block less the reference row. Not built yet.
   * - C8
     - A width taken from the LEF alone passes a bit whose shapes need more than its declared sites.
     - medium
     - Fixed first by `make widths`, which held the LEF SIZE equal to the GDS cell boundary. It was retired when the locked goals became cell areas over the row height, which signoff's goals check judges. The case is now left to signoff's lef check (LEF SIZE against the layout) and abutment check (cells side by side). No layout with a shape past its boundary has been run through those checks here, so the tests just past the boundary went with the retired check.
   * - C9
     - Stack gates of 0.55 um put about 3.4 fF per bit on P and PN, so the energy split of the plan leaves less reserve under 15 fJ.
     - medium
     - Closed for the row. The new bit has 0.40 um and 0.55 um write stacks and a 0.22 um keeper, and its write does not fight a cross-coupled pair. e_write is 14.5 fJ at tt. The P and PN lines still take 0.47 of it.
   * - C10
     - A three-high NAND in the CLK to P path makes clk_q hard to meet at tt.
     - medium
     - Closed. The new generator prepares en before the edge, so CLK passes a NAND2 and an inverter to P (72 ps at tt on 17 fF, runs/first_cells/report.txt) and one NAND2 to PN (47 ps). clk_q_ps is 135 ps at tt and 216 ps at ss.
   * - C11
     - The bisections of S1 and S3 at every pin, edge and corner would take about 50 minutes on two cores.
     - high
     - Rule amended: one ngspice process per bisection, tt and ss in CI, the full sweeps outside CI. Not built yet.
   * - C12
     - CLK drives a NAND2 and a NAND3 in every word, close to the e_idle limit, and an ideal CLK source hides that energy.
     - medium
     - Closed for the word bench. CLK, WE and DN are driven through kit buffers on a supply of their own, and what the CLK and WE pins cost those supplies is counted in e_write and e_idle. With it e_write at tt is 15.46 fJ, over its row (W2 below, pending row enlat:spec:e_write).
   * - C13
     - The new generator might not fit 20 sites.
     - low
     - Closed. It was 17 sites, and the generator with a prepared enable is 19 sites.

Review of the new bit and generator
-----------------------------------

The ten-transistor bit and the generator with a prepared enable, chosen in the note Word, were reviewed from the requirements and the change alone by a reviewer with no part in them. The review ran the word bench and decks of its own on the extracted cells and stopped at five faults. Each has a case in tests/test_review_word.py. A case whose fault is mended passes as a plain test, and a case whose fault stands is marked as an expected failure with its finding, so that a fix shows as an unexpected pass.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 42

   * - id
     - failing case
     - severity
     - fix
   * - W1
     - The planted fault generator_never_pulses no longer applied. Its patch held a line of cells/enlat_pgen.spice with the en inverter at 0.3 um, and the start sizes had moved it to 0.6 um, so signoff's faults check stopped with an error instead of catching the fault.
     - high
     - Mended. The patch was made again against the start sizes, and the case dry-runs it with patch(1) in every test run. Signoff's faults check catches the fault again.
   * - W2
     - e_write meets its row only because CLK is ideal. At tt the word draws 14.50 fJ a bit and cycle, and the CLK source gives the generator 5.7 fC on each rising edge, 0.84 fJ a bit, so 15.34 fJ with a driver's share.
     - high
     - Measured. With CLK and WE driven through kit buffers (C12) e_write at tt is 15.46 fJ, 0.95 fJ of it for the CLK pin. The row stands in signoff/pending (enlat:spec:e_write) for the sizing loop, and the case stays as an expected failure.
   * - W3
     - WE must rise about 235 ps before CLK at ss and 148 ps at tt, because en is WE delayed by two gates and rises slowly into its load. With WE 200 ps ahead at ss, CLK to Q of bit 7 grows from 197 ps to 256 ps, and with WE 175 ps ahead no bit is written. No bench measures this setup, and it adds to the low phase of CLK that M2 measures in the slice.
     - medium
     - Mended for the bench. The rows we_setup and we_setup_ss hold the WE setup (146 ps at tt, 239 ps at ss, 92 ps at ff) to half the shortest period specified at each corner, and we_hold (8, 21 and 6 ps) to the specification's 50 ps hold. The case itself, WE 200 ps ahead at ss, still fails, because the setup there is 239 ps, so it stays as an expected failure.
   * - W4
     - The kit comparison still quoted the start point, and its area test failed make check, because the generator is now 19 sites.
     - high
     - Mended. The comparison was run again (run KC2) and its area test reads the generator's width from the LEF.
   * - W5
     - The bit's NMOS room allowed 0.70 um, but signoff's abutment check failed pSD.j at 0.625 um against the ties of the row below, whose pSD reaches 0.18 um into the cell.
     - medium
     - Mended. The room is 0.62 um by pSD.j, as in the generator. Every bit width at its room passes drc, lvs and abutment.

The review also found three smaller points, all mended: the note Word gave the old widths of the keeper, the en inverter and the pn0 NAND2; its extracted rows were still empty; and the bit's Verilog model gave X on Q whenever P equaled PN and held it after the pulse, although the real generator passes through both states at every pulse. The model now follows the stacks: Q falls while P and DN are high, rises while PN and DN are low, and holds otherwise.

The review found these sound, in runs of its own on the extracted cells: WE rising 20 to 480 ps after the edge at tt, ss and ff makes no pulse; DN changing at CLK fall with a 30 ps edge loses no write at tt at 2 GHz or at ss at 1 GHz; DN switching with 10 ps edges under an unwritten word, with the read port and RBL switching too, moves Q by at most 36 mV, and charge sharing while PN leads P by at most 60 mV; the generator is ready again about 200 ps after CLK falls at tt; and the committed views equal a rebuild. It did not check routability of the pins, retention at ff and 125 C, mismatch, or CI time.

The kit comparison found one more limit of the new bit. Q is its storage node, and only the write stack that PN opens pulls it high, so a large load on Q can outlast the pulse. In the comparison's bench a 10 fF load on Q lost the write of a 1 (run KC2), while the word bench writes 2 fF at every corner. In the register file Q drives one read port, whose A pin takes 1.8 fF (lib/enlat_tt.lib). The bit's Liberty had delay tables up to 30 fF, measured with P held high, and a least P pulse measured at 0.5 fF, so it did not say how large a load the word's pulse can write. The word bench now finds the largest load on Q that keeps the margin (A3 below), and the Liberty states it as max_capacitance.

Fault hunt in the characteriser and the views
---------------------------------------------

The characteriser, the Liberty and Verilog writers and the word bench's post script were read by a reviewer with no part in them, from the requirements of the views, the code and the committed files, with ngspice runs of its own on the extracted cells. It stopped at five faults. Each came with a failing case in tests/test_review_views.py, and each case passes since the fault was mended.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 42

   * - id
     - failing case
     - severity
     - fix
   * - V1
     - An arc point took the supply current of its last 0.3 ns as leakage without checking that the output had settled. At ss RBL on 120 fF was still charging there, and the RBL rise energy at that load came out as low as -1.9 fJ.
     - high
     - The leakage taken off is the cell's mean leakage from its operating points, the load's share is the charge that the output put on it, and a point whose output is not within 2% of its rail at the end fails.
   * - V2
     - The disable delay counted its 10% from RBL's level at RWL's 50% point, where a slow RWL has already let RBL drift. At a 0.6 ns slew into 5 fF it gave 107 to 114 ps for about 40 ps.
     - medium
     - The driven level is read before RWL starts to fall. Under a slow RWL the delay can now be negative, which the note on the views states.
   * - V3
     - Waveform files were read by column position, so a deck that wrote its columns in another order would be read with them swapped.
     - medium
     - The header must name time and the columns asked for, in that order.
   * - V4
     - The read port's Verilog gave RWL to RBL only the enable delays, so the turn-off to z took them too.
     - low
     - Six delays, with the disable entries toward z.
   * - V5
     - The Liberty reader took a table whose rows run along index_2 without complaint.
     - low
     - Each row of values must match index_2 and the rows index_1.

Review of the word change
-------------------------

The circuit study's bit and generator, the column that writes DN alone and the generator's Liberty view were reviewed from the requirements and the amended plan by a reviewer with no part in them, and the plan was changed for all five findings (the register-file part of the architecture). This table gives the test or run that now covers each, or the part that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - covered by
     - state
   * - A1
     - The write decode and the WE setup don't fit in the low phase of CLK while WA and WE are latched there: 0.52 to 0.69 ns at tt and 0.8 to 1.05 ns at ss against 0.5 ns at 1 GHz.
     - high
     - The word bench's rows we_setup and we_setup_ss (146 ps at tt, 92 ps at ff, 239 ps at ss, against half the shortest specified period) and we_hold (8, 6 and 21 ps, against 50 ps), and the generator's Liberty setup and hold of WE. The Liberty's hold of a falling WE is shorter than we_hold (pending row enlat_pgen:we_hold_table). The setup and hold at the macro's pins and the late-address case need the slice bench (pending rows regfile:setup_at_pins and enlat:spec:late_address_errors), which no open issue carries yet.
     - Generator part met. Pin part open.
   * - A2
     - The energy of record leaves out the CLK pin of every word, which a 16-word file writing one word a cycle pays sixteen times.
     - high
     - The word bench drives CLK, WE and DN through kit buffers and counts what the CLK and WE pins cost the buffers' supplies in e_write_fj and e_idle_fj, and it prints e_file_fj = e_write_fj + 15 x e_idle_fj. tests/test_word_rows.py holds 15 x e_idle_fj at tt within 20% of 15 times the Liberty's CLK pin capacitance times VDD squared over 8. The acceptance case of the sizing loop (a lower e_write from a wider CLK gate, rejected on e_file) comes with the loop.
     - Measured: e_write 15.46 fJ, e_idle 0.88 fJ and e_file 28.7 fJ at tt. e_write is over its row (pending row enlat:spec:e_write). Loop case open.
   * - A3
     - max_capacitance on Q as the largest load that the pulse writes admits loads written with a margin under 1.3.
     - medium
     - The word bench's row q_max_load: the largest load on Q that a pulse of bit 7's width over 1.3 still writes, for both values. The bit's Liberty states the least over tt, ss and ff as max_capacitance on Q, and tests/test_word_rows.py compares it at ss with a lone bit. The margin at the macro's extracted Q load needs the slice.
     - Measured: 4.32 fF at tt, 4.28 fF at ss and 4.74 fF at ff, under the 5 fF row (pending row enlat:spec:q_max_load). Slice part open.
   * - A4
     - OpenSTA's pulse-width check closes a pulse on the opposite clock edge, so it can't carry the pulse at the bits, and write_timing_model writes no pulse widths.
     - medium
     - The generator's Liberty has both edges of P and PN as arcs from CLK rising and the least high and low phases of CLK (note Liberty and Verilog views). A test keeps OpenSTA's pulse-width report of one word empty, as the notes state. The macro Liberty's CLK widths and a slice case at the least high phase at ss need the block and the slice.
     - Generator part done. Macro part open.
   * - A5
     - The slice is about twice its stated size, and the two-core CI time passes 60 minutes with the planned parts.
     - high
     - doc/ci_timing.rst on two cores at every landing. The slice's transistor count needs the slice.
     - CI time measured at this landing. Slice part open.

Fault hunt in the word bench's new rows
---------------------------------------

The driven inputs, the WE setup and hold, the largest load on Q and the checks that came with them were read by a reviewer with no part in them, from the requirements and the change, with ngspice runs of its own on the extracted cells. It stopped at five faults. Each came with a failing case in tests/test_review_rows.py, and each case passes since the fault was mended.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 42

   * - id
     - failing case
     - severity
     - fix
   * - X1
     - The CLK pin's energy was the signed charge into the pin over a quarter period either side of its rise. The pulse's trailing edge falls outside that window and pushes charge back into the buffer, 1.2 fC a cycle at tt, so at ss the count read 1.11 fJ a bit where the buffer's supply paid 0.86 fJ, 30% high.
     - medium
     - Each of the CLK and WE buffers has a supply of its own and an unloaded twin, and the pin's cost is the difference of the two supplies' energy over the whole window.
   * - X2
     - The listed miss of the WE check took any assertion as its own failure, so a bench search that did not bracket, or missing extracted cells, passed as the known miss.
     - medium
     - Both now stop the case with pytest.fail, which the expected failure does not take.
   * - X3
     - One lost pulse at bit 7 ended the post script with an error, because the load search's overlap was held to the least overlap of the run, so a broken generator gave no figure at all.
     - medium
     - The load search's overlap is held to write 9's own overlap from the shape file. Where the least overlap is more than 1% under write 9's, only q_max_load_ff is left out, with a note.
   * - X4
     - The CLK and WE slews were read off the 1 GHz run's 19.7 ps time points, 26 ps and 22 ps at tt where a 2.9 ps step gives 21 ps and 18 ps, and the hold was looked up at WE's rising slew.
     - low
     - A short run with a 1 ps step measures CLK rising and WE rising and falling, and the hold is looked up at WE's falling slew.
   * - X5
     - The offset column of the WE search file was never read, so a garbled offset passed.
     - low
     - Every column is read as a number.

The reviewer also found sound, in runs of its own at tt: the alignment of CLK and WE at the sources and the sign of the leads at the pins, the bookkeeping of both bisections, the Python judgement against all 26 of the bench's decisions, the reference CLK-to-Q against the 1 GHz run, the sign of the supply energies, the e_file hand calculation, the equivalence of a pulse of the width over 1.3 with a margin of 1.3, and the orientation of the Liberty's constraint tables. It did not run the WE and load searches at ss and ff, the characteriser or a whole signoff run. Two of its remarks were acted on outside the list: the spacing of the CLK edges may now move by 0.1% of the period and 5 ps, not 1%, and a test of the period no longer takes pytest's default absolute tolerance.

Review of the characterisation and bench change
-----------------------------------------------

The change that replaced enlat/characterise.py and enlat/characterise_pgen.py by the package enlat.characterise, split the word bench into a word bench and a timing bench, and made the constraint searches cheaper (b4987ed to ab815cd) was read by a reviewer with no part in it. It worked from the requirements of the change, the plan's sections Pulse generators and Sign-off and CI, the locked specification and signoff's own help, and it ran ``make check``, ``make constraint-points`` and ngspice runs of its own on the extracted cells at tt and ss. It found ten faults. Each comes with a failing case in tests/test_review_characterise.py, a strict expected failure that must keep failing until the fault is mended.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The generator's WE setup and hold tables shrank from 3 by 3 to 2 by 2 and lost the 0.1 ns slews. Read between their points as OpenSTA reads them, they are short of the 3 by 3 search of b4987ed on the same cells at four of the twenty dropped points at tt, by up to 11.1 ps: a falling WE's setup reads -26.4 ps at a 0.1 ns WE and a 0.25 ns CLK against -15.2 ps searched. Two tests of ``make check`` look up the 0.1 ns entries and fail.
     - high
     - Keep a middle slew on both axes, or search each dropped point once and keep a slew wherever the table is short there by more than 5% and 2 ps. Mend the two lookups.
     - Listed miss: test_we_tables_between_their_points_are_no_shorter_than_the_search. The 2 by 2 tables are kept, because a middle slew on both axes would add about a third to the generator's characterisation against a budget that is already not met (C9). The note Liberty and Verilog views gives the error between points. The two lookups now take grid points and pass.
   * - C2
     - The write judge of the generator's word holds only bit 7's CLK to Q to 1.1 times the reference and takes the other bits' level when the run stops, 1 ns after CLK. At ss the hold of a falling WE at 0.01 ns slews (11.1 ps) is where the even bits, which write a 1, cross half the supply at 209 ps, hang between 50% and 61% of it until 800 ps and reach 90% just before the run ends. At 8 ps they fall back to 0. The timing bench judges we_hold_ps the same way.
     - high
     - Hold every written bit's time to within 10% of its new rail to 1.1 times that of the reference run, in the characteriser's judge, the timing bench and ``make constraint-points`` alike.
     - Listed miss: test_a_bit_that_hangs_near_half_the_supply_is_not_written. The judge is older than this change, and a stricter one would move the figure of the timing bench's we_hold row, which this change was to keep as it was, so the fault stays open.
   * - C3
     - ``make lib`` runs ``python3 -m enlat.characterise``, which needs numpy, but the package's __init__.py is empty. The probe of tests/test_packages.py imports it without numpy, finds no step of ``make`` that needs a package of requirements.txt, and ``make check`` fails.
     - high
     - Probe each step as ``make`` runs it (``python3 -m MODULE --help``). An __init__.py that imports the main would be an import circle.
     - Mended: the probe runs each step as ``make`` does. test_the_characteriser_that_make_runs_names_numpy_when_it_is_missing and test_install_comes_before_the_first_step_that_needs_a_package pass.
   * - C4
     - ``make`` writes the least-pulse record to build/characterise/CORNER/word/, but ``make constraint-points`` reads it from build/characterise/CORNER/enlat_pgen/least/. On what ``make`` builds at ab815cd all six points of the CLK high width are error rows, and the other 116 pass. The check's own test writes a record without the start column and fails.
     - medium
     - Read the record with enlat.characterise.pgen.read_least_pulse from the word folder, and write the test's record as the bench writes it.
     - Mended: the check reads build/characterise/CORNER/word/. test_the_every_point_check_reads_the_least_pulse_where_make_writes_it and test_the_least_pulse_is_the_longer_of_both_levels pass.
   * - C5
     - runs/constraint_points/report.txt, and the note Liberty and Verilog views with it (119 of 122 points, three holds of the bit at ss failing), are of the Liberty of 3a202f9. The bit's holds at a 0.4 ns DN slew have since moved by up to 23% at tt, and no check compares the report with the committed Liberty.
     - low
     - Run ``make constraint-points`` again once C4 is mended, commit its report and state its result in the note.
     - Mended: the report was written again on the committed Liberty, and all 122 points pass. test_the_committed_every_point_report_is_of_the_committed_liberty passes and holds every later Liberty to a new report.
   * - C6
     - ngspice reads .csparam names without regard to case, and a later line wins. A bench that adds ``.csparam GROWTH=1.5`` after ``growth=1.1`` judges with 1.5, and check_constants skips the name it does not know and passes the bench. The post script's own judgement of the WE runs catches such a bench only where a run falls between the two limits.
     - low
     - Compare the names in lower case and refuse a constant given twice in any case.
     - Mended: names are read in lower case and once only. test_a_bench_that_restates_a_constant_in_capitals_is_refused passes.
   * - C7
     - With the 5 ps longest step, the bit's P to Q fall at a 0.01 ns slew into 0.5 fF is 32.9 ps at tt, 1.9% under a run with a 0.5 ps step and 1.5% under the Liberty of b4987ed. Four of the bit's tables at tt moved by more than the 1% within which unchanged tables were to stay. The rebuilt check compares two runs of the same step, and signoff's arcs check allows 2 ps.
     - low
     - Keep the 2 ps step for the bit's arc tables.
     - Mended: the bit's arc runs take the 2 ps step again, and its tables are those of b4987ed within 1%. test_the_fastest_bit_arc_is_within_one_percent_of_a_fine_step passes.
   * - C8
     - ``python3 -m enlat.characterise --corner tt --corner tt`` characterises every cell of tt twice at once, both runs clearing and filling the same folders.
     - low
     - Refuse a corner that is named twice.
     - Mended: the main refuses it. test_a_corner_named_twice_is_refused passes.
   * - C9
     - ``make`` took 1,502 s of ngspice CPU time to characterise on this machine (build/characterise/cpu.json): 1,142 s for the three cells at tt and ss, which is 6.3 core-minutes a cell, and 360 s for the word runs at tt, ss and ff that the bit's max_capacitance and the generator's high width need. That is 8.3 core-minutes a cell against 4. The read port alone takes 346 s. The idle run, the WE search and the pin slews of the word run, which nothing reads (C10), took 70 s at tt in a run of their own. doc/ci_timing.rst was not measured again.
     - high
     - Drop from ``make`` the word run's parts that nothing reads (C10), cut the read port's runs at bends, and measure doc/ci_timing.rst again.
     - Listed miss: test_characterisation_takes_at_most_four_core_minutes_a_cell. The word runs' unread parts are read now (C10). The arc tables, whose figures must stay within 1% of b4987ed, take about half of the cells' time with their 2 ps step. doc/ci_timing.rst gives the measured figures.
   * - C10
     - ``make check`` took 489 s on two cores against 2 minutes. Its two longest cases (141 s) run the timing bench's WE setup and hold and its pin slews at tt and ss again, although ``make``'s word run has just written them to build/characterise/CORNER/word/, where nothing reads them. The idle run and the 1 GHz runs are run again too.
     - high
     - Let the tests read word_we.txt, word_slews.txt, word_idle.txt and word_1ghz.txt from build/characterise/CORNER/word/, and keep only the parts that they or the characteriser read.
     - Mended: the tests read the word runs that ``make`` writes, and the second simulations that remain run on both cores with pytest-xdist. ``make check`` takes about a minute on two cores (doc/ci_timing.rst). test_the_we_rows_case_reads_the_we_runs_that_make_wrote passes.

The reviewer found these sound. Every figure that a search reports is a passing value that was run, and a search whose low end passes or whose high end fails is refused, with a guess or without. The times of every PWL source that the generator's word and the timing bench alter rise over the searched ranges at every slew, and the bit's B-sources stay within the rails over its ranges. The characteriser's word run, with its parts in the order named, gives the timing bench's figures at tt and ss (WE setup 146 and 239 ps, hold 8 and 21 ps, 4.28 fF on Q). The CLK-to-Q references of the written WE tables come from runs 0.6 ns from the edge, and the least low phase of CLK at ss is set by bit 7's CLK to Q, not by a bit left near half the supply. Every ngspice run records its CPU time, a run stopped by its limit too. On what ``make`` builds at ab815cd the bit's three holds at ss that failed at 3a202f9 now pass.

The reviewer did not run the characteriser whole, a whole signoff run or .ci/run, the searches at ff, or the read port beyond its Liberty. It found no judge that fails above a passing value in the runs that it made, so a guess that skips a failing region was not shown.
