gain stage and coupled core, loaded by the buffer and pass device

* SUPPLY AND BIAS
* The gain stage takes its tail current from the bias block itself, which gives 1.5 to 2.9 uA
* over the corners; the cascode levels and so the ea_out range move with it.
vin vin 0 {vdd}
vsupply vin vin_ea 0
xbias vin 0 vref_pin ibn ibp_load bias_ok bias_hold ibn_rev ldo_bias
* the test block's reference diode on the bias block's other output
xrefdiode ibp_load ibp_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vibn_meter ibn_gate ibn 0

* REFERENCE
vreference reference 0 dc {vref} ac 1
rreference reference reference_meter {rref}
vreference_meter reference_meter vref_pin 0

* DEVICE UNDER TEST
xcore vsense 0 vref_pin vfb tail dref dfb ldo_core
xea vin_ea 0 ibn_gate bias_hold track tail dref dfb ea_out ldo_ea

* LOAD
* The buffer and pass device load ea_out, with the pass drain held at the nominal output.
xbuf vin 0 ea_out gate track drain bias_hold ibn_rev rev ldo_buf
xpass vin gate drain ldo_pass
vdrain drain 0 1.2

* LOOP
* vsense follows ea_out through a 1e9 s filter, so the loop sets the operating point
* (ea_out = vsense - level) and is open for every ac run. The filter hangs on a buffer,
* because 1 GOhm on ea_out itself loads the stage beside the buffer in the 1 mHz runs.
eprobe probe 0 ea_out 0 1
rhold probe hold 1e9
chold hold 0 1
vlevel level 0 0.6
esense sense_drive level hold 0 1
vsense_ac vsense sense_drive dc 0 ac 0

.csparam okmin={0.9*vdd}

.control
set num_threads=1
set alive = 0

* OPERATING POINT AT MID-RANGE
op
let offset_mv = (v(vfb) - v(vref_pin))*1e3
let ratio_err_pct = (v(vsense)/(2*v(vfb)) - 1)*100
let iq_ua = i(vsupply)*1e6
let pair_on = v(tail) - v(vref_pin)
let ea_mid = v(ea_out)
let bias_ua = i(vibn_meter)*1e6
let bias_flag = v(bias_ok)
echo "ea_out $&ea_mid V, tail - vref $&pair_on V, nbias $&v(xea.nbias) V, ncascode $&v(xea.ncascode) V, pcascode $&v(xea.pcascode) V, mirror $&v(xea.mirror) V, dref $&v(dref) V"
if bias_flag < okmin
  echo "bias block not alive: bias_ok at $&bias_flag V"
  quit 1
end
if iq_ua > 8
  if iq_ua < 30
    if pair_on > 0.05
      if abs(ea_mid - 0.6) < 0.05
        set alive = 1
      end
    end
  end
end
if $alive = 0
  echo "bias or loop dead at the operating point: no figures"
  quit 1
end
echo "offset_mv = $&offset_mv"
echo "ratio_err_pct = $&ratio_err_pct"
echo "iq_ua = $&iq_ua"
echo "bias_ua = $&bias_ua"
let divider_unit_kohm = v(vsense)/abs(i(vsense_ac))/8e3
echo "divider_unit_kohm = $&divider_unit_kohm"

* LOOP GAIN ABOVE THE LAG ZERO AND INPUT CAPACITANCE
ac lin 1 100k 100k
let hf_gain = db(v(ea_out)/(v(vref_pin) - v(vfb)))
let cin = imag(i(vreference_meter)/v(vref_pin))/(2*pi*100e3)*1e12
echo "hf_gain_db = $&hf_gain"
echo "cin_pf = $&cin"

* DIVIDER FLATNESS
alter @vreference[acmag] = 0
alter @vsense_ac[acmag] = 1
ac lin 1 1meg 1meg
let flat = mag(v(vfb)/v(vsense))
echo "fb_ratio_1mhz = $&flat"
alter @vsense_ac[acmag] = 0
alter @vreference[acmag] = 1

* EA_OUT AT 1 AND 50 MA OF PASS CURRENT
* Bisection on the loop level: a dc sweep of this deck takes ten times longer.
foreach target_current 1m 50m
  set level_low = -0.3
  set level_high = 1.0
  repeat 16
    let level_mid = ($level_low + $level_high)/2
    set level_mid = $&level_mid
    alter vlevel dc = $level_mid
    op
    if i(vdrain) > $target_current
      set level_low = $level_mid
    else
      set level_high = $level_mid
    end
  end
  let current_error = abs(i(vdrain)/$target_current - 1)
  if current_error > 0.05
    echo "pass current does not reach $target_current within the ea_out range: no gain figure"
    quit 1
  end
  set level_$target_current = $level_mid
end

* DC GAIN AT BOTH ENDS OF THE LOAD RANGE
alter vlevel dc = $level_1m
op
let ea_light = v(ea_out)
set ea_light = $&ea_light
ac lin 1 1m 1m
let gain_light = db(v(ea_out)/(v(vref_pin) - v(vfb)))
set gain_light = $&gain_light
alter vlevel dc = $level_50m
op
let ea_heavy = v(ea_out)
set ea_heavy = $&ea_heavy
ac lin 1 1m 1m
let gain_heavy = db(v(ea_out)/(v(vref_pin) - v(vfb)))
set gain_heavy = $&gain_heavy
echo "ea_1ma_v = $ea_light"
echo "ea_50ma_v = $ea_heavy"
echo "gain_1ma_db = $gain_light"
echo "gain_50ma_db = $gain_heavy"
compose gains values $gain_light $gain_heavy
let gain_db = vecmin(gains)
echo "gain_db = $&gain_db"

* GAIN ACROSS THE EA_OUT RANGE
set ea_lowest = 9
set ea_highest = 0
foreach target 0.3 0.35 0.4 0.45 0.5 0.6 0.8 1.0 1.05 1.1 1.15 1.2
  op
  let level_now = v(vsense) - $target
  alter vlevel dc = $&level_now
  op
  let ea_now = v(ea_out)
  set ea_now = $&ea_now
  ac lin 1 1m 1m
  let gain_now = db(v(ea_out)/(v(vref_pin) - v(vfb)))
  echo "gain at ea_out $ea_now V: $&gain_now dB"
  if gain_now > 62
    if $ea_now < $ea_lowest
      set ea_lowest = $ea_now
    end
    if $ea_now > $ea_highest
      set ea_highest = $ea_now
    end
  end
end
if $ea_highest > 0
  echo "ea_min_62db_v = $ea_lowest"
  echo "ea_max_62db_v = $ea_highest"
end
.endc
.end
