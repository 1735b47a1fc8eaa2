* supply step of cgm_bias from 1.62 to 1.98 V
.include $ROOT/benches/harness.spice
.param vid=0 half_period=1u
vsupply supply 0 pwl(0 0 1u 1.62 20u 1.62 21u 1.98)
vrange range_drive 0 pwl(0 0 1u {range_high*1.62} 20u {range_high*1.62} 21u {range_high*1.98})
.control
set num_threads=1
save i(v.xreplica1.vdrain_p) i(v.xreplica1.vdrain_n) i(v.xreplica2.vdrain_p) i(v.xreplica2.vdrain_n) i(v.xreplica3.vdrain_p) i(v.xreplica3.vdrain_n) i(v.xreplica4.vdrain_p) i(v.xreplica4.vdrain_n) v(xdut.xpair.gate_p_a) v(xdut.xpair.src_a)
tran 2n 26u 17.9u
wrdata supply.txt i(v.xreplica1.vdrain_p) i(v.xreplica1.vdrain_n) i(v.xreplica2.vdrain_p) i(v.xreplica2.vdrain_n) i(v.xreplica3.vdrain_p) i(v.xreplica3.vdrain_n) i(v.xreplica4.vdrain_p) i(v.xreplica4.vdrain_n) v(xdut.xpair.gate_p_a) v(xdut.xpair.src_a)
.endc
.end
