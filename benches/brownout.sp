supply sag and brown-out: edges of bias_ok on a slow VIN dip with ripple, whole regulator
.include spice/ldo_top.spice
.include benches/pins_low.inc

* SUPPLY
* The dip and its 10 kHz ripple start from the operating point at 1.62 V.
vvin vin_dip 0 dc 1.62 pwl(0 1.62 100u 1.62 4.1m 1.45 8.1m 1.62)
vripple vin_src vin_dip dc 0 sin(0 10m 10k)
rvin vin_src vin 0.05

* REFERENCE AND TESTER
vvref vref_src 0 {vref}
rref vref_src vref {rref}
rtester atb 0 {rtester}

xdut vin 0 0 vout vref atb tm_fb tm_out tm_load ldo_top
resr vout vcap {esr_hi}
cout vcap 0 {cout}
rload vout 0 24

* Gear integration and a 1 us step. With the trapezoidal rule and a 5 us step VIN rang between time
* points after a restart, and bias_ok showed a false glitch of under 5 us at tt.
.options method=gear

.control
set num_threads=1
save vin vout xdut.xreg.bias_ok

* CASES
* Supply resistance and load of each run, sag first, then brown-out. The 1 Ohm supply is printed
* only. These vectors are made before the first analysis so that they outlive every run.
let supplies = vector(12)
let loads = vector(12)
let bottoms = vector(12)
let case_falls = vector(12)*0 - 1
let case_rises = vector(12)*0 - 1
let index = 0
while index < 12
  let supplies[index] = 0.05
  if index % 6 ge 2
    let supplies[index] = 0.5
  end
  if index % 6 ge 4
    let supplies[index] = 1
  end
  let loads[index] = 24
  if index % 2 eq 1
    let loads[index] = 1200
  end
  let bottoms[index] = 1.45
  if index ge 6
    let bottoms[index] = 1.25
  end
  let index = index + 1
end

let index = 0
while index < 12
  let resistance = supplies[index]
  let load = loads[index]
  let bottom = bottoms[index]
  alter rvin = $&resistance
  alter rload = $&load
  alter @vvin[pwl] = [ 0 1.62 100u 1.62 4.1m $&bottom 8.1m 1.62 8.6m 1.62 ]
  tran 1u 8.6m 0 1u

  * SETTLED START
  if v(xdut.xreg.bias_ok)[0] lt 0.9*v(vin)[0]
    echo "brownout: bias_ok not high at the start ($&resistance Ohm, $&load Ohm, $&bottom V)"
    quit 1
  end
  if abs(v(vout)[0] - 1.2) gt 0.018
    echo "brownout: VOUT not settled at the start ($&resistance Ohm, $&load Ohm, $&bottom V)"
    quit 1
  end

  let ok = v(xdut.xreg.bias_ok)
  let supply = v(vin)

* EDGE COUNT
* bias_ok counts as high above half of VIN, and every change of that state between neighbouring
* time points is one edge. The counts are preset to -1 so that a missing waveform fails.
let falls = -1
let rises = -1
let high = ok gt 0.5*supply
let last = length(high) - 1
let prev = last - 1
let before = high[0,$&prev]
let after = high[1,$&last]
let falls = floor(mean(before gt after)*length(after) + 0.5)
let rises = floor(mean(after gt before)*length(after) + 0.5)
if falls lt 0
  echo "brownout: no bias_ok waveform to count"
  quit 1
end
if rises lt 0
  echo "brownout: no bias_ok waveform to count"
  quit 1
end
* END OF EDGE COUNT

  let case_falls[index] = falls
  let case_rises[index] = rises
  echo "case $&index: $&resistance Ohm, $&load Ohm, down to $&bottom V: $&falls falls, $&rises rises"
  let index = index + 1
end

* FIGURES
* Sag cases 0 to 3 must give no edge and brown-out cases 6 to 9 one fall and one rise. Cases 4, 5,
* 10 and 11 hold the 1 Ohm supply.
if vecmin(case_falls) lt 0 or vecmin(case_rises) lt 0
  echo "brownout: a case has no edge count"
  quit 1
end
let sag = case_falls + case_rises
let brown = abs(case_falls - 1) + abs(case_rises - 1)
let sag_edges = vecmax(sag[0,3])
let brownout_edges = vecmax(brown[6,9])
let sag_edges_1ohm = vecmax(sag[4,5])
let brownout_edges_1ohm = vecmax(brown[10,11])
echo "sag_edges = $&sag_edges"
echo "brownout_edges = $&brownout_edges"
echo "sag_edges_1ohm = $&sag_edges_1ohm"
echo "brownout_edges_1ohm = $&brownout_edges_1ohm"
* END OF FIGURES
.endc
.end
