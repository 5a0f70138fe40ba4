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

The bit is two diffusion strips with six gate columns each, 2.96 um long in a cell of 7 sites (3.36 um):

.. code-block:: text

   PMOS  VDD |PN| pa |D| QN |Q| VDD |QN| Q |DN| pb |PN| VDD
   NMOS  VSS |P|  na |D| QN |Q| VSS |QN| Q |DN| nb |P|  VSS

The columns D, Q, QN and DN are single poly lines through both strips. The outer columns are split: their NMOS gates are joined by a P runner under the NMOS strip, and their PMOS gates by a PN runner over the PMOS strip, both in poly. The write stacks put P and PN next to the rails and D or DN next to the storage node. The strips narrow to the pair's width between the QN and Q contacts, with the step on the contact edge away from the wider gates (Act.c).

The gate contacts sit in a 1.25 um band between the strips, on three levels that keep Gat.b between pads of neighbouring columns. The storage nodes cross in Metal1 on two levels: Q runs from its strap to the Q gate low in the band, and QN from its strap to the QN gate high in the band. The pins are Metal1 bars: P on the left, D and DN as vertical bars beside the storage straps, PN on the right and Q on its strap. With the runners and the band, the NMOS and PMOS widths can add up to 1.11 um. NMOS width is bounded at 0.73 um by NW.d.

enlat_rport
-----------

The read port is one strip of two gates in each half, in 3 sites (1.44 um). Gate A runs through both strips. RWL is contacted under the NMOS strip and RWLN over the PMOS strip, so the band between the strips holds only the A contact, and RBL is a Metal1 strap over the right-hand contacts. The NMOS strip ends at y = 1.44 um and the PMOS strip starts at 2.06 um, the limits that NW.d and NW.c set.

enlat_tap
---------

The tap is 2 sites of tie Activ under both rails with the kit's contact pitch. Placed after every four bit columns, it keeps every device of the tapless cells within the 20 um of LU.a and LU.b.

The bit column
--------------

A bit column is enlat_bit beside enlat_rport, 10 sites or 4.80 um, so the pitch of the architecture holds. signoff's goal for it can't be read from a cell library (signoff/pending), so enlat.widths judges it from the LEF SIZE, which signoff's lef check holds to the layout.
