VIN, VOUT and bias_ok over a brown-out from the corner's supply to 1.25 V with ripple, 24 Ohm load, 0.05 Ohm of supply
.include spice/ldo_top.spice
.include benches/pins_low.inc

* SUPPLY
* the brownout bench's brown-out, from the corner's supply: down to 1.25 V in 4 ms and back in 4 ms with 10 mV of 10 kHz ripple
vvin vin_dip 0 dc {vdd} pwl(0 {vdd} 100u {vdd} 4.1m 1.25 8.1m {vdd} 8.6m {vdd})
vripple vin_src vin_dip dc 0 sin(0 10m 10k)
rvin vin_src vin 0.05

* REFERENCE AND TESTER
vvref vref_src 0 {vref}
rref vref_src vref {rref}
rtester atb 0 {rtester}

xdut vin 0 0 vout vref atb tm_fb tm_out tm_load ldo_top
resr vout vcap {esr_hi}
cout vcap 0 {cout}
rload vout 0 24

* as in the brownout bench, Gear and a 1 us step keep VIN from ringing between time points
.options method=gear
.csparam okmin={0.9*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save vin vout xdut.xreg.bias_ok
tran 1u 8.6m 0 1u
if v(xdut.xreg.bias_ok)[0] lt okmin
  echo "curve_brownout: bias_ok not high at the start"
  quit 1
end
let vin = v(vin)
let vout = v(vout)
let ok = v(xdut.xreg.bias_ok)
wrdata brownout.dat vin vout ok
.endc
.end
