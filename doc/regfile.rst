The 16x8 register file
======================

The register file is not built yet. It tiles sixteen word rows above the column rows, with the address decoders from sg13g2_stdcell, and OpenROAD routes it. The rules below apply to it from the start, and each has a row in signoff/pending until it is met.

Timing at the macro's pins
--------------------------

The write address and enable pass enlat_wlat, the predecoder and the word gate before they reach a generator's WE, and DIN passes enlat_wlat and enlat_wdrv before it reaches D and DN. The setup of enlat_wlat alone therefore says nothing about the write. The setup of WA, WE and DIN is measured at the macro's pins in the slice bench at tt, ss and ff, as the earliest change before CLK that still writes the addressed word fully and pulses no other word, and the macro's Liberty carries those values.

Read data is held by the keepers while RE is low. RA must stay stable for a while after RE falls, or the read ports of the new word drive RBL before RE turns them off. That hold time of RA against the falling RE is measured in the slice bench at every corner, written into the macro's Liberty as a hold check, and the Verilog model drives DOUT to X when it is broken.

The block that is signed off
----------------------------

signoff's routed check reads the 17-word block with the reference word (enlat_pgenk, REF_WE and REF_RE). The product macro is placed in that block unchanged, as the routed 16-word macro beside the reference word, so that the macro whose LEF, Liberty and Verilog go to users has been through the same DRC and LVS.

Addressing
----------

LVS compares the layout with the tiler's own netlist, so it can't see a decoder output wired to the wrong word. The tiler's structural Verilog is therefore simulated with the cell models and a generator model that pulses. Different data is written to each of the 16 addresses, and every address is read back after each write. A write that reaches a second word, or a read of the wrong word, fails the test.
