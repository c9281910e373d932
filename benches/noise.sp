output noise from 10 Hz to 100 kHz, at iload_lo and iload_hi
.include spice/ldo_top.spice
.include benches/supply.inc
.include benches/pins_low.inc

xdut vin 0 0 vout vref atb tm_fb tm_out tm_load ldo_top
resr vout vcap {esr_lo}
cout vcap 0 {cout}
iload vout 0 {iload_lo}
.csparam load1={iload_lo}
.csparam load2={iload_hi}
.csparam okmin={0.9*vdd}

.control
set num_threads=1
let loads = vector(2)
let loads[0] = load1
let loads[1] = load2
let worst = 0
let got = 0
let k = 0
let iset = 0
alter @vvref[acmag] = 1
while k < 2
  let iset = loads[k]
  alter iload dc = iset
  op
  if v(xdut.xreg.bias_ok) < okmin
    echo "noise: bias block not alive"
    quit 1
  end
  noise v(vout) vvref dec 20 10 100k
  echo "noise at $&iset A: $&onoise_total V rms"
  if onoise_total > 0
    let got = got + 1
  end
  if onoise_total*1e6 > worst
    let worst = onoise_total*1e6
  end
  let k = k + 1
end
if got < 2
  echo "noise: a noise run gave no total"
  quit 1
end
echo "vn_uvrms = $&worst"
.endc
.end
