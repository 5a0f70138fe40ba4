Cell layouts
============

Every cell is a row cell on CoreSite, 3.78 um tall, drawn by a Python module in enlat/ as a Magic Tcl script. The frame follows sg13g2_stdcell, so that our cells abut the kit's cells and flipped rows share rails:

* Metal1 rails 0.44 um wide, centred on the top and bottom edges, labelled VDD and VSS.
* NWell from y = 1.75 um to 0.39 um above the top edge, reaching 0.24 um past each side.
* a pSD band from y = 1.76 um to 3.60 um, reaching 0.07 um past each side, drawn as a Magic mask hint.
* tie Activ under the rails, where a cell has ties, with one contact per site at x = 0.16 um + 0.48 um k. Contacts anywhere else would merge with the ties of a neighbouring row into contact bars.

A kit cell in the row above or below puts tie Activ up to 0.15 um into our cell. Our poly therefore stays 0.07 um away from y < 0.15 um and y > 3.63 um (Gat.d), and our Activ 0.21 um away (Act.b).

The sizes come from sizes/start.toml. Each size is checked against the 5 nm grid, the least width and length, and the room that the frame leaves, and a failing size stops the build with the name of the size and of the kit rule.

enlat_bit
---------

The bit is a clocked inverter that writes DN onto Q during the pulse, a clocked keeper that holds Q between pulses, and an inverter from Q to QN, ten transistors in all. The note Word gives its transistors and the reasons for the circuit.

The two strips have five gate columns each, 2.97 um long in a cell of 7 sites (3.36 um):

.. code-block:: text

   PMOS  VDD |DN| p1 |PN| Q |P | p2 |QN| VDD |Q| QN
   NMOS  VSS |DN| n1 |P | Q |PN| n2 |QN| VSS |Q| QN

The pulse transistors sit next to Q and the data and QN transistors at the rails, so a bit line that swings under an unwritten word moves only the stacks' inner nodes, as the change review asked (C1). The strips narrow after the Q contact from the write widths to the keeper's, and widen again before the middle supply contact to the inverter's.

The DN, QN and Q columns are single poly lines through both strips. The second and third columns are split in the 1.275 um band between the strips. Their PN halves are joined by a poly jog in the band, and the P halves are contacted in the band on either side of the Q strap and joined by a Metal2 bridge over it, which is also the P pin. The other pins are Metal1: DN as a bar on its column's contact in the band, PN on a contact over the PMOS strip, and Q on its strap. QN runs in Metal1 from its pad to the QN strap at the right end, under a Q track that runs from the Q strap to the inverter's gate. The series gaps are 0.38 um, wider than Gat.b needs, so that the band contacts keep their spacing to the Q strap and to each other. Every NMOS width can reach 0.62 um (pSD.j to the ties of the row below) and every PMOS width 0.70 um (Cnt.e to the PN contact). The keeper has no contact of its own, so it can be as narrow as 0.15 um (Act.a). Where the strip steps, the contact sits Cnt.c from the step and the next gate Gat.d from it, so the gaps beside the Q and middle supply contacts are 0.14 um.

With ideal P and PN of 150 ps, the extracted bit writes both values at tt, ss and ff, with P to Q of 46 ps rising and 38 ps falling at tt, 71 ps and 62 ps at ss, and 30 ps and 27 ps at ff. A DN that swings under an unwritten bit moves Q by at most 7 mV (runs/first_cells/report.txt). These short checks are no bench of record; the word bench measures the specified figures.

enlat_rport
-----------

The read port is one strip of two gates in each half, in 3 sites (1.44 um). Gate A runs through both strips. RWL is contacted under the NMOS strip and RWLN over the PMOS strip, so the band between the strips holds only the A contact, and RBL is a Metal1 strap over the right-hand contacts. The NMOS strip ends at y = 1.44 um and the PMOS strip starts at 2.06 um, the limits that NW.d and NW.c set.

enlat_pgen
----------

The generator is 19 sites (9.12 um) with its own ties:

* x1 = NAND2(CLK, WE), the only gate that CLK toggles while WE is low.
* enb = NAND2(x1, WE) and en = INV(enb), so en is WE and not CLK, two gates late. It is high before the edge and falls two gates after CLK rises, which ends the pulse.
* pn0 = NAND2(CLK, en), CLK next to the output, and P = INV(pn0) with two fingers.
* PN = NAND2(CLK, en), two fingers, so PN is one gate from CLK and P two.

Each output NAND2 has a small CLK pull-up and a larger en pull-up, because the en pull-up ends the pulse and the CLK pull-up only restores the output after a pulse that CLK cut short. The transistors sit in one row of shared diffusion: the P inverter, the pn0 NAND2 with its en PMOS in the diffusion break beside it, the PN NAND2 with two fingers around PN, the x1 and enb NAND2s with their WE gates beside a shared VSS, and the en inverter at the right end. CLK runs in Metal1 across the band between the strips and in a poly bar under the PN column, x1 in a poly lane under the NMOS, and en in a poly lane over the PMOS. The sizes of the start point and their rooms are in sizes/start.toml and enlat/pgen.py.

On the extracted cell with 17 fF on P and on PN, CLK to P is 72 ps, CLK to PN 47 ps and the pulse (P above and PN below half the supply) 197 ps at tt, 112 ps, 73 ps and 322 ps at ss, and 50 ps, 34 ps and 123 ps at ff. With WE low, P stays below 2.2 mV and PN dips by at most 51 mV, which CLK couples through the PN NAND2's CLK gate (runs/first_cells/report.txt, made by `make first-cells` on 2026-12-20).

enlat_tap
---------

The tap is 2 sites of tie Activ under both rails with the kit's contact pitch. Placed after every four bit columns, it keeps every device of the tapless cells within the 20 um of LU.a and LU.b.

The bit column
--------------

A bit column is enlat_bit beside enlat_rport, 10 sites or 4.80 um, so the pitch of the architecture holds. The specification's goal takes the column width as the two cells' areas over the 3.78 um row height, and signoff's goals check finds 4.80 um, met at its limit. The generator's width is found the same way, 9.12 um against 9.60 um. Both figures are from the `signoff run` of commit 00bb1ea. The LEF SIZE of each cell is held to its layout by signoff's lef check.
