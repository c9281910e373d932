.subckt ldo_buf vin vss ea_out gate track vout hold ibn_rev rev

* TRANSCONDUCTOR AND REPLICA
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

* REVERSE COMPARATOR BIAS
* The comparator runs from vout, not from the bias block, because the bias core stops below about
* 1.2 V of VIN while vout still holds 1.2 V on its capacitor. About 2.5 MOhm sets 0.2 to 0.28 uA a
* branch over the corners.
xrev_bias1 vout rev_bias1 vss sky130_fd_pr__res_high_po_0p35 l=500
xrev_bias2 rev_bias1 rev_bias2 vss sky130_fd_pr__res_high_po_0p35 l=500
xrev_bias3 rev_bias2 rev_bias3 vss sky130_fd_pr__res_high_po_0p35 l=500
xrev_bias4 rev_bias3 rev_bias4 vss sky130_fd_pr__res_high_po_0p35 l=500
xrev_bias5 rev_bias4 rev_nbias vss sky130_fd_pr__res_high_po_0p35 l=500
* long sinks in weak inversion, matched so that the pair's width ratio alone sets the trip
xrev_bias_diode rev_nbias rev_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrev_sink_ref rev_ref rev_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrev_sink_sense rev_sense rev_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMMON-GATE PAIR
* The vout side is 16 times wider than the vin side at equal current, so rev_sense falls once VIN is
* less than some 0.1 V (n Vt ln 16) above vout. Each side sits in a well of its own source, to avoid
* a body effect that would move the trip with VIN.
xrev_ref1 rev_ref rev_ref vout vout sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrev_ref2 rev_ref rev_ref vout vout sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrev_ref3 rev_ref rev_ref vout vout sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrev_ref4 rev_ref rev_ref vout vout sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrev_in rev_sense rev_ref vin vin sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HYSTERESIS
* While rev is high the bias block's unit joins the sink through a minimum switch, so VIN must rise
* some 50 mV further to release. Once the bias core has stopped in a deep dip only the width ratio is
* left, which still releases above vout.
xrev_hyst rev_sense rev ibn_rev vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT
* on vout, so rev keeps a full level through the dip; small, since it drives only gates
xrev_inv_p rev rev_sense vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrev_inv_n rev rev_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* EA_OUT PULL-DOWN
* long, so it leaks some 0.03 nA into ea_out at ff_hot
xrev_ea ea_out rev vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE PULL-UP
* pull_n is the nor of rev and hold. The rev pfet stays off while rev is high, because VIN then stands
* at most some 0.15 V above rev.
xpull_up_hold pull_mid hold vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpull_up_rev pull_n rev pull_mid vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpull_down_hold pull_n hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_down_rev pull_n rev vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Pull-up of the pass gate to VIN: 0.16 mA at ss_cold and 1.06 mA at ff_hot with VIN at 1.2 V and the
* gate 0.7 V below it, so 20 pF of gate moves in about 100 ns. At the pass length it leaks 0.14 nA at ff_hot.
xpull gate pull_n vin vin sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends ldo_buf
