whole regulator in one transient: power-up, iload_lo to iload_hi and back, then each test mode, and four shorter runs with a late meter relay
.include spice/ldo_top.spice

* SUPPLY RAMP, REFERENCE, TESTER
vvin vin_src 0 pwl(0 0 100u {vdd})
rvin vin_src vin 0.05
vvref vref_src 0 {vref}
rref vref_src vref {rref}
rtester atb 0 {rtester}
* tester bus and cable, as the datasheet states
cbus atb 0 100p

* LATE METER
* The late-meter runs move the meter and the 100 pF behind the tester's relay, which is open in the
* main run. Both switches are 1e15 Ohm when open, because an open relay of 1e12 Ohm moved the fb
* reading by 0.1 uV.
srelay atb cable relay 0 relay
rmeter cable 0 {rtester}
ccable cable 0 100p
vrelay relay 0 pwl(0 0 1 0)
.model relay sw vt=0.5 ron=1m roff=1e15

* cable level while the relay is open, from a source switched away as the relay closes
vcable cable_level 0 0
bhold hold 0 v=1-v(relay)
shold cable_level cable hold 0 relay

xdut vin 0 0 vout vref atb tm_fb tm_out tm_load ldo_top
resr vout vcap {esr_lo}
cout vcap 0 {cout}

* LOAD: iload_lo as a resistor from power-up, the rest of iload_hi as a step
rload vout 0 {2*vref/iload_lo}
iload vout 0 pwl(0 0 400u 0 {400u+tedge} {iload_hi-iload_lo} 700u {iload_hi-iload_lo} {700u+tedge} 0)

* TEST PINS FROM THE TESTER THROUGH 1 KOHM, 100 NS EDGES
* fb tap 1000-1550 us (the bus precharged for its first 110 to 200 us), out tap 1550-2900 us,
* internal load 1800-2800 us
vtmfb fb_src 0 pwl(0 0 1000u 0 1000.1u {vdd} 1550u {vdd} 1550.1u 0)
vtmout out_src 0 pwl(0 0 1550u 0 1550.1u {vdd} 2900u {vdd} 2900.1u 0)
vtmload load_src 0 pwl(0 0 1800u 0 1800.1u {vdd} 2800u {vdd} 2800.1u 0)
rtmfb fb_src tm_fb 1k
rtmout out_src tm_out 1k
rtmload load_src tm_load 1k

.csparam target={2*vref}
.csparam okmin={0.9*vdd}
.csparam pinhigh={vdd}
.csparam half={0.5*vdd}

.control
set num_threads=1

* LATE-METER CASES
* The relay closes 300 us into code 10, after the feedback tap, and 50 us into code 10, the latest
* that the tester's sequence allows. The first case is read 500 us after the relay closes, the second
* where the sequence reads, 500 us into code 10. These vectors are made before the first analysis so
* that they outlive every run.
let closings = vector(2)
let closings[0] = 300u
let closings[1] = 50u
let readings = vector(2)
let readings[0] = 800u
let readings[1] = 500u
let tapclosed = vector(2)
let tapclosed[0] = 1
let tapclosed[1] = 0
let devs = vector(2) * 0
let reads = vector(2) * 0
let run = 0

tran 0.1u 3.1m 0 1u
if v(xdut.xreg.bias_ok)[length(time)-1] < okmin
  echo "function: bias block not alive at the end"
  quit 1
end
* settled windows: 1 mA, 50 mA, 1 mA, fb tap, out tap, out tap with the internal load, normal again
let starts = vector(7)
let stops = vector(7)
let starts[0] = 350u
let starts[1] = 650u
let starts[2] = 950u
let starts[3] = 1450u
let starts[4] = 1745u
let starts[5] = 2750u
let starts[6] = 3050u
let stops = starts + 50u
let worst = 0
let k = 0
while k < 7
  let t0 = starts[k]
  let t1 = stops[k]
  meas tran vlo min v(vout) from=$&t0 to=$&t1
  meas tran vhi max v(vout) from=$&t0 to=$&t1
  meas tran bus avg v(atb) from=$&t0 to=$&t1
  let err = 100*abs(vlo - target)/target
  if 100*abs(vhi - target)/target > err
    let err = 100*abs(vhi - target)/target
  end
  echo "window $&k: vout $&vlo to $&vhi V, atb $&bus V, error $&err %"
  if err > worst
    let worst = err
  end
  let k = k + 1
end
echo "vout_err_pct = $&worst"

* VOUT THROUGH THE TAP CHANGES
* every point from the first test code to the end of the out tap, settled or not
meas tran tmlo min v(vout) from=1000u to=1800u
meas tran tmhi max v(vout) from=1000u to=1800u
let dev = 1e3 * abs(tmlo - target)
if 1e3 * abs(tmhi - target) > dev
  let dev = 1e3 * abs(tmhi - target)
end
echo "tap_dev_mv = $&dev"

* TESTER'S READINGS
* offset 500 us into code 10, VOUT 245 us into code 01, and VOUT again 1 ms after the internal
* load is switched on, with the load current from the change in supply current
* The VOUT readings are measured as a difference and as a deviation from the target, because
* a meas result keeps seven digits, about 1 uV at 1.2 V. Their sentinel, -1e30, is out of reach
* of a true reading of either sign.
let fbread = -1
let vfbread = -1
meas tran fbread find v(atb) at=1500u
meas tran vfbread find v(xdut.xreg.vfb) at=1500u
let outdiff = v(atb) - v(vout)
let busdev = v(atb) - target
let outerr = -1e30
let devoff = -1e30
let supplyoff = 1
meas tran outerr find outdiff at=1795u
meas tran devoff find busdev at=1795u
meas tran supplyoff find i(vvin) at=1795u
let devon = -1e30
let supplyon = 1
meas tran devon find busdev at=2800u
meas tran supplyon find i(vvin) at=2800u
if fbread < 0 or vfbread < 0 or outerr < -1e29 or devoff < -1e29 or devon < -1e29
  echo "function: no bus reading"
  quit 1
end
if supplyoff > 0 or supplyon > 0
  echo "function: no supply current reading"
  quit 1
end
let err = 1e3 * abs(fbread - vfbread)
echo "fb_read_mv = $&err"
let err = 1e3 * abs(outerr)
echo "out_read_mv = $&err"
let loadstep = supplyoff - supplyon
if loadstep < 5m
  echo "function: the internal load drew no current"
  quit 1
end
let reg = 1e3 * (devoff - devon) / loadstep
let loadstep = 1e3 * loadstep
echo "load_read_ma = $&loadstep"
echo "load_reg_read_mv_per_a = $&reg"

* LATE METER
* code 10 from 1000 us to the end, the relay closing onto a cable left at 0 V, then at 1.2 V
* A vector made after an analysis goes with its plot, so the times are carried as variables.
alter @vtmfb[pwl] = [ 0 0 1000u 0 1000.1u $&pinhigh ]
alter @vtmout[pwl] = [ 0 0 1 0 ]
alter @vtmload[pwl] = [ 0 0 1 0 ]
* meter and cable off the pin, behind the relay
alter rtester = 1e18
alter cbus = 0
while run < 2
  let tclose = 1000u + closings[run]
  let tafter = tclose + 0.1u
  let tread = 1000u + readings[run]
  let tend = tclose + 500u
  let tstop = tend + 1u
  let closed = tapclosed[run]
  let delay = 1e6 * closings[run]
  set tclose = "$&tclose"
  set tafter = "$&tafter"
  set tread = "$&tread"
  set tend = "$&tend"
  set tstop = "$&tstop"
  set closed = "$&closed"
  set delay = "$&delay"
  foreach level 0 1.2
    alter @vrelay[pwl] = [ 0 0 $tclose 0 $tafter 1 ]
    alter vcable dc = $level
    tran 0.1u $tstop 0 1u
    if v(xdut.xreg.bias_ok)[length(time)-1] < okmin
      echo "function: bias block not alive in the late-meter run"
      quit 1
    end
    let tapon = -1
    let lo = -1
    let hi = -1
    let bus = -1
    let node = -1
    * tap as the relay closes, VOUT from code 10 on, the meter's reading
    meas tran tapon find v(xdut.xreg.fb_tap) at=$tclose
    meas tran lo min v(vout) from=1000u to=$tend
    meas tran hi max v(vout) from=1000u to=$tend
    meas tran bus find v(atb) at=$tread
    meas tran node find v(xdut.xreg.vfb) at=$tread
    if tapon < 0 or lo < 0 or hi < 0 or bus < 0 or node < 0
      echo "function: no late-meter reading"
      quit 1
    end
    if abs((tapon > half) - $closed) > 0.5
      echo "function: feedback tap not in the intended state as the relay closes $delay us into code 10"
      quit 1
    end
    let dev = 1e3 * max(abs(lo - target), abs(hi - target))
    let err = 1e3 * abs(bus - node)
    echo "relay $delay us into code 10, cable at $level V: vout $&lo to $&hi V, off by $&dev mV, reading off by $&err mV"
    if dev > devs[run]
      let devs[run] = dev
    end
    if err > reads[run]
      let reads[run] = err
    end
  end
  let run = run + 1
end
let dev = devs[0]
let err = reads[0]
echo "late_dev_mv = $&dev"
echo "late_read_mv = $&err"
let dev = devs[1]
let err = reads[1]
echo "relay_dev_mv = $&dev"
echo "relay_read_mv = $&err"
.endc
.end
