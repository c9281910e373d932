load step to iload_hi with a tedge edge, from iload_lo and from no load, at both ESR ends
.include spice/ldo_top.spice
.include benches/supply.inc
.include benches/pins_low.inc

xdut vin 0 0 vout vref atb tm_fb tm_out tm_load ldo_top
resr vout vcap {esr_lo}
cout vcap 0 {cout}

* LOAD
* From no load the base current is off and steps with the rest, through the selected source.
ibase vout 0 {iload_lo}
istep vout 0 pwl(0 0 20u 0 {20u+tedge} {iload_hi-iload_lo})
vlightshape lightshape 0 pwl(0 0 20u 0 {20u+tedge} {iload_lo})
vlightselect lightselect 0 0
blight vout 0 i=v(lightshape)*v(lightselect)

.csparam esr1={esr_lo}
.csparam esr2={esr_hi}
.csparam base={iload_lo}
.csparam okmin={0.9*vdd}

.control
set num_threads=1
let esrs = vector(2)
let esrs[0] = esr1
let esrs[1] = esr2
let worst = 0
let worstlight = 0
let start = 0
let k = 0
let rset = 0
while k < 4
  let rset = esrs[k - 2*floor(k/2)]
  alter resr = rset
  if k < 2
    alter ibase dc = base
    alter vlightselect dc = 0
    let start = base
  else
    alter ibase dc = 0
    alter vlightselect dc = 1
    let start = 0
  end
  tran 10n 220u 0 100n
  let oklow = vecmin(v(xdut.xreg.bias_ok))
  if oklow < okmin
    echo "step: bias block not alive"
    quit 1
  end
  let vbefore = -999
  let vmin = 999
  meas tran vbefore find v(vout) at=19u
  meas tran vmin min v(vout) from=20u to=220u
  if vbefore < -900 or vmin > 900
    echo "step: measure failed"
    quit 1
  end
  echo "step from $&start A, esr $&rset: before $&vbefore V, least $&vmin V"
  let drop = 1000*(vbefore - vmin)
  if k < 2
    if drop > worst
      let worst = drop
    end
  else
    if drop > worstlight
      let worstlight = drop
    end
  end
  let k = k + 1
end
echo "undershoot_mv = $&worst"
echo "undershoot_noload_mv = $&worstlight"
.endc
.end
