Layout of the core pair
=======================

``cgm_corepair`` is drawn by one Magic script, ``layout/cgm_corepair.tcl``.
Every device is placed by the kit's own Magic generator, and the script draws
every wire. It builds three cells and assembles them:

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Cell
     - Size (um)
     - Content
   * - ``core``
     - 79.0 x 59.2
     - one cgm_core and its cgm_startup, without CG, with their shutdown
       devices and the input cell of the ready logic
   * - ``switches``
     - 24.8 x 16.6
     - the switches and gating logic of one sc_res
   * - ``passives``
     - 260 x 206
     - CG, CB and Cs of both cores
   * - ``cgm_corepair``
     - 260 x 294.4
     - the band of core A, switches A, switches B and core B over the passive
       field, mirrored about the centre line

.. image:: cgm_corepair.png
   :width: 60%

To build the GDS (never committed), the extraction used by the benches and the
picture above, type::

    make layout
    make extract
    make plot

``make plot`` needs a Python with the klayout module (``$PYTHON_EXE`` here).

The pair covers 76,544 um², the ``cgm_corepair.area_um2`` figure of
``signoff run signoff/cgm_corepair.toml --only drc,lvs`` on commit 404d9a7. In
the same run, LVS matches 208 devices and 10 ports, as in the clean-clone CI
run of commit 1e54f7f.

Floorplan
---------

The varactors lie in the passive field under the MIM arrays. Each core's CB
varactor runs along the bottom edge and its CG varactor above it, with core B
the mirror image of core A. The CB MIM units (cap_mim_m3_2, metal4 and metal5)
sit on the outer sides and in the centre. The Cs array (cap_mim_m3_1, metal3
and metal4) sits in the upper centre beside them. The two kinds of MIM are not
stacked, because cap_mim_m3_1's top plate and cap_mim_m3_2's bottom plate are
both metal4 and would short top1 to vss. Cs's metal3 bottom plate at vss
shields its top plate from the varactor wiring beneath.

The band of transistor cells sits above the field, with a channel of metal3
tracks and metal2 risers between them for src, top1, top2, gate_n and vss,
and a second channel above the band for out, range_high, ph1, ph2, en and en_n,
in that order upwards. Core B and switches B are mirrored copies of core A and
switches A, so both cores see the same wiring.

started_a and started_b leave each core on the top edge, run outwards on the
ph1 height to a riser clear of the en and en_n tracks, and end in metal3 pins
on the top edge of the pair at x = 78 um and 182 um. Their tracks end 19 um
short of the ph1 track, which starts at the switch cells.

Shutdown devices
----------------

The shutdown devices sit in the right-hand part of the ``core`` cell, clear of
the matched band and the mirror row. en and en_n enter the cell as metal2
ports on its top edge, at x = 62.0 um and 63.5 um in the cell.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Device
     - Place
     - Connections
   * - MEC, MEP
     - in the mirror row's n-well under MU2
     - gates on one en bar, drains to vcp through MBP's lower gate contact
       and to gate_p through the mirror gate bus
   * - MEN, MEV, MED
     - in the substrate between the channel buses and the mirror row, each
       in its own p-tap ring at vss
     - gates on one en_n bus, drains to the gate_n bus at the top of the band
       and to the vcn and detect channel buses
   * - MES
     - at the right end of the same row
     - gate on the en_n bus, drain on a metal2 riser from the src bus under
       the band, which passes the cascode hole
   * - MU1, MU2
     - above MEC and MEP
     - gates on one metal1 plate, which the en_n riser crosses with a via on
       its way down

The width of MEN is a variable (``men_width``) in the script. Its ring grows
downwards, so it can be made wider by about 1.5 um before it reaches the
channel buses. The sources of the four nfets are joined to their rings in li,
because at L = 0.15 um the two contact columns are too close for a via each.

Input cell of the ready logic
-----------------------------

Each detector drives a started output through an inverter (MIP 0.84/0.15 and
MIN 0.42/0.15) placed above MED, with MIP at the bottom of the mirror row's
n-well and MIN just below it in a p-tap ring at vss. detect reaches the joined
gates through MED's drain column, which is extended upwards by 11 um. The
extraction gives detect 2.0 fF more wiring capacitance (30.5 fF against 28.5 fF
in core A), and none of it to ph1 or ph2. The output leaves the cell as a
metal2 port on its top edge at x = 70.22 um. The inverters fill space that was
free, so the cells and the pair keep their sizes.

Matching
--------

The five units of each core (M1 and M2A to M2D, nfet_01v8 14/4) and the two
detector units MS1 and MS2 share one deep n-well. Each unit has a p-well region
of its own, with a dummy on either side and a p-tap ring, and the regions are
separated by n-well strips at vdd. The regions of M2 are tapped to src (M2's
body is on its source) and those of M1, MS1 and MS2 to vss. The order
M2A M2B MS1 M1 MS2 M2C M2D puts M2's centroid on M1, with the detector
either side of M1. Every unit has the same diffusion, dummies and distance to
its well edge, and ends its diffusion 0.29 um from each gate edge, so the
schematics give M1, M2, MS1, MS2 and the bench's replica devices sa = sb =
0.29 um. A client must draw its input pair the same way.

The mirror devices MPA, MPB and MPO are each two nf = 2 devices with 12 um
fingers, in one n-well in the order dummy A B O X O B A dummy, centred on
MPX. Each keeps its exact total width (47.7 um for MPA), because the mirror
ratio is trimmed.

The sixteen Cs units of both cores form one 4 x 4 array. Each plate
(top1_a, top2_a, top1_b, top2_b) has one unit in every row and every column,
and the pattern maps onto itself when it is mirrored with a and b swapped. The
plates of core A and core B have the same strap lengths and crossings.

Extraction
----------

signoff extracts capacitance only. ``scripts/drawn_netlist.py`` turns Magic's
extraction into the netlist that the benches simulate, and ``signoff`` checks
that it still matches the schematic:

- the drawn sa and sb are added to the fourteen matched units, because Magic
  writes none;
- the fingers of each varactor are joined into one device of their summed
  width, as in the schematic. Each instance of the kit's varactor is a
  behavioural charge model, and the fingers made a steady run 2.4 times
  slower (381 s against 161 s at tt);
- the dummies, whose drain, gate and source share one net, are left out, as
  LVS leaves them out;
- parallel transistor fingers of the same size on the same nets run as one
  instance of m=N, with the fingers' mean diffusion areas and perimeters, so
  the junctions are unchanged. mult=N scales the kit's mismatch as for N
  fingers, the convention of the schematic netlists. The 196 transistor
  instances become 116, and a run takes about 30% less CPU.

A planted fault, ``tests/faults/m2d_pocket_on_vss.patch``, taps M2D's p-well
region to vss instead of src in a copy of the script. The LVS check of
``signoff/cgm_corepair.toml`` must fail on it.
