* start-up of cgm_bias from a 5 us supply ramp
.include $ROOT/benches/harness.spice
* Truncation tolerance 30 (kit default 7) cuts the run's CPU time by a third.
* Its figures stayed within 0.1% of gm of a run at the default tolerance (see
* Tolerances in the Benches document); steady and supply keep the default.
.option trtol=30
* The print step of tran (5 ns) is also the largest time step. A 2 ns step
* took a tenth more CPU time for settling times within 0.02 us.
.param vid=0 half_period=1u
vsupply supply 0 pwl(0 0 5u {vdd})
vrange range_drive 0 pwl(0 0 5u {range_high*vdd})
.control
set num_threads=1
set xtrtol=30
save i(v.xreplica1.vdrain_p) i(v.xreplica1.vdrain_n) i(v.xreplica2.vdrain_p) i(v.xreplica2.vdrain_n) i(v.xreplica3.vdrain_p) i(v.xreplica3.vdrain_n) i(v.xreplica4.vdrain_p) i(v.xreplica4.vdrain_n) v(xdut.xpair.gate_n_a) v(xdut.xpair.detect_a) v(vdd) v(ready) v(xdut.en_buf) v(xdut.clock_good) v(xdut.started_a) v(xdut.started_b)
tran 5n 21u 0
wrdata startup.txt i(v.xreplica1.vdrain_p) i(v.xreplica1.vdrain_n) i(v.xreplica2.vdrain_p) i(v.xreplica2.vdrain_n) i(v.xreplica3.vdrain_p) i(v.xreplica3.vdrain_n) i(v.xreplica4.vdrain_p) i(v.xreplica4.vdrain_n) v(xdut.xpair.gate_n_a) v(xdut.xpair.detect_a) v(vdd) v(ready) v(xdut.en_buf) v(xdut.clock_good) v(xdut.started_a) v(xdut.started_b)
.endc
.end
