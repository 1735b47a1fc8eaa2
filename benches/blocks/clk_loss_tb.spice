clk_nov clock-loss testbench
* The clock runs, stops high for 6 us, runs, stops low for 6 us and runs again.
* While it is stopped, the fallback ring must take over the phases, slower than
* the 20 MHz clock, and the phases must never overlap, at the changes either.
* To run another corner, change the section name, vsup and .temp together
* (ss 1.62 V at -40 and 125 C, ff 1.98 V at -40 and 125 C).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsup=1.8
.temp 27

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/clk_nov.spice

* supplies
vdd vdd 0 {vsup}
vdd_clock vdd_clock 0 {vsup}
vss vss 0 0

* clock: 20 MHz, held high from 2 to 8 us and low from 10 to 16 us;
* each hold starts and ends on an edge of the pulse train
vtrain train 0 pulse(0 1 0.2n 0.5n 0.5n 24.5n 50n)
vhold hold 0 pwl(0 0 1.9997u 0 2u 1 8.0252u 1 8.0257u 0)
vrun run 0 pwl(0 1 2u 1 2.0001u 0 7.9999u 0 8u 1 10u 1 10.0001u 0 15.9999u 0 16u 1)
bclock clock_mixed 0 v = {vsup} * max(v(run) * v(train), v(hold))
xclock clock_mixed vss vss vdd_clock vdd_clock clk sky130_fd_sc_hd__buf_2

* block under test and switch loads
ven en 0 {vsup}
xdut vdd vss clk ph1 ph2 en en_buf en_n clk_nov
cload1 ph1 vss 80f
cload2 ph2 vss 80f

.control
set num_threads=1
save v(clk) v(ph1) v(ph2) v(xdut.clock_lost) i(vdd)

echo "clk_loss_tb: transient, 18 us"
tran 0.1n 18u

let vmid = 0.5*@vdd[dc]

* clear every figure so that a failed meas cannot leave an old value
let t_lost_high = -1
let t_back_high = -1
let t_lost_low = -1
let t_back_low = -1
let t_ring_a = -1
let t_ring_b = -1
let lower_peak = -1
let idd_avg = 1

* clock_lost rises once in each hold and falls once after it; back_high_ns is
* timed from 8 us, 25.2 ns before clk's first edge after the high hold (its
* fall), and back_low_ns from 16 us, 0.2 ns before clk's first rise
meas tran t_lost_high when v(xdut.clock_lost)=$&vmid rise=1 td=2u
meas tran t_back_high when v(xdut.clock_lost)=$&vmid fall=1 td=8u
meas tran t_lost_low when v(xdut.clock_lost)=$&vmid rise=1 td=10u
meas tran t_back_low when v(xdut.clock_lost)=$&vmid fall=1 td=16u

* fallback period from ten ph1 periods late in the low hold
meas tran t_ring_a when v(ph1)=$&vmid rise=1 td=14u
meas tran t_ring_b when v(ph1)=$&vmid rise=11 td=14u

* peak of the lower phase over the whole run, changes of clock included
let lower_phase = v(ph1)*(v(ph1) le v(ph2)) + v(ph2)*(v(ph1) gt v(ph2))
meas tran lower_peak max lower_phase from=0.5u to=18u

* supply current over the last running microsecond
meas tran idd_avg avg i(vdd) from=17u to=18u

let found = (t_lost_high gt 2u) & (t_back_high gt 8u) & (t_lost_low gt 10u)
let found = found & (t_back_low gt 16u) & (t_ring_b gt t_ring_a) & (t_ring_a gt 0)
let found = found & (lower_peak ge 0) & (idd_avg lt 0)
if found = 0
  echo "clk_loss_tb: an edge was not found, no figures printed"
  quit 1
end

* figures
let lost_high_us = (t_lost_high - 2u)*1e6
let lost_low_us = (t_lost_low - 10u)*1e6
let back_high_ns = (t_back_high - 8u)*1e9
let back_low_ns = (t_back_low - 16u)*1e9
let ring_mhz = 10/(t_ring_b - t_ring_a)/1e6
let overlap_v = lower_peak
let idd_ua = -idd_avg*1e6
print lost_high_us lost_low_us back_high_ns back_low_ns
print ring_mhz overlap_v idd_ua
echo "clk_loss_tb: done"
quit 0
.endc
.end
