headroom chain: buffer and pass with vout held at 1.2 V
vin vin 0 {vdd}
vea ea_out 0 0.5
vo vout 0 1.2
xbuf vin 0 ea_out gate track vout 0 ibn_rev rev ldo_buf
* the bias block's unit current into the reverse comparator
irev ibn_rev 0 1u
* the gain stage's tracking-zero diode on the load copy
xtrack track track 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass vin gate vout ldo_pass
.control
set num_threads=1
dc vea 0.2 1.3 0.01
let ipass = i(vo)
meas dc ea_hi find v(ea_out) when ipass=50m
meas dc gate_hi find v(gate) when ipass=50m
meas dc ea_lo find v(ea_out) when ipass=1m
meas dc gate_lo find v(gate) when ipass=1m
let ibuf = (-i(vin) - ipass)*1e6
meas dc ibuf_hi find ibuf when ipass=50m
echo "ea_at_50ma = $&ea_hi"
echo "gate_at_50ma = $&gate_hi"
echo "ea_at_1ma = $&ea_lo"
echo "gate_at_1ma = $&gate_lo"
echo "ibuf_at_50ma_ua = $&ibuf_hi"
.endc
.end
