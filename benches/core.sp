coupled core alone: flatness of vfb/vsense with the pair biased as in the regulator

* SUPPLY AND TAIL
* A copy of the gain stage's tail device, mirrored from a bench diode, gives the tail node
* the same drain capacitance and output resistance as in the regulator.
vin vin 0 {vdd}
xbias_diode ibn ibn vin vin sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
ibias ibn 0 {itail/3}
xtail tail ibn vin vin sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58

* DRAINS
* held at the folded cascode's source level
vdref dref 0 {vdrain}
vdfb dfb 0 {vdrain}

* REFERENCE AND SENSE
vreference reference 0 {vref}
rreference reference vref {rref}
vsense_source sense_source 0 dc {2*vref} ac 1
rsense_wire sense_source vsense 1

* DEVICE UNDER TEST
xcore vsense 0 vref vfb tail dref dfb ldo_core

* FEEDBACK TAP, OFF
* the test block's isolation resistors and transmission gate, with the bus on the tester
xfbiso1 vfb fbiso 0 sky130_fd_pr__res_high_po_0p35 l=100
xfbiso2 fbiso vfb_tap 0 sky130_fd_pr__res_high_po_0p35 l=100
xfbn vfb_tap 0 atb 0 sky130_fd_pr__nfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfbp vfb_tap vin atb vin sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
rtester atb 0 {rtester}

.csparam tail_target={itail}

.control
set num_threads=1

* OPERATING POINT
op
let tail_current = i(vdref) + i(vdfb)
let ref_share = i(vdref)/tail_current
let overdrive = v(tail) - v(vref)
let ratio_op = v(vfb)/v(vsense)
set bias_ok = 0
if tail_current > 0.9*tail_target
  if tail_current < 1.1*tail_target
    if abs(ref_share - 0.5) < 0.1
      if overdrive > 0.1
        if abs(ratio_op - 0.5) < 0.05
          set bias_ok = 1
        end
      end
    end
  end
end
let tail_ua = tail_current*1e6
echo "core: tail $&tail_ua uA, vref share $&ref_share, tail - vref $&overdrive V, vfb/vsense $&ratio_op"
if $bias_ok = 0
  echo "core: pair or divider not at its operating point, no figures"
  quit 1
end

* the ac run opens a plot of its own, so the levels are kept as strings
set tail_ua = "$&tail_ua"
set tail_v = "$&v(tail)"
set dref_v = "$&v(dref)"
set dfb_v = "$&v(dfb)"
set vfb_v = "$&v(vfb)"

* PHASE AT THE TOP OF THE 50 MA CROSSOVER RANGE
ac lin 1 300k 300k
let phase_300k = 180/pi*cph(v(vfb)/v(vsense))
set phase_300k_deg = "$&phase_300k"

* FLATNESS UP TO 1 MHZ
* The first point stands for DC, since nothing in the core acts below 1 kHz.
ac dec 50 1 1meg
let ratio = v(vfb)/v(vsense)
let ratio_mag = mag(ratio)
let ratio_dc = ratio_mag[0]
let deviation = abs(ratio_mag/ratio_dc - 1)
let flat_dev_pct = 100*vecmax(deviation)
let phase = 180/pi*cph(ratio)
let phase_abs = abs(phase)
let phase_worst_deg = vecmax(phase_abs)
let last = length(frequency) - 1
let phase_1mhz_deg = phase[last]
let top_freq = real(frequency[last])
let worst_freq = 0
let index = 0
while index <= last
  if deviation[index] >= vecmax(deviation)
    let worst_freq = real(frequency[index])
  end
  let index = index + 1
end

* A failed analysis leaves stale or missing vectors; only finite values reaching 1 MHz are printed.
set measured = 0
if top_freq > 0.99e6
  if abs($phase_300k_deg) < 90
    if flat_dev_pct >= 0
      if flat_dev_pct < 1e6
        if worst_freq > 0
          set measured = 1
        end
      end
    end
  end
end
if $measured = 0
  echo "core: ac sweep gave no usable vfb/vsense"
  quit 1
end

echo "flat_dev_pct = $&flat_dev_pct"
echo "ratio_dc = $&ratio_dc"
echo "worst_hz = $&worst_freq"
echo "phase_1mhz_deg = $&phase_1mhz_deg"
echo "phase_worst_deg = $&phase_worst_deg"
echo "phase_300k_deg = $phase_300k_deg"
echo "tail_ua = $tail_ua"
echo "tail_v = $tail_v"
echo "dref_v = $dref_v"
echo "dfb_v = $dfb_v"
echo "vfb_v = $vfb_v"
.endc
.end
