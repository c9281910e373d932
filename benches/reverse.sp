reverse current on a VIN dip to 1.0 V from 1.62 and 1.98 V at iload_lo and iload_hi, and on a fall to 0 V
.include spice/ldo_top.spice
.include benches/pins_low.inc

* SUPPLY, REFERENCE, TESTER
* VIN is set by the cases: held, down in 1 us at 20 us, held 50 us, back in 1 us, then 400 us to recover.
vvin vin_src 0 dc 1.62 pwl(0 1.62 20u 1.62 21u 1.0 71u 1.0 72u 1.62)
rvin vin_src vin 0.05
vvref vref_src 0 {vref}
rref vref_src vref {rref}
rtester atb 0 {rtester}

xdut vin 0 0 vout vref atb tm_fb tm_out tm_load ldo_top
resr vout vcap {esr_lo}
cout vcap 0 {cout}
* resistive load, iload_lo or iload_hi at the nominal output
rload vout 0 {2*vref/iload_lo}

* With trapezoidal integration the current through the pass's capacitances, driven by the gate
* following VIN down the fall, rang from step to step by +-0.2 mA at ff_hot. Gear damps it.
.option method=gear

.csparam target={2*vref}
.csparam load_lo={iload_lo}
.csparam load_hi={iload_hi}
.csparam supply={vdd}

.control
set num_threads=1
save vin vout xdut.xreg.rev xdut.xreg.bias_ok vvin#branch
save @m.xdut.xreg.xbuf.xrev_bias_diode.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xreg.xbuf.xrev_sink_ref.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xreg.xbuf.xrev_sink_sense.msky130_fd_pr__nfet_01v8[id]

* RESULT VECTORS
* A vector made after an analysis can be gone after the next one, and a failed let then leaves a
* stale value behind. Every figure is therefore kept here, preset to a sentinel. A vector of length
* one is a scalar and cannot be indexed.
let peaks = vector(4) - 1e30
let delays = vector(4) - 1e30
let trips = vector(4) - 1e30
let errors = vector(4) - 1e30
let standing = -1e30
let loss = vector(2) - 1e30
let quiet = -1e30
* END OF RESULT VECTORS

* CASES
* These vectors are made before the first analysis so that they outlive every run.
let starts = vector(4)
let starts[0] = 1.62
let starts[1] = 1.62
let starts[2] = 1.98
let starts[3] = 1.98
let loads = vector(4)
let loads[0] = load_lo
let loads[1] = load_hi
let loads[2] = load_lo
let loads[3] = load_hi
let start = 0
let load = 0
let k = 0

while k < 4
  let start = starts[k]
  let load = loads[k]
  let resistance = target/load
  alter rload = resistance
  set start = "$&start"
  alter @vvin[pwl] = [ 0 $start 20u $start 21u 1.0 71u 1.0 72u $start 472u $start ]
  tran 10n 472u 0 10n
  if v(xdut.xreg.bias_ok)[0] < 0.9*start
    echo "reverse: bias block not alive before the dip at $start V, $&load A"
    quit 1
  end

  * PROBES
  let reverse = i(vvin)
  let rev = v(xdut.xreg.rev)
  let icomparator = @m.xdut.xreg.xbuf.xrev_bias_diode.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xreg.xbuf.xrev_sink_ref.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xreg.xbuf.xrev_sink_sense.msky130_fd_pr__nfet_01v8[id]

  * DIP
  * reverse is the current back into the supply, so forward current reads negative. The pass counts
  * as off once the supply current is under a tenth of its level before the dip; the delay runs from
  * VIN passing vout plus 0.1 V. The trip is VIN less vout where rev
  * first rises through half of vout.
  let headroom = v(vin) - v(vout) - 0.1
  let revlevel = rev - 0.5*v(vout)
  let peak = -1e30
  let before = -1e30
  let tcross = -1e30
  let toff = -1e30
  let trev = -1e30
  let vend = -1e30
  let endripple = -1e30
  meas tran peak max reverse from=20u to=472u
  meas tran before avg reverse from=10u to=20u
  meas tran tcross when headroom=0 fall=1 from=20u
  meas tran trev when revlevel=0 rise=1 from=20u
  meas tran vend avg v(vout) from=462u to=472u
  meas tran endripple pp v(vout) from=462u to=472u
  if peak < -1e29 or before < -1e29 or vend < -1e29 or endripple < -1e29
    echo "reverse: no current or VOUT reading in the dip"
    quit 1
  end
  if tcross < -1e29
    echo "reverse: VIN never falls to vout plus 0.1 V"
    quit 1
  end
  if trev < -1e29
    echo "reverse: rev never rises in the dip"
    quit 1
  end
  if before > -0.5*load
    echo "reverse: the pass does not carry the load before the dip"
    quit 1
  end
  let offlevel = 0.1*before
  meas tran toff when reverse=offlevel rise=1 from=20u
  if toff < -1e29
    echo "reverse: the pass never turns off in the dip"
    quit 1
  end
  let trip = -1e30
  meas tran trip find headroom at=$&trev
  if trip < -1e29
    echo "reverse: no trip reading"
    quit 1
  end
  let error = 100*abs(vend - target)/target
  if error > 1.5 or endripple > 0.2m
    echo "reverse: VOUT not back within 1.5 % at the end of the run after the dip from $start V, $&load A"
    quit 1
  end
  let peaks[k] = peak
  let delays[k] = 1e9*(toff - tcross)
  let trips[k] = 1e3*(trip + 0.1)
  let errors[k] = error
  if k eq 0
    let comparator = -1e30
    meas tran comparator avg icomparator from=10u to=20u
    if comparator < -1e29
      echo "reverse: no comparator current reading"
      quit 1
    end
    let standing = comparator
  end
  * END OF DIP

  let peak_ma = 1e3*peak
  let delay = delays[k]
  let trip = trips[k]
  echo "dip from $start V at $&load A: peak reverse $&peak_ma mA, trip at $&trip mV, off $&delay ns after VIN passes vout + 0.1 V, VOUT ends $&error % off"
  let k = k + 1
end

* SWEEP OVER THE SUPPLY RANGE
* The guard must stay off from 1.98 V down to 1.62 V at iload_hi, where the pass comes nearest to dropout.
let resistance = target/load_hi
alter rload = resistance
dc vvin 1.98 1.62 -0.01
let rev = v(xdut.xreg.rev)

* QUIET
let revhigh = -1e30
meas dc revhigh max rev
if revhigh < -1e29
  echo "reverse: no rev reading in the supply sweep"
  quit 1
end
let quiet = revhigh
* END OF QUIET

* FALL TO 0 V
* VIN falls to 0 V in 1 us at iload_lo and stays there. The pass's drain-to-well diode conducts
* whatever the gate does, so the current and VOUT are printed only.
let resistance = target/load_lo
alter rload = resistance
set supply = "$&supply"
alter @vvin[pwl] = [ 0 $supply 20u $supply 21u 0 71u 0 ]
tran 10n 71u 0 0.2u
let reverse = i(vvin)

* SUPPLY LOSS
let losspeak = -1e30
let lossvout = -1e30
meas tran losspeak max reverse from=20u to=71u
meas tran lossvout find v(vout) at=71u
if losspeak < -1e29 or lossvout < -1e29
  echo "reverse: no reading on the fall to 0 V"
  quit 1
end
let loss[0] = losspeak
let loss[1] = lossvout
* END OF SUPPLY LOSS

* FIGURES
if vecmin(peaks) < -1e29 or vecmin(delays) < -1e29 or vecmin(trips) < -1e29 or vecmin(errors) < -1e29
  echo "reverse: a dip case left no figures"
  quit 1
end
if standing < -1e29 or vecmin(loss) < -1e29 or quiet < -1e29
  echo "reverse: a reading is missing"
  quit 1
end
let figure = 1e3*peaks[0]
echo "reverse_lo_162_ma = $&figure"
let figure = 1e3*peaks[1]
echo "reverse_hi_162_ma = $&figure"
let figure = 1e3*peaks[2]
echo "reverse_lo_198_ma = $&figure"
let figure = 1e3*peaks[3]
echo "reverse_hi_198_ma = $&figure"
let figure = 1e3*vecmax(peaks)
echo "reverse_ma = $&figure"
let figure = delays[0]
echo "off_delay_lo_162_ns = $&figure"
let figure = delays[1]
echo "off_delay_hi_162_ns = $&figure"
let figure = delays[2]
echo "off_delay_lo_198_ns = $&figure"
let figure = delays[3]
echo "off_delay_hi_198_ns = $&figure"
let figure = vecmin(trips)
echo "trip_min_mv = $&figure"
let figure = vecmax(trips)
echo "trip_max_mv = $&figure"
let figure = vecmax(errors)
echo "recovery_error_pct = $&figure"
let figure = 1e6*standing
echo "comparator_ua = $&figure"
let figure = 1e3*loss[0]
echo "loss_reverse_ma = $&figure"
let figure = loss[1]
echo "loss_vout_v = $&figure"
let figure = quiet
echo "rev_quiet_v = $&figure"
* END OF FIGURES
.endc
.end
