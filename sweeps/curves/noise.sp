output noise density from 10 Hz to 1 MHz, at iload_lo and iload_hi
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
set wr_singlescale
set wr_vecnames
option numdgt=10
let loads = vector(2)
let loads[0] = load1
let loads[1] = load2
let k = 0
let iset = 0
alter @vvref[acmag] = 1
while k < 2
  let iset = loads[k]
  alter iload dc = iset
  op
  if v(xdut.xreg.bias_ok) < okmin
    echo "curve_noise: bias block not alive"
    quit 1
  end

  * the spectrum sits in the first of the two plots that .noise leaves
  noise v(vout) vvref dec 20 10 1meg
  set totalplot = $curplot
  setplot previous
  let density = onoise_spectrum
  let load = density*0 + iset
  wrdata noise_load{$&k}.dat density load
  setplot {$totalplot}
  let total = -1
  let total = onoise_total*1e6
  if total <= 0
    echo "curve_noise: the noise run gave no total at $&iset A"
    quit 1
  end
  if k eq 0
    echo "vn_1meg_lo_uvrms = $&total"
  else
    echo "vn_1meg_hi_uvrms = $&total"
  end
  let k = k + 1
end
.endc
.end
