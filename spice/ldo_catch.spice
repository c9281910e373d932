.subckt ldo_catch vin vss ea_out vout hold rev ibn_catch

* REFERENCE
* diode on the bias block's unit sink, 1 uA at tt
xref_diode ibn_catch ibn_catch vin vin sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* some 0.2 uA into the sense node
xref_source sense ibn_catch vin vin sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOOP STATE
* A quarter of the buffer's transconductor on ea_out. It outsinks the reference until the
* transconductor carries less than about 1 uA, a small part of the gate floor's 6 uA at no load,
* where the gate stands within some 75 mV of VIN and the pass is off. It adds some 20 fF to ea_out.
xcopy sense ea_out vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The reference's excess over the copy flows in a diode, so the sink follows ea_out smoothly.
* A comparator here made a second loop of huge gain that ngspice could not solve at ss_cold.
xsense_diode sense sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* GAIN CHAIN
* 15 times, some 3 uA at most
xgain_n mirror sense vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.18 as=2.18 pd=15.58 ps=15.58
* The pfet mirror runs from vout, so the sink fades as VOUT falls and is off while VOUT is low.
* Its 50/1 ratio gives some 10 times at most, since the sink's gate then stands near vout.
xgain_diode mirror mirror vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgain_p drive mirror vout vout sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* 1/160 of the sink
xdrive_diode drive drive vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
* some 0.5 MOhm, so the chain's leakage at 125 C stays below the sink's threshold
xdrive_bleed drive vss vss sky130_fd_pr__res_high_po_0p35 l=500

* GATING
* hold or rev clears the sense node and the sink's gate, so the sink is off during power-up and a supply dip
xsense_hold sense hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsense_rev sense rev vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrive_hold drive hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_rev drive rev vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SINK
* 4.6 (ss_hot) to 5.4 mA (tt) at 1.2 V with the chain at full scale; the half-micron channel
* keeps its leakage at 125 C to a few nA
xsink vout drive vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
.ends ldo_catch
