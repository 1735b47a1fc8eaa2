Clock gate drew current from the running clock in shutdown
==========================================================

The first clock gate of clk_nov was a latch made of two clocked inverters,
open while clk was low, and a NAND with an inverter. Its clocked inverters
needed the complement of clk, so an inverter on clk switched at 20 MHz in
shutdown as in operation. In the shutdown bench at tt (``signoff sim
signoff/cgm_bias.toml shutdown --corner tt``, 2026-12-24) the generator drew
0.107 uA with en low, 0.102 uA of it in clk_nov, against the goal of 0.1 uA.
Narrowing the latch's input device from 0.65 to 0.42 um gave 0.101 uA, and
lengthening the clock inverter to L = 0.3 gave 0.104 uA, so the charge was in
the inverter's own node and the gates it drove.

Cause. Any latch with clocked devices on both rails needs clk and its
complement, and the complement's node is charged from vdd at every clock
edge, whatever the latch holds.

Fix. The latch is a set-reset latch of two NOR2 gates, set by a NOR3 of en_n,
clk and its own output and reset by a NOR3 of en_buf, clk and its inverted
output. Each input gate is held off by the latch's own state once the state
agrees with en, so no node follows the running clock in shutdown, and the
set or reset still acts only while clk is low. The same bench then gave
0.036 uA, of which 0.031 uA is the leakage of clk_nov. The latch has eight
devices more than the first one.
