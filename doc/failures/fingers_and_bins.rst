Fingered devices pick the wrong model bin
=========================================

In the clock generator bench (``benches/blocks/clk_nov_tb.spice``) a pfet_01v8
of W = 4, nf = 4 aborted at ff_cold with a negative saturation velocity, and
at tt the non-overlap gap came out 1.18 ns instead of 0.88 ns.

Cause
-----
The kit's spinit sets ``ngbehavior=hsa``, but decks run outside the kit's
folder never load it. ngspice then selects the bin from the total width while
it evaluates the device at W/nf, which lies in another bin.

Fix
---
Every device in the project has nf = 1, and several fingers are repeated
instances. ``scripts/netlist.py`` refuses a schematic with any other nf.
