start-up: VIN from 0 V to vdd in 100 us, iload_lo at the output
.include spice/ldo_top.spice
.include benches/pins_low.inc

vvin vin_src 0 pwl(0 0 100u {vdd})
rvin vin_src vin 0.05
vvref vref_src 0 {vref}
rref vref_src vref {rref}
rtester atb 0 {rtester}


.csparam okmin={0.9*vdd}
xdut vin 0 0 vout vref atb tm_fb tm_out tm_load ldo_top
resr vout vcap {esr_lo}
cout vcap 0 {cout}
* resistive load draws iload_lo at the nominal output and nothing before the output rises
rload vout 0 {2*vref/iload_lo}

.control
set num_threads=1
tran 0.1u 1.2m 0 1u
let target = 2*v(vref_src)
let band = 0.015*target
let outside = abs(v(vout) - target) > band
let tlast = vecmax(time*outside)
let vend = -999
let okend = -999
meas tran vend min v(vout) from=1.1m to=1.2m
meas tran okend min v(xdut.xreg.bias_ok) from=1.1m to=1.2m
if abs(vend - target[0]) > band[0]
  echo "startup: VOUT not inside the band at the end"
  quit 1
end
if okend < okmin
  echo "startup: bias_ok not high at the end"
  quit 1
end
let settle = (tlast - 100u)*1e6
if settle < 0
  let settle = 0
end
echo "settle_us = $&settle"
.endc
.end
