.subckt ldo_pass vin gate drain
* 2400 x 5 um = 12 mm at 0.25 um: 50 mA at ss_cold, 1.62 V and Vsd 0.42 V with the gate at 0.41 V.
* At 0.15 um the array leaked 110 uA with Vsg at 0 at ff and 125 C; at 0.25 um it leaks a thousandth of that.
xmp drain gate vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2400
.ends ldo_pass
