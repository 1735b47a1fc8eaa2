* cgm_bias from a 50 us supply ramp
.include $ROOT/benches/harness.spice
* Truncation tolerance 30, as in the start-up benches, to shorten these long runs.
.option trtol=30
.param vid=0 half_period=1u
vsupply supply 0 pwl(0 0 50u {vdd})
vrange range_drive 0 pwl(0 0 50u {range_high*vdd})
.control
set num_threads=1
set xtrtol=30
save i(v.xreplica1.vdrain_p) i(v.xreplica1.vdrain_n) i(v.xreplica2.vdrain_p) i(v.xreplica2.vdrain_n) i(v.xreplica3.vdrain_p) i(v.xreplica3.vdrain_n) i(v.xreplica4.vdrain_p) i(v.xreplica4.vdrain_n)
tran 2n 71u 49.9u
wrdata slow_ramp.txt i(v.xreplica1.vdrain_p) i(v.xreplica1.vdrain_n) i(v.xreplica2.vdrain_p) i(v.xreplica2.vdrain_n) i(v.xreplica3.vdrain_p) i(v.xreplica3.vdrain_n) i(v.xreplica4.vdrain_p) i(v.xreplica4.vdrain_n)
.endc
.end
