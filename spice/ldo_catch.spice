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

* GATING
* sense inverted, then a nor with hold and rev, so the sink is off during power-up and a supply dip;
* the inverter's long channel limits its current while sense passes through mid-rail
xsense_p sense_n sense vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsense_n sense_n sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor_p1 nor1 sense_n vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_p2 nor2 hold nor1 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_p3 drive rev nor2 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_n1 drive sense_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor_n2 drive hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor_n3 drive rev vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SINK
* 40/0.5 draws 5 mA (ss_hot) to 14 mA (ff_cold) from 1.2 V with its gate at VIN; the half-micron
* channel keeps its leakage at 125 C to a few nA
xsink vout drive vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends ldo_catch
