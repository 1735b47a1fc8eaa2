Kit cells failed Magic's DRC in the ready flag
==============================================

The first routed ready flag had 12 licon.8a errors in Magic's full DRC of the
kit, while the router reported none. After the terminal counts changed, one
such error came back in another cell.

Cause
-----
The layouts of some sky130_fd_sc_hd cells break licon.8a (poly overlap of a
poly contact) under Magic's rule deck: the clkdlybuf4s15_1 delay buffer, which
the resizer took as a port buffer, and a2111oi_0, which synthesis chose for
the counter's compare once the counts changed. The router checks the
abstract views only.

Fix
---
``flow/ready_seq/config.mk`` lists the clkdlybuf4s buffers and a2111oi_0 in
``DONT_USE_CELLS``. The dlygate and dlymetal delay cells are listed with
them, without a DRC error of their own seen here, so that hold is mended with
buffers and no other delay cell of the same family enters. Magic's DRC of the
flattened GDS is then 0 (``make flow`` and ``signoff sim
signoff/cgm_bias.toml ready_flow --corner tt``, commit 0cbccc8).
