load release from iload_hi to iload_lo and to no load, and a step back to iload_hi 1 ms after the release to no load, at both ESR ends
.include spice/ldo_top.spice
.include benches/supply.inc
.include benches/pins_low.inc

xdut vin 0 0 vout vref atb tm_fb tm_out tm_load ldo_top
resr vout vcap {esr_lo}
cout vcap 0 {cout}

* LOAD
* iload_hi until 20 us, down to the base level in tedge, and back to iload_hi at 1020 us.
* The base is iload_lo or none, set in volts on vbase; vhigh sets the upper level the same way.
vshape shape 0 pwl(0 1 20u 1 {20u+tedge} 0 1020u 0 {1020u+tedge} 1)
vhigh high 0 {iload_hi}
vbase base 0 {iload_lo}
bload vout 0 i = v(base) + v(shape)*(v(high) - v(base))

.csparam esr1={esr_lo}
.csparam esr2={esr_hi}
.csparam ihigh={iload_hi}
.csparam ilow={iload_lo}
.csparam okmin={0.9*vdd}

.control
set num_threads=1
save v(vout) v(xdut.xreg.ea_out) v(xdut.xreg.xea.czb) v(xdut.xreg.bias_ok)
* PRESETS
let overshoot = -999
let undershoot = -999
let eagap = -999
let crossings = -999
let czbmin = 999
let eanoload = -999
let esrs = vector(2)
let esrs[0] = esr1
let esrs[1] = esr2
let k = 0
let rset = 0
let baseload = 0
* END OF PRESETS

* settled no-load level of ea_out
alter vhigh dc = 0
alter vbase dc = 0
tran 10n 100u 0 1u
if vecmin(v(xdut.xreg.bias_ok)) < okmin
  echo "release: bias block not alive"
  quit 1
end
* NO-LOAD LEVEL
let level = -999
meas tran level avg v(xdut.xreg.ea_out) from=80u to=100u
if level < -900
  echo "release: no settled ea_out"
  quit 1
end
let eanoload = level
echo "no load: ea_out $&eanoload V"
* END OF NO-LOAD LEVEL

alter vhigh dc = ihigh
while k < 4
  let rset = esrs[k - 2*floor(k/2)]
  alter resr = rset
  if k < 2
    alter vbase dc = ilow
    let baseload = ilow
    tran 10n 1020u 0 100n
  else
    alter vbase dc = 0
    let baseload = 0
    tran 10n 1220u 0 100n
  end
  if vecmin(v(xdut.xreg.bias_ok)) < okmin
    echo "release: bias block not alive"
    quit 1
  end
* RELEASE
  let before = -999
  let peak = -999
  let vfinal = -999
  let zlow = 999
  meas tran before find v(vout) at=19u
  meas tran peak max v(vout) from=20u to=1019u
  meas tran vfinal find v(vout) at=1019u
  meas tran zlow min v(xdut.xreg.xea.czb) from=20u to=1019u
  if before < -900 or peak < -900 or vfinal < -900 or zlow > 900
    echo "release: measure failed"
    quit 1
  end
  let rise = 1000*(peak - before)
  if rise gt overshoot
    let overshoot = rise
  end
  if zlow lt czbmin
    let czbmin = zlow
  end
  let n1 = length(time) - 1
  let n2 = length(time) - 2
  let above = v(vout) gt (vfinal + 2e-3)
  let below = v(vout) lt (vfinal - 2e-3)
  let window = (time gt 20e-6) * (time lt 1019e-6)
  let edges = (abs(above[1,$&n1] - above[0,$&n2]) + abs(below[1,$&n1] - below[0,$&n2])) * window[1,$&n1]
  let count = mean(edges) * length(edges)
  if count gt crossings
    let crossings = count
  end
  echo "release to $&baseload A, esr $&rset: before $&before V, peak $&peak V, final $&vfinal V, $&count band crossings, czb down to $&zlow V"
* END OF RELEASE
  if k ge 2
* RESTEP
    let stepbefore = -999
    let steplow = 999
    let eabefore = -999
    meas tran stepbefore find v(vout) at=1019u
    meas tran steplow min v(vout) from=1020u to=1220u
    meas tran eabefore find v(xdut.xreg.ea_out) at=1019u
    if stepbefore < -900 or steplow > 900 or eabefore < -900
      echo "release: re-step measure failed"
      quit 1
    end
    let dip = 1000*(stepbefore - steplow)
    if dip gt undershoot
      let undershoot = dip
    end
    let gap = 1000*(eanoload - eabefore)
    if gap gt eagap
      let eagap = gap
    end
    echo "re-step, esr $&rset: before $&stepbefore V, least $&steplow V, ea_out $&eabefore V"
* END OF RESTEP
  end
  let k = k + 1
end

* FIGURES
if overshoot < -900 or undershoot < -900 or eagap < -900 or crossings < -900 or czbmin > 900
  echo "release: a case was not measured"
  quit 1
end
echo "overshoot_mv = $&overshoot"
echo "restep_undershoot_mv = $&undershoot"
echo "restep_ea_gap_mv = $&eagap"
echo "band_crossings = $&crossings"
echo "czb_min_v = $&czbmin"
* END OF FIGURES
.endc
.end
