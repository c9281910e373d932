start-up: VIN from 0 V to vdd in 100 us and in 2 ms, iload_lo at the output
.include spice/ldo_top.spice
.include benches/pins_low.inc

vvin vin_src 0 pwl(0 0 100u {vdd})
rvin vin_src vin 0.05
vvref vref_src 0 {vref}
rref vref_src vref {rref}
rtester atb 0 {rtester}

.csparam supply={vdd}
.csparam okmin={0.9*vdd}
xdut vin 0 0 vout vref atb tm_fb tm_out tm_load ldo_top
resr vout vcap {esr_lo}
cout vcap 0 {cout}
* resistive load draws iload_lo at the nominal output and nothing before the output rises
rload vout 0 {2*vref/iload_lo}

.control
set num_threads=1
save vout vref_src xdut.xreg.bias_ok

* RAMPS
* These vectors are made before the first analysis so that they outlive every run.
let ramps = vector(2)
let ramps[0] = 100u
let ramps[1] = 2m
let settles = vector(2)
let peaks = vector(2)
let run = 0

while run < 2
  let ramp = ramps[run]
  let stop = ramp + 1.1m
  set ramp = "$&ramp"
  set stop = "$&stop"
  alter @vvin[pwl] = [ 0 0 $ramp $&supply ]
  tran 0.1u $stop 0 1u

  * BIAS BLOCK ALIVE
  if v(xdut.xreg.bias_ok)[length(time)-1] < okmin
    echo "startup: bias_ok not high at the end of the $ramp ramp"
    quit 1
  end

  * SETTLING AND PEAK
  * VOUT settles where it last crosses into the band and is still inside at the end. Each meas
  * result is preset to a sentinel, because a failed meas keeps the value of an earlier one.
  let target = 2*v(vref_src)
  let band = 0.015*target
  let excess = abs(v(vout) - target) - band
  let tenter = -1e30
  let peak = -1e30
  meas tran tenter when excess=0 cross=last
  meas tran peak max v(vout)
  if tenter < -1e29
    echo "startup: VOUT never enters the band on the $ramp ramp"
    quit 1
  end
  if peak < -1e29
    echo "startup: no VOUT peak on the $ramp ramp"
    quit 1
  end
  if excess[length(excess)-1] > 0
    echo "startup: VOUT outside the band at the end of the $ramp ramp"
    quit 1
  end
  let settle = (tenter - $ramp)*1e6
  if settle < 0
    let settle = 0
  end
  let settles[run] = settle
  let peaks[run] = peak
  echo "ramp $ramp: enters the band for good at $&tenter s, peak $&peak V"
  * END OF SETTLING AND PEAK

  let run = run + 1
end

* FIGURES
let settle = settles[0]
echo "settle_us = $&settle"
let settle = settles[1]
echo "settle_slow_us = $&settle"
let peak = peaks[0]
echo "peak_fast_v = $&peak"
let peak = peaks[1]
echo "peak_slow_v = $&peak"
let peak = vecmax(peaks)
echo "peak_v = $&peak"
* END OF FIGURES
.endc
.end
