Operating-point start flagged the clock as lost
===============================================

In the first range step with the ready logic (``signoff sim
signoff/cgm_bias.toml range_step --schematic --corner tt``), ready never rose
in the 14 us run, although the logic was told to start settled.

Cause
-----
The benches that start from an operating point solve it with the clock
standing still. The clock-loss timers of clk_nov then charge to vdd in the
solution, so clock_good was low at time zero (0.5 uV in the ``.ic`` lines),
the ready logic's reset asserted, and the count started again from the first
clock edge. At 282 periods it ends after the run.

Fix
---
The operating-point deck holds both timers at vss (``bench.operating_point``),
where a running clock keeps them, so the transient starts with the clock
present and the fallback ring stopped. Decks from the operating point start
the logic in its settled state, ready high (``+settled`` in
``benches/ready_seq_cosim.sv``). With both, range_step at tt saw ready fall
2.8 to 2.9 ns after each step and rise 5.10 us after it, 1.37 us after the last
output settled (``signoff sim signoff/cgm_bias.toml range_step --schematic
--corner tt``, working tree of commit 6238cad, counts 135 and 100). The model bench's response deck, whose nodesets come from the
same operating point, holds the timers too.
