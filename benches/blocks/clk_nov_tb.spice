clk_nov block testbench
* To run another corner, change the section name, vsup and .temp together
* (ss 1.62 V at -40 and 125 C, ff 1.98 V at -40 and 125 C).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsup=1.8
.temp 27

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/clk_nov.spice

* supplies
* The clock buffer has its own supply, so idd holds the block and its loads only.
vdd vdd 0 {vsup}
vdd_clock vdd_clock 0 {vsup}
vss vss 0 0

* clock source and kit buffer
vclock clock_source 0 pulse(0 {vsup} 5n 0.5n 0.5n 24.5n 50n)
xclock clock_source vss vss vdd_clock vdd_clock clk sky130_fd_sc_hd__buf_2

* block under test and switch loads
ven en 0 {vsup}
xdut vdd vss clk ph1 ph2 en en_buf en_n clk_nov
cload1 ph1 vss 80f
cload2 ph2 vss 80f

.control
set num_threads=1
save v(ph1) v(ph2) i(vdd)

echo "clk_nov_tb: transient, 6 clock periods"
tran 10p 300n

* thresholds
let vmid = 0.5*@vdd[dc]
let vlow = 0.1*@vdd[dc]
let vhigh = 0.9*@vdd[dc]

* clear every figure so that a failed meas cannot leave an old value
let t_ph1_fall = -1
let t_ph2_rise = -1
let t_ph2_fall = -1
let t_ph1_rise = -1
let t_ph1_fall_next = -1
let t_ph1_r10 = -1
let t_ph1_r90 = -1
let t_ph1_f90 = -1
let t_ph1_f10 = -1
let t_ph2_r10 = -1
let t_ph2_r90 = -1
let t_ph2_f90 = -1
let t_ph2_f10 = -1
let idd_avg = 1
let lower_peak = -1

* edges at 50 %, from the middle of the clock-high half at 215 ns
meas tran t_ph1_fall when v(ph1)=$&vmid fall=1 td=215n
meas tran t_ph2_rise when v(ph2)=$&vmid rise=1 td=215n
meas tran t_ph2_fall when v(ph2)=$&vmid fall=1 td=215n
meas tran t_ph1_rise when v(ph1)=$&vmid rise=1 td=215n
meas tran t_ph1_fall_next when v(ph1)=$&vmid fall=2 td=215n

* edges at 10 % and 90 %
meas tran t_ph1_r10 when v(ph1)=$&vlow rise=1 td=215n
meas tran t_ph1_r90 when v(ph1)=$&vhigh rise=1 td=215n
meas tran t_ph1_f90 when v(ph1)=$&vhigh fall=1 td=215n
meas tran t_ph1_f10 when v(ph1)=$&vlow fall=1 td=215n
meas tran t_ph2_r10 when v(ph2)=$&vlow rise=1 td=215n
meas tran t_ph2_r90 when v(ph2)=$&vhigh rise=1 td=215n
meas tran t_ph2_f90 when v(ph2)=$&vhigh fall=1 td=215n
meas tran t_ph2_f10 when v(ph2)=$&vlow fall=1 td=215n

* peak of the lower phase, which stays near vss unless the phases overlap
let lower_phase = v(ph1)*(v(ph1) le v(ph2)) + v(ph2)*(v(ph1) gt v(ph2))
meas tran lower_peak max lower_phase from=200n to=300n

* supply current over two whole periods
meas tran idd_avg avg i(vdd) from=200n to=300n

* check that every edge was found in order
let found = (t_ph1_fall gt 0) & (t_ph2_rise gt t_ph1_fall) & (t_ph2_fall gt t_ph2_rise)
let found = found & (t_ph1_rise gt t_ph2_fall) & (t_ph1_fall_next gt t_ph1_rise)
let found = found & (t_ph1_r10 gt 0) & (t_ph1_r90 gt t_ph1_r10)
let found = found & (t_ph1_f90 gt 0) & (t_ph1_f10 gt t_ph1_f90)
let found = found & (t_ph2_r10 gt 0) & (t_ph2_r90 gt t_ph2_r10)
let found = found & (t_ph2_f90 gt 0) & (t_ph2_f10 gt t_ph2_f90)
let found = found & (idd_avg lt 0) & (lower_peak ge 0)
if found = 0
  echo "clk_nov_tb: an edge was not found, no figures printed"
  quit 1
end

* figures
let gap_12_ns = (t_ph2_rise - t_ph1_fall)*1e9
let gap_21_ns = (t_ph1_rise - t_ph2_fall)*1e9
let ph1_high_ns = (t_ph1_fall_next - t_ph1_rise)*1e9
let ph2_high_ns = (t_ph2_fall - t_ph2_rise)*1e9
let ph1_rise_ns = (t_ph1_r90 - t_ph1_r10)*1e9
let ph1_fall_ns = (t_ph1_f10 - t_ph1_f90)*1e9
let ph2_rise_ns = (t_ph2_r90 - t_ph2_r10)*1e9
let ph2_fall_ns = (t_ph2_f10 - t_ph2_f90)*1e9
let overlap_v = lower_peak
let idd_ua = -idd_avg*1e6
print gap_12_ns gap_21_ns ph1_high_ns ph2_high_ns
print ph1_rise_ns ph1_fall_ns ph2_rise_ns ph2_fall_ns
print overlap_v idd_ua
echo "clk_nov_tb: done"
quit 0
.endc
.end
