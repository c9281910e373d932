.subckt ldo_buf vin vss ea_out gate track vout hold ibn_rev rev
* replica of the pass finger, 1/400 of its width at the same length: gate level tracks the pass at every corner
xmr gate gate vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6
* gate floor, about 75 kOhm beside the replica, so the gate pole stays near 200 kHz at no load
* against some 10 pF of pass gate
xfloor vin gate vss sky130_fd_pr__res_high_po_0p69 l=150
* load copy for the tracking zero, 1/2400 of the pass
xmcopy track gate vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
* transconductor: 159 to 190 uA at 50 mA load over the corners, the floor's share included, with ea_out
* inside the gain stage range
xmt gate ea_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* reverse comparator's bias, not yet used
xrev_diode ibn_rev ibn_rev vin vin sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* rev is held low until the comparator is built
xrev_low rev vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ldo_buf
