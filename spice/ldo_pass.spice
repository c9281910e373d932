.subckt ldo_pass vin gate drain
* 1600 x 5 um = 8 mm: 50 mA at ss_cold, 1.62 V, Vsd 0.42 V with the gate near 0.55 V
xmp drain gate vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1600
.ends ldo_pass
