test block and test-mode logic checks

* SUPPLY AND LOAD REFERENCE
vin vin 0 {vdd}
iref vin ibp_load 1u

* ANALOG NODES
vvfb vfb 0 0.6
vvsense vsense 0 1.2
vvforce vforce 0 1.2
vatb atb 0 0.6

* TEST BLOCK CONTROLS
vfbtap fb_tap 0 0
vouttap out_tap 0 0
vpretap pre_tap 0 0
* tm_fb for the delay run: a 200 ns glitch at 1 us, then code 10 held from 400 to 800 us
* The hold starts well after the glitch, because a glitch could only close the tap through the
* delay itself, some 100 to 300 us later.
vdelayfb delay_fb 0 dc 0 pwl(0 0 1u 0 1.01u {vdd} 1.21u {vdd} 1.22u 0 400u 0 400.01u {vdd} 800u {vdd} 800.01u 0)
vloadon load_on 0 0
vtmfb tm_fb 0 0
vtmout tm_out 0 0
vtmload tm_load 0 0

xtest vin 0 0 vsense vforce vfb atb tm_fb tm_out tm_load fb_sel fb_done fb_tap out_tap pre_tap load_on ibp_load ldo_test

* LOGIC UNDER TEST
vcfb cfb 0 0
vcout cout 0 0
vcload cload 0 0
vcbias cbias 0 0
vcdone cdone 0 0
xctrl vin 0 cfb cout cload cbias cdone cfbsel cfbtap couttap cpretap cloadon ldo_test_ctrl

* DELAY LOOP
* a second copy of the logic selects the delay and closes the tap from fb_done, as in the regulator,
* so the delay is read where the and2 switches and not at a fixed fraction of vin
xdelayctrl vin 0 delay_fb 0 0 vin fb_done fb_sel delay_tap delay_out delay_pre delay_load ldo_test_ctrl

.control
set num_threads=1

* ALL OFF
op
let supply = v(vin)
set high = "$&supply"

* FEEDBACK TAP ON-RESISTANCE
* the gate alone, from the far end of its 200 kOhm isolation resistor
alter vfbtap dc = $high
alter vatb dc = 0.61
op
let r = abs(v(xtest.vfb_tap) - v(atb)) / abs(i(vatb))
set ron_fb = "$&r"
let r = abs(v(vfb) - v(atb)) / abs(i(vatb)) * 1e-3
set rseries_fb = "$&r"
alter vatb dc = 0.59
op
let r = max(abs(v(xtest.vfb_tap) - v(atb)) / abs(i(vatb)), $ron_fb)
set ron_fb = "$&r"
alter vfbtap dc = 0

* OUTPUT TAP ON-RESISTANCE
alter vouttap dc = $high
alter vatb dc = 1.21
op
let r = 0.01 / abs(i(vatb))
set ron_out = "$&r"
alter vatb dc = 1.19
op
let r = max(0.01 / abs(i(vatb)), $ron_out)
set ron_out = "$&r"
alter vouttap dc = 0

* BUS PRECHARGE LEVEL
* open-circuit level and source resistance from the bus current at two bus voltages
alter vpretap dc = $high
alter vatb dc = 0.55
op
let i1 = i(vatb)
set prei1 = "$&i1"
alter vatb dc = 0.65
op
let rpre = 0.1 / ($prei1 - i(vatb))
let level = 0.55 + $prei1 * rpre
let err = (level - 0.5 * v(vforce)) * 1e3
set pre_err = "$&err"
let rpre = rpre * 1e-3
set pre_kohm = "$&rpre"
alter vpretap dc = 0
alter vatb dc = 0.6

* OFF LEAKAGE, BUS AT EITHER RAIL
alter vatb dc = 0
op
let l = abs(i(vvfb)) * 1e9
set leak_fb = "$&l"
let l = abs(i(vvsense)) * 1e9
set leak_out = "$&l"
alter vatb dc = $high
op
let l = max(abs(i(vvfb)) * 1e9, $leak_fb)
set leak_fb = "$&l"
let l = max(abs(i(vvsense)) * 1e9, $leak_out)
set leak_out = "$&l"

* OFF LEAKAGE INTO THE BUS AT BOTH READING LEVELS
alter vatb dc = 1.2
op
let l = abs(i(vatb)) * 1e9
set leak_bus = "$&l"
alter vatb dc = 0.6
op
let l = max(abs(i(vatb)) * 1e9, $leak_bus)
set leak_bus = "$&l"

* INTERNAL LOAD
alter vloadon dc = $high
op
let il = -i(vvforce) * 1e3
set iload = "$&il"
let headroom = v(xtest.sink)
let headroom = headroom * 1e3
set switch_vds = "$&headroom"
alter vloadon dc = 0
op
let il = abs(i(vvforce)) * 1e9
set iload_off = "$&il"

* PIN PULL-DOWNS
alter vtmfb dc = $high
alter vtmout dc = $high
alter vtmload dc = $high
op
let ipd = max(max(-i(vtmfb), -i(vtmout)), -i(vtmload)) * 1e6
set pulldown = "$&ipd"

* MODE TABLE, INPUT CODE (tm_fb, tm_out, tm_load, bias_ok, fb_done)
alter vtmfb dc = 0
alter vtmout dc = 0
alter vtmload dc = 0
set errors = 0
set badlevel = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bfb = floor($code / 16)
  let bout = floor($code / 8) - 2 * floor($code / 16)
  let bload = floor($code / 4) - 2 * floor($code / 8)
  let bbias = floor($code / 2) - 2 * floor($code / 4)
  let bdone = $code - 2 * floor($code / 2)
  let level = bfb * $high
  alter vcfb dc = $&level
  let level = bout * $high
  alter vcout dc = $&level
  let level = bload * $high
  alter vcload dc = $&level
  let level = bbias * $high
  alter vcbias dc = $&level
  let level = bdone * $high
  alter vcdone dc = $&level
  let want = bfb * (1 - bout) * bbias
  set wantsel = "$&want"
  let want = want * bdone
  set wantfb = "$&want"
  let want = bout * (1 - bfb) * bbias
  set wantout = "$&want"
  let want = bfb * bbias * (1 - $wantfb)
  set wantpre = "$&want"
  let want = bload * bbias
  set wantload = "$&want"
  op
  let wants = vector(5)
  let wants[0] = $wantsel
  let wants[1] = $wantfb
  let wants[2] = $wantout
  let wants[3] = $wantpre
  let wants[4] = $wantload
  let levels = vector(5)
  let levels[0] = v(cfbsel)
  let levels[1] = v(cfbtap)
  let levels[2] = v(couttap)
  let levels[3] = v(cpretap)
  let levels[4] = v(cloadon)
  let got = levels gt $high / 2
  let miss = abs(got - wants)
  let e = $errors + mean(miss) * length(miss)
  set errors = "$&e"
  let off = abs(levels - got * $high) gt 0.1 * $high
  let b = $badlevel + mean(off) * length(off)
  set badlevel = "$&b"
end

* FEEDBACK TAP DELAY
tran 10n 820u
let half = $high / 2
let glitch = -1
meas tran glitch max v(fb_done) from=1u to=399u
if glitch < 0
  echo "testblk: no fb_done reading over the glitch"
  quit 1
end
let glitch = glitch / $high
set delay_glitch = "$&glitch"
let early = -1
meas tran early max v(delay_tap) from=1u to=399u
if early < 0
  echo "testblk: no tap reading after the glitch"
  quit 1
end
if early > half
  echo "testblk: the feedback tap closed on the 200 ns glitch"
  quit 1
end
let tdone = -1
meas tran tdone when v(delay_tap)=$&half rise=1 from=400u
let tundone = -1
meas tran tundone when v(delay_tap)=$&half fall=1 from=800u
if tdone < 400u
  echo "testblk: the feedback tap never closed with code 10 selected"
  quit 1
end
if tundone < 800u
  echo "testblk: the feedback tap never opened after code 10"
  quit 1
end
let tdone = (tdone - 400u) * 1e6
set tap_delay = "$&tdone"
let tundone = (tundone - 800u) * 1e6
set tap_release = "$&tundone"

echo "ron_fb_ohm = $ron_fb"
echo "ron_out_ohm = $ron_out"
echo "rseries_fb_kohm = $rseries_fb"
echo "pre_level_err_mv = $pre_err"
echo "pre_kohm = $pre_kohm"
echo "leak_fb_na = $leak_fb"
echo "leak_out_na = $leak_out"
let worst = max($ron_fb, $ron_out)
echo "ron_ohm = $&worst"
let worst = max($leak_fb, $leak_out)
echo "leak_na = $&worst"
echo "leak_bus_na = $leak_bus"
echo "tap_delay_us = $tap_delay"
echo "tap_release_us = $tap_release"
echo "delay_glitch_frac = $delay_glitch"
echo "iload_ma = $iload"
echo "iload_off_na = $iload_off"
echo "switch_vds_mv = $switch_vds"
echo "pulldown_ua = $pulldown"
echo "logic_errors = $errors"
echo "logic_bad_levels = $badlevel"
.endc
.end
