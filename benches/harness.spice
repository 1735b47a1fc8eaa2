* bench harness around cgm_bias

* Each deck sets vid (the replica input is +vid, then -vid) and half_period
* (of that square wave), and drives supply and range_drive. en is tied to the
* supply; a deck that drives en itself drops ven_tie and drives en_drive.
.param vcm=1.3

* top level under test
* Each block's own include is dropped when the netlist under test holds it.
* Inner nets of the pair are named only as in cgmbias/probes.py.
.include $ROOT/build/xschem/cgm_corepair.spice
.include $ROOT/build/xschem/clk_nov.spice
.include $ROOT/build/xschem/bias_dist.spice
.include $ROOT/benches/ready_cosim.spice
.include $ROOT/spice/cgm_bias.spice
xdut vdd 0 clk range_pin iout1 iout2 iout3 iout4 en_pin ready cgm_bias

* supply source impedance
rsupply supply vdd 0.5

* system clock through a kit buffer with its own supply
vclock_supply clock_vdd 0 {vdd}
vclock_in clock_in 0 pulse(0 {vdd} 0.2n 0.5n 0.5n 24.5n 50n)
xclock_buffer clock_in 0 0 clock_vdd clock_vdd clk sky130_fd_sc_hd__buf_2

* static range pin through a pad resistance
rrange range_drive range_pin 1k

* enable pin through a pad resistance, high with the supply unless a deck drives it
ren en_drive en_pin 1k
ven_tie en_drive supply 0

* replica differential drive, a square wave of +-vid/2 about vcm
vgate_p gate_p_drive 0 pulse({vcm-vid/2} {vcm+vid/2} 0 1n 1n {half_period-1n} {2*half_period})
vgate_n gate_n_drive 0 pulse({vcm+vid/2} {vcm-vid/2} 0 1n 1n {half_period-1n} {2*half_period})
vreplica_drain replica_drain 0 1.2

* replicas of the client pairs, drains held by their own ammeters
* Each client device is the core's unit, drawn as the core draws it (sa = sb = 0.29 um).
.subckt replica tail gate_p gate_n drain
rgate_p gate_p gp 1k
rgate_n gate_n gn 1k
vdrain_p drain dp 0
vdrain_n drain dn 0
xmp dp gp tail 0 sky130_fd_pr__nfet_01v8 L=4 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207 sa=0.29 sb=0.29
xmn dn gn tail 0 sky130_fd_pr__nfet_01v8 L=4 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207 sa=0.29 sb=0.29
.ends replica
xreplica1 iout1 gate_p_drive gate_n_drive replica_drain replica
xreplica2 iout2 gate_p_drive gate_n_drive replica_drain replica
xreplica3 iout3 gate_p_drive gate_n_drive replica_drain replica
xreplica4 iout4 gate_p_drive gate_n_drive replica_drain replica

* bench copies of M1 read each core's current from its gate_n (same W and L, Vds = Vgs)
ecopy_a copy_a 0 xdut.xpair.gate_n_a 0 1
ecopy_b copy_b 0 xdut.xpair.gate_n_b 0 1
vsense_a copy_a sense_a 0
vsense_b copy_b sense_b 0
xsense_a sense_a sense_a 0 0 sky130_fd_pr__nfet_01v8 L=4 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207 sa=0.29 sb=0.29
xsense_b sense_b sense_b 0 0 sky130_fd_pr__nfet_01v8 L=4 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207 sa=0.29 sb=0.29

* The switched-capacitor nets float in the operating point at zero supply.
* Start them and the other varactor nets at zero, to keep Newton away from
* the varactor model's cosh limit.
.nodeset v(xdut.xpair.src_a)=0 v(xdut.xpair.src_b)=0
.nodeset v(xdut.xpair.top1_a)=0 v(xdut.xpair.top2_a)=0
.nodeset v(xdut.xpair.top1_b)=0 v(xdut.xpair.top2_b)=0
.nodeset v(xdut.xpair.gate_n_a)=0 v(xdut.xpair.gate_n_b)=0
.nodeset v(xdut.xdist.gate)=0 v(xdut.xdist.cascode_bias)=0
