* cgm_bias with range_high switched halfway up the supply ramp
.include $ROOT/benches/harness.spice
* Truncation tolerance 30, as in the start-up benches, to shorten these long runs.
.option trtol=30
.param vid=0 half_period=1u

* The range pin starts in the other range, follows the supply, and switches
* to range_high at 2.5 us, with the supply at half its final value.
vsupply supply 0 pwl(0 0 5u {vdd})
vrange range_drive 0 pwl(0 0 2.5u {(1-range_high)*vdd/2} 2.5005u {range_high*vdd/2} 5u {range_high*vdd})
.control
set num_threads=1
set xtrtol=30
save i(v.xreplica1.vdrain_p) i(v.xreplica1.vdrain_n) i(v.xreplica2.vdrain_p) i(v.xreplica2.vdrain_n) i(v.xreplica3.vdrain_p) i(v.xreplica3.vdrain_n) i(v.xreplica4.vdrain_p) i(v.xreplica4.vdrain_n)
tran 2n 25u 4.9u
wrdata range_during_ramp.txt i(v.xreplica1.vdrain_p) i(v.xreplica1.vdrain_n) i(v.xreplica2.vdrain_p) i(v.xreplica2.vdrain_n) i(v.xreplica3.vdrain_p) i(v.xreplica3.vdrain_n) i(v.xreplica4.vdrain_p) i(v.xreplica4.vdrain_n)
.endc
.end
