quiescent current at no load with the test block off, from a settled transient
.include spice/ldo_top.spice
.include benches/supply.inc
.include benches/pins_low.inc


.csparam okmin={0.9*vdd}
xdut vin 0 0 vout vref atb tm_fb tm_out tm_load ldo_top
resr vout vcap {esr_lo}
cout vcap 0 {cout}

.control
set num_threads=1
tran 1u 1m 0 2u
let oklow = vecmin(v(xdut.xreg.bias_ok))
if oklow < okmin
  echo "iq: bias block not alive"
  quit 1
end
let isupply = -i(vvin)
meas tran iavg avg isupply from=0.8m to=1m
meas tran vmin min v(vout) from=0.8m to=1m
meas tran vmax max v(vout) from=0.8m to=1m
let iq = iavg*1e6
let ripple = 1000*(vmax - vmin)
echo "iq_ua = $&iq"
echo "vout_noload_v = $&vmax"
echo "noload_ripple_mv = $&ripple"
.endc
.end
