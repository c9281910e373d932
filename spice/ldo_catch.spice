.subckt ldo_catch vin vss ea_out vout hold rev ibn_catch
* catch's bias, not yet used
xcatch_diode ibn_catch ibn_catch vin vin sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ldo_catch
