The 16x8 register file
======================

The register file is not built yet. It tiles sixteen word rows above the column rows, with the address decoders from sg13g2_stdcell, and OpenROAD routes it. The rules below apply to it from the start, and each has a row in signoff/pending until it is met.

Timing at the macro's pins
--------------------------

The write address and enable pass enlat_wlat, the predecoder and the word gate before they reach a generator's WE, and DIN passes enlat_wlat and enlat_wdrv before it reaches DN. The setup of enlat_wlat alone therefore says nothing about the write. The setup of WA, WE and DIN is measured at the macro's pins, and the macro's Liberty carries those values:

* The bench holds at least two words whose addresses differ in the address bit being switched, with the routed parasitics, because a one-word slice can't see a pulse in the other word. It is repeated for every WA bit, and the other word's stored data is judged as well as its P.
* The setup is the least lead time before CLK at which the addressed word is written fully, no other word changes, and CLK to Q of bit 7 grows by at most 10%. A WE that arrives after CLK still gives a late full pulse, so "written fully" alone would understate the setup.
* Each bisection runs in one ngspice process. CI runs tt and ss, and the full sweep over pins, edges and corners runs outside CI.

Read data is held by the keepers while RE is low. RA must stay stable for a while after RE falls, or the read ports of the new word drive RBL before RE turns them off, and RA must settle some time before RE falls, or a read still in flight is cut off half way. Both are measured on a bench with at least two words on one RBL, written into the macro's Liberty as non-sequential setup and hold checks of RA against the falling RE (or as a data check in the macro's constraints) that OpenSTA is shown to report, at tt and ss for release 1. The Verilog model drives DOUT to X when either is broken.

The block that is signed off
----------------------------

signoff's routed check reads the 17-word block with the reference word (enlat_pgenk, REF_WE and REF_RE). Both come from one flat tiling by the same tiler, because a hard 16-word macro would have no pins on DN and RBL and the reference word could not share its columns. The netlist of the product macro is compared with the block's netlist less the reference row, so that the macro whose LEF, Liberty and Verilog go to users is the one that went through signoff's DRC and LVS.

Addressing
----------

LVS compares the layout with the tiler's own netlist, so it can't see a decoder output wired to the wrong word. The tiler's structural Verilog is therefore simulated with the cell models and a generator model that pulses. The bit model follows its write stacks, so a PN or DN line that reaches the wrong word writes wrong data there, and the read-port model drives RBL to X unless RWL ^ RWLN, so a swapped DN or PN line shows. The data written to each of the 16 addresses is the address in the low half and its inverse in the high half, and a second pass writes the inverse of all of it. Every address is read back after each write. A write that reaches a second word, or a read of the wrong word, fails the test.
