* range change of cgm_bias, high to low and back
.include $ROOT/benches/harness.spice
* Truncation tolerance 30 (kit default 7) cuts the run's CPU time by a third.
* Its figures stayed within 0.1% of gm of a run at the default tolerance (see
* Tolerances in the Benches document); steady and supply keep the default.
.option trtol=30
.param vid=0.01 half_period=200n
vsupply supply 0 pwl(0 0 1u {vdd})
vrange range_drive 0 pwl(0 0 1u {vdd} 10u {vdd} 10.0005u 0 17u 0 17.0005u {vdd})
.control
set num_threads=1
save i(v.xreplica1.vdrain_p) i(v.xreplica1.vdrain_n) i(v.xreplica2.vdrain_p) i(v.xreplica2.vdrain_n) i(v.xreplica3.vdrain_p) i(v.xreplica3.vdrain_n) i(v.xreplica4.vdrain_p) i(v.xreplica4.vdrain_n) i(vsense_a) i(vsense_b)
tran 2n 25u 8u
wrdata range_step.txt i(v.xreplica1.vdrain_p) i(v.xreplica1.vdrain_n) i(v.xreplica2.vdrain_p) i(v.xreplica2.vdrain_n) i(v.xreplica3.vdrain_p) i(v.xreplica3.vdrain_n) i(v.xreplica4.vdrain_p) i(v.xreplica4.vdrain_n) i(vsense_a) i(vsense_b)
.endc
.end
