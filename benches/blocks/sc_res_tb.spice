sc_res block testbench

* corner
* Edit these four lines together. ss_cold and ss_hot use ss, parameters_cap_high and 1.62 V,
* ff_cold and ff_hot use ff, parameters_cap_low and 1.98 V, at -40 C and 125 C.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.param vsup=1.8
.temp 27

.include build/xschem/sc_res.spice

* run settings, changed by the control block
.param range=1
.param iin=0
.param vstart=0
.param vref=0
.param rforce=1k
.param acnode=0
.param actop=0
.param con_dc=0
.param dis_dc=0
.param range_t=1

* supply and range
vvdd vdd 0 {vsup}
vvss vss 0 0
vrange range_high 0 dc {range*vsup} pwl(0 {range*vsup} {range_t} {range*vsup} {range_t+0.5e-9} {(1-range)*vsup})

* non-overlapping phases at 20 MHz
vcon con 0 dc {con_dc} pulse(0 {vsup} 0 0.5n 0.5n 22.5n 50n)
vdis dis 0 dc {dis_dc} pulse(0 {vsup} 25n 0.5n 0.5n 22.5n 50n)

* core current into node
iin 0 node {iin}

* node hold for the AC runs, open in the transients
rforce node nref {rforce}
vref nref 0 {vref}

* plate and node probes
iprobe1 0 top1 dc 0 ac {actop}
iprobe2 0 top2 dc 0 ac {actop}
iprobenode 0 node dc 0 ac {acnode}

xdut vdd vss node con dis range_high top1 top2 sc_res

.ic v(node)={vstart}

* Both plates float while con and dis are low. Without a nodeset the first Newton
* step can throw the varactor model out of range, and ngspice prints errors.
.nodeset v(node)=0 v(top1)=0 v(top2)=0

.save @m.xdut.xmcon2a.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmcon2b.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xmcon2c.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmdis2a.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xmdis2b.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmdis2c.msky130_fd_pr__nfet_01v8[id]
.save v(vdd) v(node) v(top1) v(top2) v(xdut.con2) v(xdut.dis2) i(vvdd) i(vcon) i(vdis)

.control
set num_threads=1
option reltol=1e-4
set fck = 20e6
set omega = 6.283185307e6

* read back the corner supply
echo sc_res bench: operating point
op
let vsup_now = v(vdd)
set vsup = $&vsup_now
echo corner_vdd = $vsup

* measure Cs with every switch open
echo sc_res bench: Cs
alterparam range=1
alterparam actop=1
reset
ac lin 1 1e6 1e6
let cs1 = real(imag(1/v(top1))/$omega)
let cs2 = real(imag(1/v(top2))/$omega)
let cs_high_now = cs1 + cs2
let cs1_pf = cs1*1e12
let cs2_pf = cs2*1e12
let cs_high_pf = cs_high_now*1e12
let rs_high = 1/($fck*cs_high_now)
let rs_low = 1/($fck*cs1)
echo cs_half1_pf = $&cs1_pf
echo cs_half2_pf = $&cs2_pf
echo cs_high_pf = $&cs_high_pf
echo rs_high_ohm = $&rs_high
echo rs_low_ohm = $&rs_low
set cs_low = $&cs1
set cs_high = $&cs_high_now
alterparam actop=0

* measure CB with every switch open, node at 60, 125 and 250 mV
echo sc_res bench: CB
alterparam acnode=1
foreach vcb 60 125 250
  let vcb_volts = $vcb/1000
  alterparam vref=$&vcb_volts
  reset
  ac lin 1 1e6 1e6
  let cb_pf = real(imag(1/v(node))/$omega)*1e12
  echo cb_pf_at_$vcb = $&cb_pf
end
alterparam acnode=0

* switch Ron, small signal at 1 kHz with node pinned at 0.40 V
echo sc_res bench: switch Ron
alterparam con_dc=$vsup
alterparam vref=0.40
alterparam rforce=1e-3
alterparam actop=1
reset
ac lin 1 1e3 1e3
let ron_con1 = 1/real(1/v(top1))
let ron_con2 = 1/real(1/v(top2))
let tau_con_ns = ron_con1*$cs_low*1e9
echo ron_con1_ohm = $&ron_con1
echo ron_con2_ohm = $&ron_con2
echo tau_con_ns = $&tau_con_ns

alterparam con_dc=0
alterparam dis_dc=$vsup
reset
ac lin 1 1e3 1e3
let ron_dis1 = 1/real(1/v(top1))
let ron_dis2 = 1/real(1/v(top2))
echo ron_dis1_ohm = $&ron_dis1
echo ron_dis2_ohm = $&ron_dis2
alterparam dis_dc=0
alterparam actop=0
alterparam vref=0

* steady state at the nominal currents and with node pushed to 0.35 V
* Node starts 1% above I/(fck*Cs), close to where the sawtooth settles, so that
* 3 us reach steady state in either range.
alterparam rforce=1e15
foreach case 1 2 3 4
  if $case = 1
    set range = 1
    set current = 25e-6
    set tag = high
  end
  if $case = 2
    set range = 0
    set current = 6.25e-6
    set tag = low
  end
  if $case = 3
    set range = 1
    let stress = 0.35*$fck*$cs_high
    set current = $&stress
    set tag = high_035
  end
  if $case = 4
    set range = 0
    let stress = 0.35*$fck*$cs_low
    set current = $&stress
    set tag = low_035
  end
  if $range = 1
    set cs = $cs_high
  else
    set cs = $cs_low
  end
  echo sc_res bench: transient $tag
  let expected = 1.01*$current/($fck*$cs)
  alterparam range=$range
  alterparam iin=$current
  alterparam vstart=$&expected
  reset
  tran 0.5n 5u

  * average over 40 whole periods
  * Every figure is preset to a value it cannot reach, and the checks below also
  * catch a window that misses the run, for which meas returns zero.
  let node_mean = -1
  let node_early = -1
  let node_max = -1
  let node_min = -1
  let top2_max = -1
  let vdd_current = 1
  let con_charge = 1
  let dis_charge = 1
  meas tran node_mean avg v(node) from=3u to=5u
  meas tran node_early avg v(node) from=3u to=4u
  meas tran node_max max v(node) from=3u to=5u
  meas tran node_min min v(node) from=3u to=5u
  meas tran top2_max max v(top2) from=3u to=5u
  meas tran vdd_current avg i(vvdd) from=3u to=5u
  meas tran con_charge integ i(vcon) from=3.9999u to=4.003u
  meas tran dis_charge integ i(vdis) from=4.0249u to=4.028u
  let missing = (node_mean le 0) + (node_early le 0) + (node_min le 0) + (node_max le node_mean)
  let missing = missing + (top2_max lt -0.5) + (vdd_current ge 0) + (con_charge ge 0) + (dis_charge ge 0)
  if missing = 0
    let current_ua = $current*1e6
    let reff = node_mean/$current
    let reff_error = (reff*$fck*$cs - 1)*100
    let ripple = (node_max - node_min)/node_mean*100
    let drift = (node_early/node_mean - 1)*100
    let top2_mv = top2_max*1e3
    let idd_ua = -vdd_current*1e6
    let con_load = -con_charge/$vsup*1e15
    let dis_load = -dis_charge/$vsup*1e15
    echo iin_ua_$tag = $&current_ua
    echo node_mean_v_$tag = $&node_mean
    echo node_max_v_$tag = $&node_max
    echo reff_ohm_$tag = $&reff
    echo reff_error_pct_$tag = $&reff_error
    echo ripple_pct_$tag = $&ripple
    echo drift_pct_$tag = $&drift
    echo top2_max_mv_$tag = $&top2_mv
    echo idd_ua_$tag = $&idd_ua
    echo con_load_ff_$tag = $&con_load
    echo dis_load_ff_$tag = $&dis_load
  else
    echo reff_error_pct_$tag = failed
  end
end

* range change inside a con phase, both directions
* The glitch is the charge that runs from node to vss while con2 and dis2 are on
* together. It passes the MCON2 units when the range falls and the MDIS2 units
* when it rises, and both carry almost nothing else in the 2 ns window.
foreach range 1 0
  if $range = 1
    set tag = down
    set cs = $cs_high
  else
    set tag = up
    set cs = $cs_low
  end
  echo sc_res bench: range step $tag
  let expected = 1.01*12.5e-6/($fck*$cs)
  alterparam range=$range
  alterparam iin=12.5e-6
  alterparam vstart=$&expected
  alterparam range_t=210n
  reset
  tran 0.05n 300n
  let both_on = -1
  let glitch = -1
  let both = (v(xdut.con2) + v(xdut.dis2) - abs(v(xdut.con2) - v(xdut.dis2)))/2
  meas tran both_on max both from=200n to=300n
  if $range = 1
    let switch_current = @m.xdut.xmcon2a.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmcon2b.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmcon2c.msky130_fd_pr__nfet_01v8[id]
  else
    let switch_current = @m.xdut.xmdis2a.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmdis2b.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmdis2c.msky130_fd_pr__nfet_01v8[id]
  end
  meas tran glitch integ switch_current from=209.9n to=212n
  let missing = (both_on le 0) + (glitch lt -0.5)
  if missing = 0
    let glitch_fc = glitch*1e15
    echo range_overlap_v_$tag = $&both_on
    echo range_glitch_fc_$tag = $&glitch_fc
  else
    echo range_glitch_fc_$tag = failed
  end
end
.endc
.end
