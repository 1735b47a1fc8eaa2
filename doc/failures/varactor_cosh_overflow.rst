Varactor model overflows in the operating point
===============================================

The first steady run stopped with ``Error: 3877.86 out of range for cosh`` in
``xcg2.bcg``, the charge source of a cap_var_lvt unit in CG.

Cause
-----
The kit models the varactors with a behavioural charge that contains
``log(cosh(v/0.125))``. Every bench starts with the supply at zero, and the
switched-capacitor nets then have no DC path. While ngspice searched for the
operating point, its Newton iterations tried several hundred volts on those
nets and the cosh overflowed. gmin stepping recovered, but the error line
voids the run.

A first fix skipped the operating point with ``uic``. That made it worse: the
charge source starts from zero charge, so in the first step every varactor
node jumped to the voltage where the model's charge is zero (gate_n to
-0.68 V). At ss_cold the core then took over 20 us to climb out, and the
start-up detector never released.

Fix
---
The harness sets ``.nodeset`` to zero on the switched-capacitor nets and on
every net that carries a varactor, and the benches take a normal operating
point. The benches fail on any ngspice error line, so the case cannot pass
unseen.

The array deck at ff_cold
-------------------------
Once the steady bench measured Cs on the pair under test (the whole
cgm_corepair, supply on, switches open), its AC operating point at ff_cold
stopped with ``Error: 1110.47 out of range for cosh`` in core B's load
(``xcore_b.xcg2``), in both ranges. Cause: gate_n of each core floats in that
deck just as in the benches, and plain Newton from there tried several hundred
volts. ngspice then recovered by gmin stepping, but the error line voids the
run. Starting the varactor gates at zero with ``.nodeset`` moved the failure to
ff_hot in the low range (``Error: -1478.47 out of range for cosh``), and
starting the search with gmin stepping (``.option noopiter``) still failed in
10 of the 120 seeds of ``make mc`` at ss_cold, during the gmin steps.

Fix: the array deck holds the supply and the range pin at zero. Every net of
the pair then sits at 0 V, so the operating point is found at once, and the
switches are open as they are in operation with both phases low. Against the
deck at full supply, Cs moved by 0.01 to 0.04% on four saved decks of ss_cold
(two seeds in each range), including the seed that had failed.
