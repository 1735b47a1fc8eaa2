* rs_poly, res_high_po resistor in place of sc_res

.subckt rs_poly vss node range_high

* low range leg, 10.00 kOhm at tt and 27 C
* The 1.41 um width keeps the contact heads near 2% of the leg, so their own corner spread hardly moves Rs.
xr_low node vss vss sky130_fd_pr__res_high_po_1p41 l=42.215 mult=1

* high range leg, 10 kOhm with its switch, in parallel with the low range leg for 5 kOhm
* Shortened by 0.195 um (45 Ohm) to take up the switch's on-resistance at tt.
xr_high node leg vss sky130_fd_pr__res_high_po_1p41 l=42.02 mult=1

* switch of the high range leg, gate at range_high
* W = 20 um keeps it under 0.6% of the leg's voltage at every locked corner (65 Ohm at ss, 125 C and 1.62 V),
* while its leakage in the low range stays under 1 nA at 125 C.
xm_switch leg range_high vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.ends rs_poly
