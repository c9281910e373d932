supply monitor: bias_ok thresholds on a slow VIN ramp down and up, bias block alone

* SUPPLY
* from vdd down to 1.2 V and up to 1.98 V at 1 mV/us or less, then back to vdd
vsup vin 0 dc {vdd} pwl(0 {vdd} 20u {vdd} 860u 1.2 900u 1.2 2460u 1.98 2500u 1.98 3220u {vdd})

* REFERENCE
vreference reference 0 {vref}
rreference reference vref {rref}

* BLOCK AND ITS LOADS
xdut vin 0 vref ibn_ea ibp_load bias_ok hold ibn_rev ldo_bias
xmea ibn_ea ibn_ea vin vin sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload ibp_load ibp_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrev ibn_rev ibn_rev vin vin sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cok bias_ok 0 5f
* the gain stage's hold device on ea_out
xhold_pull ea_hold hold 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
rea_hold vin ea_hold 1meg

.control
set num_threads=1
save vin bias_ok

op
if v(bias_ok) < 0.9*v(vin)
  echo "monitor: bias_ok not high at the operating point ($&v(bias_ok) V)"
  quit 1
end

tran 0.5u 3220u 0 2u
let ok = v(bias_ok)
let supply = v(vin)

* THRESHOLDS
* bias_ok counts as high above half of VIN. The ramp must give exactly one fall and then one rise,
* and each threshold is VIN where bias_ok crosses that level.
let falls = -1
let rises = -1
let high = ok gt 0.5*supply
let last = length(high) - 1
let prev = last - 1
let before = high[0,$&prev]
let after = high[1,$&last]
let falls = floor(mean(before gt after)*length(after) + 0.5)
let rises = floor(mean(after gt before)*length(after) + 0.5)
if falls < 0
  echo "monitor: no bias_ok waveform to count"
  quit 1
end
if falls <> 1
  echo "monitor: bias_ok fell $&falls times on the ramp"
  quit 1
end
if rises <> 1
  echo "monitor: bias_ok rose $&rises times on the ramp"
  quit 1
end
let margin = ok - 0.5*supply
let vin_at_fall = -1
let vin_at_rise = -1
meas tran vin_at_fall find supply when margin=0 fall=1
meas tran vin_at_rise find supply when margin=0 rise=1
if vin_at_fall < 0
  echo "monitor: no falling threshold"
  quit 1
end
if vin_at_rise < 0
  echo "monitor: no rising threshold"
  quit 1
end
let fall_v = vin_at_fall
let rise_v = vin_at_rise
let time_fall = -1
let time_rise = -1
meas tran time_fall when margin=0 fall=1
meas tran time_rise when margin=0 rise=1
if time_rise < time_fall
  echo "monitor: bias_ok rose before it fell"
  quit 1
end
let hysteresis_v = rise_v - fall_v
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hysteresis_v = $&hysteresis_v"
* END OF THRESHOLDS
.endc
.end
