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
* A switch or comparator here made a second loop of huge gain that ngspice could not solve at ss_cold.
xsense_diode sense sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* GAIN CHAIN
* 5, 100 and 80 times, some 8 mA of sink from the 0.2 uA excess
xgain_n mirror sense vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.18 as=2.18 pd=15.58 ps=15.58
xgain_diode mirror mirror vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgain_p drive mirror vin vin sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdrive_diode drive drive vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
* bleed of some 0.5 MOhm: the chain's leakage at 125 C stays below the sink's threshold
xdrive_bleed drive vss vss sky130_fd_pr__res_high_po_0p35 l=500

* GATING
* hold or rev clears the sense node and the sink's gate, so the sink is off during power-up and a supply dip
xsense_hold sense hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsense_rev sense rev vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrive_hold drive hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_rev drive rev vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SINK
* the half-micron channel keeps its leakage at 125 C to a few nA
xsink vout drive vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends ldo_catch
