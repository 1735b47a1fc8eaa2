Bias distribution mirror testbench

* select the corner
* Edit these five lines together. ss_hot uses ss, res and cap high, 1.62 V, 20u/80u
* and 125 C. ff_cold uses ff, res and cap low, 1.98 V, 8u/32u and -40 C.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.param supply=1.8 ilow=12u ihigh=50u
.temp 27

.include build/xschem/bias_dist.spice
.param iin=ilow ripple=0
.csparam ilow={ilow}
.csparam ihigh={ihigh}

* set the supplies
vdd vdd 0 {supply}
vfeed feed 0 {supply}
vsupply_sweep vdd_sweep 0 {supply}
vcm cm 0 1.3
vhold hold 0 0.6

* feed the input with range steps at 1 us and 9 us
iin feed in dc {iin} ac 1 pwl(0 {ilow} 1u {ilow} 1.01u {ihigh} 9u {ihigh} 9.01u {ilow})
iripple feed in dc 0 sin(0 {ripple} 20e6)

xdut vdd 0 in iout1 iout2 iout3 iout4 vdd 0 bias_dist

* load each sink with its client pair replica
vdrain1 drain1 0 1.2
xa1 drain1 cm iout1 0 sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207
xb1 drain1 cm iout1 0 sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207
vdrain2 drain2 0 1.2
xa2 drain2 cm iout2 0 sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207
xb2 drain2 cm iout2 0 sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207
vdrain3 drain3 0 1.2
xa3 drain3 cm iout3 0 sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207
xb3 drain3 cm iout3 0 sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207
vdrain4 drain4 0 1.2
xa4 drain4 cm iout4 0 sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207
xb4 drain4 cm iout4 0 sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207

* sweep the output of a second copy with its other outputs at 0.6 V
isweep feed in_sweep dc {iin}
xsweep vdd_sweep 0 in_sweep sweep hold hold hold vdd_sweep 0 bias_dist
vsweep sweep 0 1.2

.control
set num_threads=1
save i(vdrain1) i(vdrain2) i(vdrain3) i(vdrain4) i(vdd) i(vsweep)
save v(in) v(iout1) v(sweep) v(xdut.gate) v(xdut.cascode) v(xdut.sink1)
let count = 0

* check operating points at both currents
foreach level low high
  let count = count + 1
  if count = 1
    alterparam iin=$&ilow
  else
    alterparam iin=$&ihigh
  end
  reset
  echo "bias_dist: operating point, $level current"
  op
  let input = @iin[dc]
  let input_ua = input * 1e6
  echo "input_current_uA_$level = $&input_ua"
  let ratio1 = (-i(vdrain1) / input - 1) * 100
  let ratio2 = (-i(vdrain2) / input - 1) * 100
  let ratio3 = (-i(vdrain3) / input - 1) * 100
  let ratio4 = (-i(vdrain4) / input - 1) * 100
  let supply_current = -i(vdd) * 1e6
  let input_and_bias = supply_current + input * 1e6
  let tail = v(iout1)
  let input_node = v(in)
  let cascode_node = v(xdut.cascode)
  let unit_vds = v(xdut.sink1)
  echo "ratio_error_pct_iout1_$level = $&ratio1"
  echo "ratio_error_pct_iout2_$level = $&ratio2"
  echo "ratio_error_pct_iout3_$level = $&ratio3"
  echo "ratio_error_pct_iout4_$level = $&ratio4"
  echo "supply_current_uA_$level = $&supply_current"
  echo "input_and_bias_current_uA_$level = $&input_and_bias"
  echo "replica_tail_V_$level = $&tail"
  echo "input_node_V_$level = $&input_node"
  echo "cascode_line_V_$level = $&cascode_node"
  echo "unit_vds_V_$level = $&unit_vds"

  echo "bias_dist: ripple transfer, $level current"
  ac lin 1 10e3 10e3
  let tau = tan(-ph(v(xdut.gate) / v(in))) / (2 * pi * 10e3) * 1e6
  echo "filter_tau_us_$level = $&tau"
  foreach frequency 20 40
    ac lin 1 {$frequency}e6 {$frequency}e6
    let left1 = mag(vdrain1#branch) * 100
    let left4 = mag(vdrain4#branch) * 100
    echo "ripple_left_pct_{$frequency}MHz_iout1_$level = $&left1"
    echo "ripple_left_pct_{$frequency}MHz_iout4_$level = $&left4"
  end

  echo "bias_dist: output sweep, $level current"
  dc vsweep 0.1 1.2 0.005
  let iout = -i(vsweep)
  let vout = v(sweep)
  let iref = iout[length(iout) - 1]
  let at03 = vecmax(iout * (abs(vout - 0.3) lt 1m))
  let change = (iref - at03) / iref * 100
  let outside = abs(iout - iref) gt 0.01 * iref
  let lowest = vecmax(outside * vout) + 0.005
  echo "current_change_pct_0p3_to_1p2V_$level = $&change"
  echo "lowest_vout_within_1pct_V_$level = $&lowest"
end

* measure settling after the range steps
echo "bias_dist: transient, steps at 1 us and 9 us"
alterparam iin=$&ilow
reset
tran 5n 17u
let iout = -i(vdrain1)
let t = time
let window_high = (t gt 8.5u) * (t lt 8.99u)
let window_low = t gt 16.5u
let final_high = mean(iout * window_high) / mean(window_high)
let final_low = mean(iout * window_low) / mean(window_low)
let outside_up = (abs(iout - final_high) gt 0.01 * final_high) * (t gt 1u) * (t lt 8.99u)
let outside_down = (abs(iout - final_low) gt 0.01 * final_low) * (t gt 9u)
let settle_up = (vecmax(outside_up * t) - 1u) * 1e6
let settle_down = (vecmax(outside_down * t) - 9u) * 1e6
let left_high = vecmax(abs(iout - final_high) * window_high) / final_high * 100
let left_low = vecmax(abs(iout - final_low) * window_low) / final_low * 100
echo "settle_1pct_us_up = $&settle_up"
echo "settle_1pct_us_down = $&settle_down"
echo "final_window_error_pct_high = $&left_high"
echo "final_window_error_pct_low = $&left_low"

* repeat the ripple figure in the time domain at the high current
* Both PWL levels are set to the high current to hold the input steady.
echo "bias_dist: transient, 20 MHz ripple of 5% on the high current"
let amplitude = 0.05 * ihigh
alterparam iin=$&ihigh
alterparam ilow=$&ihigh
alterparam ripple=$&amplitude
reset
tran 0.25n 5u 4u
let iout = -i(vdrain1)
let left = (vecmax(iout) - vecmin(iout)) / (0.1 * ihigh) * 100
echo "ripple_left_pct_20MHz_iout1_tran_high = $&left"
.endc
.end
