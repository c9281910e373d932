supply rejection against frequency at iload_hi, both ESR ends
.include spice/ldo_top.spice
.include benches/supply.inc
.include benches/pins_low.inc

xdut vin 0 0 vout vref atb tm_fb tm_out tm_load ldo_top
resr vout vcap {esr_lo}
cout vcap 0 {cout}
iload vout 0 {iload_hi}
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
let worst = 1000
let k = 0
let rset = 0
alter @vvin[acmag] = 1
while k < 2
  let rset = esrs[k]
  alter resr = rset
  op
  if v(xdut.xreg.bias_ok) < okmin
    echo "curve_psrr: bias block not alive"
    quit 1
  end
  ac dec 20 10 10meg
  let rej = -db(v(vout))
  let r100k = -999
  meas ac r100k find rej at=100k
  if r100k < -900
    echo "curve_psrr: measure failed"
    quit 1
  end
  let esr = rej*0 + rset
  wrdata psrr_esr{$&k}.dat rej esr
  if r100k < worst
    let worst = r100k
  end
  let k = k + 1
end
echo "psrr_100k_db = $&worst"
.endc
.end
