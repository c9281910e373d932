VOUT over a load step from iload_lo to iload_hi with a tedge edge, at both ESR ends
.include spice/ldo_top.spice
.include benches/supply.inc
.include benches/pins_low.inc

xdut vin 0 0 vout vref atb tm_fb tm_out tm_load ldo_top
resr vout vcap {esr_lo}
cout vcap 0 {cout}
iload vout 0 pwl(0 {iload_lo} 20u {iload_lo} {20u+tedge} {iload_hi})
.csparam esr1={esr_lo}
.csparam esr2={esr_hi}
.csparam okmin={0.9*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
let esrs = vector(2)
let esrs[0] = esr1
let esrs[1] = esr2
let k = 0
let rset = 0
while k < 2
  let rset = esrs[k]
  alter resr = rset
  tran 10n 220u 0 100n
  let oklow = vecmin(v(xdut.xreg.bias_ok))
  if oklow < okmin
    echo "curve_step: bias block not alive"
    quit 1
  end
  let vbefore = -999
  let vmin = 999
  meas tran vbefore find v(vout) at=19u
  meas tran vmin min v(vout) from=20u to=220u
  if vbefore < -900 or vmin > 900
    echo "curve_step: measure failed"
    quit 1
  end

  let vout = v(vout)
  let esr = vout*0 + rset
  wrdata step_esr{$&k}.dat vout esr
  let dip = 1000*(vbefore - vmin)
  if k eq 0
    echo "undershoot_lo_esr_mv = $&dip"
  else
    echo "undershoot_hi_esr_mv = $&dip"
  end
  let k = k + 1
end
.endc
.end
