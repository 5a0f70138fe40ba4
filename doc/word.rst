Word
====

A word is one enlat_pgen and the enlat_bit cells that share its P and PN lines. The generator turns a rising CLK into a short pulse, P high and PN low, while WE is high, and every bit of the word copies its data while the pulse lasts. This note gives the chosen bit and generator, then the circuit study that chose them.

Bit
---

enlat_bit is a pulsed latch of ten transistors. While P is high and PN low, a clocked inverter drives Q to the complement of DN. Outside the pulse a clocked keeper, an inverter from QN onto Q, holds Q, and an inverter makes QN from Q. The keeper's clocked devices take the opposite phase of the write's, so the keeper is off for as long as the write is on and the write never fights it. Q falls through the NMOS stack that P opens and rises through the PMOS stack that PN opens, so each edge of Q waits for one line only. In each stack the clocked transistor is next to Q and the data or QN transistor at the rail.

.. list-table:: Ports of enlat_bit
   :header-rows: 1
   :widths: 12 12 76

   * - port
     - direction
     - function
   * - DN
     - input
     - complement of the data to store, from the column
   * - P
     - input
     - write pulse, active high, from the word's generator
   * - PN
     - input
     - write pulse, active low, from the word's generator
   * - Q
     - output
     - stored value, the complement of DN at the end of the last pulse
   * - VDD, VSS
     - supply
     -

.. list-table:: Transistors of enlat_bit at the start sizes (L = 0.13 um)
   :header-rows: 1
   :widths: 10 8 10 10 10 12 40

   * - device
     - type
     - drain
     - gate
     - source
     - width (um)
     - role
   * - MN1
     - NMOS
     - Q
     - P
     - n1
     - 0.40
     - write, pulls Q low while P is high
   * - MN2
     - NMOS
     - n1
     - DN
     - VSS
     - 0.40
     - write, data
   * - MP1
     - PMOS
     - Q
     - PN
     - p1
     - 0.55
     - write, pulls Q high while PN is low
   * - MP2
     - PMOS
     - p1
     - DN
     - VDD
     - 0.55
     - write, data
   * - MN3
     - NMOS
     - Q
     - PN
     - n2
     - 0.22
     - keeper, off while PN is low
   * - MN4
     - NMOS
     - n2
     - QN
     - VSS
     - 0.22
     - keeper
   * - MP3
     - PMOS
     - Q
     - P
     - p2
     - 0.22
     - keeper, off while P is high
   * - MP4
     - PMOS
     - p2
     - QN
     - VDD
     - 0.22
     - keeper
   * - MN5
     - NMOS
     - QN
     - Q
     - VSS
     - 0.30
     - inverter from Q to QN
   * - MP5
     - PMOS
     - QN
     - Q
     - VDD
     - 0.30
     - inverter from Q to QN

The widths are those of sizes/start.toml (wn_write, wp_write, wn_keep, wp_keep, wn_inv and wp_inv), the start of the sizing loop.

The survey's two ideas
~~~~~~~~~~~~~~~~~~~~~~

The survey of pulse-triggered flip-flops at 100 MHz to 2 GHz in 32 nm reviews, in its section 2, the flip-flops that introduced conditional feedthrough and conditional pulse enhancement. enlat_bit carries both ideas. For feedthrough, the clocked inverter writes the complement of DN straight onto the storage node Q, in one stage, while P and PN open its stacks. When Q already holds the complement of DN, the open stack finds Q at the level it would drive, and neither Q nor QN switches. For pulse enhancement, CPEPFF in the survey lengthens its discharging pulse through an added transistor (P3) when the output must rise. Our bit has no pulse-enhancement transistor. It needs none, because the clocked keeper is off for the whole pulse. The write has no fight to win, a narrow pulse writes without extra drive, and a flip costs little more than the charge of Q.

Generator
---------

enlat_pgen prepares an enable, en = WE and not CLK, while CLK is low. At the rising CLK edge the pulse therefore passes one NAND2 of CLK and en to PN, and a NAND2 of CLK and en and an inverter to P. The rising CLK also takes en low through x1, enb and en, three gates later, and that ends the pulse. If CLK falls first, CLK ends it. The length of the en inverter (en_l) sets the pulse width. WE must be high for the two gate delays of enb and en before CLK rises, so that en is ready at the edge.

.. list-table:: Ports of enlat_pgen
   :header-rows: 1
   :widths: 12 12 76

   * - port
     - direction
     - function
   * - CLK
     - input
     - clock, a pulse follows each rising edge while WE is high
   * - WE
     - input
     - write enable of the word
   * - P, PN
     - output
     - the word's write pulse and its complement, each on one Metal3 line to every bit
   * - VDD, VSS
     - supply
     -

.. list-table:: Stages of enlat_pgen at the start sizes (L = 0.13 um)
   :header-rows: 1
   :widths: 12 26 20 42

   * - output
     - gate
     - inputs
     - widths (um)
   * - x1
     - NAND2
     - CLK, WE
     - NMOS 0.30, PMOS 0.30
   * - enb
     - NAND2
     - x1, WE
     - NMOS 0.30, PMOS 0.30
   * - en
     - inverter, L = en_l
     - enb
     - NMOS 0.60, PMOS 0.40
   * - pn0
     - NAND2, CLK next to the output
     - CLK, en
     - NMOS 0.80, PMOS 0.30 (CLK) and 0.60 (en)
   * - P
     - inverter, two fingers
     - pn0
     - NMOS 2 x 0.30, PMOS 2 x 1.24
   * - PN
     - NAND2, two fingers, CLK next to the output
     - CLK, en
     - NMOS 2 x 0.80, PMOS 0.30 (CLK) and 0.60 (en)

Circuit study
-------------

The study runs each pair of bit and generator in the word bench (Word bench, Set-up) and measures it with the bench's own post script. ``make study`` (python3 -m enlat.study) runs every variant at tt and ss, and the chosen pair also at ff, three ngspice runs at once, and writes runs/study/word.csv. The variants are these:

* A, the start point: the 12-transistor push-pull bit (0.55 um write stacks, 0.3 um cross-coupled pair) and the NAND3 generator, whose PN is two inverters after the NAND3.
* B, PN from a NAND3 of its own beside the P path, with the bit of A.
* C, the prepared enable with a NAND2 to P and another to PN, with the bit of A.
* D, an eight-transistor bit without the PMOS stacks or PN (0.55 um NMOS stacks), and the generator of A without its PN path, PN tied low.
* E, a clocked-feedback bit that writes QN from D (0.40 um NMOS and 0.55 um PMOS write stacks) and drives Q from QN by an output inverter, with the generator of F.
* F, the chosen pair described above, at the start sizes.

Before the layouts exist, each variant runs as a schematic with estimated parasitics. Every device gets pre_layout=0 and a diffusion of 0.25 um beside its gate (ad = as = w x 0.25 um, pd = ps = w + 0.5 um). Each net gets the wiring capacitance to VSS that the start point's extracted layout has on the net of the same name, and 0.5 fF where the start point has no such net. The study's row A against the quoted extracted row A calibrates this estimate. CLK to Q agrees within 2 ps on the worse edge at both corners, the falling edge reads 6 to 8 ps slow, and the write energy agrees within 0.1 fJ. The pulse reads 6 to 13 ps short, so the estimate reads pulse_margin about 0.1 low. The row F extracted runs the same deck on the extracted netlists in build/extracted, once the drawn cells are extracted.

A few figures are the study's own:

* The generator share is the generator's part of e_write over the same 16 cycles. The generator draws its supply through a 0 V source from the word's supply, so the word's supply still carries the whole word. The generator's supply also charges the P and PN lines and the gates on them, so the share holds the line energy.
* The pulse end is the later of P falling below 50% and PN rising above 50% at bit 7 on write 9, less the time at which CLK falls on that write. It is negative when the pulse ends before CLK falls. D and DN begin to change at the CLK fall.
* The CLK pin capacitance is the charge that the CLK source delivers to the generator alone, with WE high and the outputs open, from 100 ps before one 30 ps rising edge until 770 ps after it, over the supply voltage.
* The transistor count counts parallel fingers once.
* The run is the commit of the tree that the study ran on, marked +dirty if the tree had changes. Every row but the quoted ones is from run 8f8a3c7. The start point's extracted rows are quoted from the word bench note of the previous step, the signoff run of commit f17ef47.

For a bit with the old ports (D DN P PN Q), each bit instance of the bench gets the complement of its DN net as D. Variant D has no PN line, and the bench's pulse shape and least-pulse search need PN crossings, so D runs only the 1 GHz writes. A dash marks a figure that was not measured.

.. list-table:: Timing and energy at bit 7 (1 GHz, 50% activity)
   :header-rows: 1
   :widths: 8 7 12 14 9 10 9 12 13

   * - variant
     - corner
     - source
     - CLK to Q, rise / fall (ps)
     - e_write (fJ)
     - generator share
     - CLK pin (fF)
     - transistors, bit / generator
     - run
   * - A
     - tt
     - schematic
     - 212.7 / 189.7
     - 17.90
     - 0.686
     - 2.61
     - 12 / 20
     - 8f8a3c7
   * - A
     - ss
     - schematic
     - 335.4 / 296.9
     - 14.37
     - 0.689
     - 2.56
     - 12 / 20
     - 8f8a3c7
   * - A
     - tt
     - extracted, quoted
     - 213 / 184
     - 17.8
     - –
     - –
     - 12 / 20
     - f17ef47
   * - A
     - ss
     - extracted, quoted
     - 337 / 289
     - 14.3
     - –
     - –
     - 12 / 20
     - f17ef47
   * - B
     - tt
     - schematic
     - 180.7 / 161.8
     - 19.44
     - 0.689
     - 4.51
     - 12 / 22
     - 8f8a3c7
   * - B
     - ss
     - schematic
     - 284.2 / 255.9
     - 15.28
     - 0.688
     - 4.44
     - 12 / 22
     - 8f8a3c7
   * - C
     - tt
     - schematic
     - 163.9 / 148.8
     - 19.39
     - 0.690
     - 4.21
     - 12 / 24
     - 8f8a3c7
   * - C
     - ss
     - schematic
     - 257.9 / 235.7
     - 15.36
     - 0.685
     - 4.13
     - 12 / 24
     - 8f8a3c7
   * - D
     - tt
     - schematic
     - –
     - 14.14
     - 0.543
     - 2.61
     - 8 / 16
     - 8f8a3c7
   * - D
     - ss
     - schematic
     - –
     - 11.55
     - 0.535
     - 2.56
     - 8 / 16
     - 8f8a3c7
   * - E
     - tt
     - schematic
     - 174.5 / 162.4
     - 15.06
     - 0.774
     - 3.83
     - 10 / 20
     - 8f8a3c7
   * - E
     - ss
     - schematic
     - 279.6 / 261.8
     - 12.04
     - 0.771
     - 3.76
     - 10 / 20
     - 8f8a3c7
   * - F
     - tt
     - schematic
     - 127.0 / 136.0
     - 14.58
     - 0.786
     - 3.83
     - 10 / 20
     - 8f8a3c7
   * - F
     - ss
     - schematic
     - 200.6 / 218.9
     - 11.65
     - 0.784
     - 3.76
     - 10 / 20
     - 8f8a3c7
   * - F
     - ff
     - schematic
     - 87.0 / 92.7
     - 17.84
     - 0.785
     - 3.90
     - 10 / 20
     - 8f8a3c7
   * - F
     - tt
     - extracted
     - 122.2 / 134.6
     - 14.50
     - 0.804
     - 4.62
     - 10 / 20
     - 8f8a3c7
   * - F
     - ss
     - extracted
     - 195.7 / 216.0
     - 11.61
     - 0.800
     - 4.55
     - 10 / 20
     - 8f8a3c7
   * - F
     - ff
     - extracted
     - 83.1 / 92.2
     - 17.76
     - 0.804
     - 4.68
     - 10 / 20
     - 8f8a3c7

.. list-table:: Pulse at bit 7 and writes
   :header-rows: 1
   :widths: 8 7 12 14 10 12 14 9 13

   * - variant
     - corner
     - source
     - pulse width / least pulse (ps)
     - pulse_margin
     - pulse end after CLK falls (ps)
     - missed writes, 1 GHz / 100 MHz / 2 GHz
     - unwanted pulses
     - run
   * - A
     - tt
     - schematic
     - 118.3 / 81.9
     - 1.446
     - -201.6
     - 0 / 0 / 0
     - 0
     - 8f8a3c7
   * - A
     - ss
     - schematic
     - 202.4 / 133.6
     - 1.515
     - -19.2
     - 0 / 0 / 4
     - 0
     - 8f8a3c7
   * - A
     - tt
     - extracted, quoted
     - 124 / 79
     - 1.57
     - –
     - 0 / 0 / 0
     - 0
     - f17ef47
   * - A
     - ss
     - extracted, quoted
     - 215 / 133
     - 1.62
     - –
     - 0 / 0 / 4
     - 0
     - f17ef47
   * - B
     - tt
     - schematic
     - 200.7 / 125.3
     - 1.602
     - -199.0
     - 0 / 0 / 0
     - 0
     - 8f8a3c7
   * - B
     - ss
     - schematic
     - 331.5 / 195.5
     - 1.695
     - -17.0
     - 0 / 0 / 0
     - 0
     - 8f8a3c7
   * - C
     - tt
     - schematic
     - 265.7 / 99.8
     - 2.663
     - -110.0
     - 0 / 0 / 0
     - 0
     - 8f8a3c7
   * - C
     - ss
     - schematic
     - 410.8 / 135.8
     - 3.025
     - 113.0
     - 0 / 0 / 4
     - 0
     - 8f8a3c7
   * - D
     - tt
     - schematic
     - –
     - –
     - –
     - 18 / – / –
     - –
     - 8f8a3c7
   * - D
     - ss
     - schematic
     - –
     - –
     - –
     - 18 / – / –
     - –
     - 8f8a3c7
   * - E
     - tt
     - schematic
     - 181.7 / 104.7
     - 1.735
     - -238.0
     - 0 / 0 / 0
     - 0
     - 8f8a3c7
   * - E
     - ss
     - schematic
     - 293.2 / 171.7
     - 1.708
     - -77.7
     - 0 / 0 / 0
     - 0
     - 8f8a3c7
   * - F
     - tt
     - schematic
     - 180.4 / 122.3
     - 1.476
     - -239.0
     - 0 / 0 / 0
     - 0
     - 8f8a3c7
   * - F
     - ss
     - schematic
     - 291.0 / 199.8
     - 1.456
     - -79.4
     - 0 / 0 / 0
     - 0
     - 8f8a3c7
   * - F
     - ff
     - schematic
     - 112.3 / 74.0
     - 1.519
     - -326.6
     - 0 / 0 / 0
     - 0
     - 8f8a3c7
   * - F
     - tt
     - extracted
     - 200.0 / 120.5
     - 1.659
     - -224.7
     - 0 / 0 / 0
     - 0
     - 8f8a3c7
   * - F
     - ss
     - extracted
     - 323.3 / 196.3
     - 1.647
     - -51.8
     - 0 / 0 / 2
     - 0
     - 8f8a3c7
   * - F
     - ff
     - extracted
     - 126.3 / 72.4
     - 1.744
     - -318.2
     - 0 / 0 / 0
     - 0
     - 8f8a3c7

The choice
----------

The specification asks for CLK to Q of at most 150 ps at tt and 320 ps at ss, e_write of at most 15 fJ at tt, pulse_margin of at least 1.3 and no missed writes. F is the only variant that meets every one of these rows in the study. As a schematic it gives 136 ps at tt and 219 ps at ss, 14.6 fJ at tt and a margin of 1.46 to 1.52, with no missed write at 1 GHz, 100 MHz or 2 GHz and no unwanted pulse at tt, ss and ff.

Two properties of the bit make the difference. The write has no fight, because the keeper is off during the pulse, so a flip costs little more than the charge of Q. The bits' own part of e_write, (1 - share) x e_write, is 3.1 fJ a bit and cycle for F and 5.6 fJ for A. And each direction of Q depends on one line only, Q falling with P and rising with PN, so the prepared enable's single NAND2 to PN speeds the rising edge directly. The generator's share of e_write is larger for F (0.79) than for A (0.69), because the bits take less while the generator's own part stays about the same (11.5 fJ for F, 12.3 fJ for A, a bit and cycle), and it holds the P and PN lines.

What limits the other variants:

* The 12-transistor bit of A fights its own cross-coupled pair when it writes, so Q needs 70 to 95 ps after P reaches bit 7, whatever the generator, and a flip costs about twice that of F. The generator adds its own lag, since PN comes three stages after CLK and so about 40 ps after P. A misses CLK to Q at tt (213 ps) and ss (335 ps) and e_write at tt (17.9 fJ).
* In B, a NAND3 of its own takes the lag out of PN and brings CLK to Q down to 181 ps at tt and 284 ps at ss. The bit's fight remains, so tt is still over its limit, and e_write rises to 19.4 fJ, with a larger PN gate and a pulse of 201 ps against A's 118 ps.
* In C, the prepared enable brings CLK to Q down to 164 ps at tt, still over the limit, with the same bit's fight, and e_write is 19.4 fJ. Its enable path of five gates makes the pulse 266 ps long at tt and 411 ps at ss, where the pulse outlasts CLK by 113 ps and 4 writes are lost at 2 GHz (2 GHz is not asked for at ss).
* The eight-transistor bit of D drops the PN line and its energy, but its rising Q waits for QN and the pair, and at the study's sizes (0.3 um pair) bit 0 and bit 7 lose 18 of their 32 writes at 1 GHz at tt and at ss.
* The bit of E writes QN and drives Q through an output inverter, which adds a stage to Q. With the generator of F, CLK to Q is 175 ps at tt and 280 ps at ss, about 39 ps and 61 ps behind F, and tt is over its limit.

The drawn pair
--------------

The first drawing of F, with the sizes that the study's first run had (a 0.30 um keeper, 0.30 um NMOS in the en inverter and 0.40 um en PMOS in the pn0 NAND2), met every row after extraction, but its pulse at bit 7 ended 47 ps after CLK fell at ss, when DN begins to change. P falls late there, because the pn0 NAND2 lifts the P inverter's gate through a small PMOS after en falls. A widened en inverter NMOS (0.60 um) and en PMOS of the pn0 NAND2 (0.60 um) end the pulse 52 ps before CLK falls at ss. The extra energy was won back by a keeper of 0.22 um, narrower than a contact, which the strip's steps allow (note Cell layouts). Narrowing the PN NAND2 instead saved more energy, but took the margin to 1.33 at ss and lost 16 writes at 2 GHz at ss, so it was not kept. These were runs of the word bench in ``signoff sim`` on the extracted cells, which were not kept; the sizes chosen are those of sizes/start.toml.

The rows F extracted in the tables above are the drawn pair at the start sizes. The word bench in the ``signoff run`` gives the same clk_q_ps, e_write_fj and pulse_margin (note Word bench, Figures of the chosen word):

.. list-table:: Chosen pair, extracted, against the specification
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - tt
     - ss
     - ff
   * - clk_q_ps, worse edge (rise, fall)
     - 135 (122, 135)
     - 216 (196, 216)
     - 92 (83, 92)
   * - e_write_fj
     - 14.5
     - 11.6
     - 17.8
   * - pulse_margin
     - 1.66
     - 1.65
     - 1.74
   * - missed_writes, at 100 MHz, at 2 GHz
     - 0, 0, 0
     - 0, 0, 2
     - 0, 0, 0
   * - unwanted_pulses
     - 0
     - 0
     - 0
   * - pulse end after CLK falls (ps)
     - -225
     - -52
     - -318
   * - CLK pin capacitance (fF)
     - 4.6
     - 4.6
     - 4.7

With ideal inputs every row of the specification was met. The word bench now drives CLK, WE and DN through kit buffers and counts what the CLK and WE pins cost their buffers' supplies (design review C12 and A2), and it measures the setup and hold of WE and the largest load on Q (note Word bench). From the signoff run at commit f5e28dd, two rows are open in signoff/pending. e_write at tt is 15.46 fJ, 0.95 fJ of it for the CLK pin, and the largest load on Q that keeps the margin is 4.28 fF at ss, against 5 fF. The WE setup (146 ps at tt, 239 ps at ss) and hold (8 ps and 21 ps) meet their rows. The sizing loop takes on the two open rows, with e_file_fj (28.7 fJ at tt) as its objective.

Timing through OpenSTA
----------------------

benches/word_sta.tcl reads the cell Liberty and a structural netlist of one word (benches/word.v, one enlat_pgen and eight enlat_bit), with the word bench's conditions: the 21 ps CLK slew that its buffer gives at tt, 2 fF on each Q, and 7.1 fF of Metal3 on each of P and PN as ``set_load``, to which OpenSTA adds the bits' pins. ``make sta`` runs it. CLK is a propagated clock, and OpenSTA carries it through the generator's positive-unate arc to P at each bit, where the bit is a latch enabled by P. Through the committed tt Liberty of commit 5ee9fc8, CLK to Q of bit 7 is 144 ps: 75 ps from CLK to P and 70 ps from P to a rising Q. The word bench gives 140 ps on the slower, falling edge (signoff run at commit f5e28dd), so OpenSTA reads 3% high, within the 10% that a test holds it to. OpenSTA's path ends on the bit's P-to-Q arc, which models P and PN as moving together, while the bench's Q waits for the line that its edge needs.

``report_check_types -min_pulse_width`` lists no pin of the word. OpenSTA closes a high pulse on the falling edge of its clock, and no arc of the generator leads from a falling CLK to P, so the check never meets the bits' P pins, with or without ``pulse_clock``. The generator's own least CLK phases are not checked either, because it has no register for OpenSTA to hang them on. The pulse at the bits is therefore held by the word bench (design review A4), and the least CLK phases of the generator's Liberty by our tests. A test keeps this report empty, so that a change in OpenSTA shows.
