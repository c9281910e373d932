whole regulator in one transient: power-up, iload_lo to iload_hi and back, then each test mode
.include spice/ldo_top.spice

* SUPPLY RAMP, REFERENCE, TESTER
vvin vin_src 0 pwl(0 0 100u {vdd})
rvin vin_src vin 0.05
vvref vref_src 0 {vref}
rref vref_src vref {rref}
rtester atb 0 {rtester}
* tester bus and cable, as the datasheet states
cbus atb 0 100p

xdut vin 0 0 vout vref atb tm_fb tm_out tm_load ldo_top
resr vout vcap {esr_lo}
cout vcap 0 {cout}

* LOAD: iload_lo as a resistor from power-up, the rest of iload_hi as a step
rload vout 0 {2*vref/iload_lo}
iload vout 0 pwl(0 0 400u 0 {400u+tedge} {iload_hi-iload_lo} 700u {iload_hi-iload_lo} {700u+tedge} 0)

* TEST PINS FROM THE TESTER THROUGH 1 KOHM, 100 NS EDGES
* fb tap 1000-1450 us (the bus precharged for its first 110 to 200 us), out tap 1450-1700 us,
* internal load 1700-2000 us
vtmfb fb_src 0 pwl(0 0 1000u 0 1000.1u {vdd} 1450u {vdd} 1450.1u 0)
vtmout out_src 0 pwl(0 0 1450u 0 1450.1u {vdd} 1700u {vdd} 1700.1u 0)
vtmload load_src 0 pwl(0 0 1700u 0 1700.1u {vdd} 2000u {vdd} 2000.1u 0)
rtmfb fb_src tm_fb 1k
rtmout out_src tm_out 1k
rtmload load_src tm_load 1k

.csparam target={2*vref}
.csparam okmin={0.9*vdd}

.control
set num_threads=1
tran 0.1u 2.2m 0 1u
if v(xdut.xreg.bias_ok)[length(time)-1] < okmin
  echo "function: bias block not alive at the end"
  quit 1
end
* settled windows: 1 mA, 50 mA, 1 mA, fb tap, out tap, internal load, normal again
let starts = vector(7)
let stops = vector(7)
let starts[0] = 350u
let starts[1] = 650u
let starts[2] = 950u
let starts[3] = 1350u
let starts[4] = 1650u
let starts[5] = 1950u
let starts[6] = 2150u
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
meas tran tmlo min v(vout) from=1000u to=1700u
meas tran tmhi max v(vout) from=1000u to=1700u
let dev = 1e3 * abs(tmlo - target)
if 1e3 * abs(tmhi - target) > dev
  let dev = 1e3 * abs(tmhi - target)
end
echo "tap_dev_mv = $&dev"

* TESTER'S READINGS, 400 US INTO CODE 10 AND 200 US INTO CODE 01
let fbread = -1
let vfbread = -1
meas tran fbread find v(atb) at=1400u
meas tran vfbread find v(xdut.xreg.vfb) at=1400u
let outread = -1
let voutread = -1
meas tran outread find v(atb) at=1650u
meas tran voutread find v(vout) at=1650u
if fbread < 0 or vfbread < 0 or outread < 0 or voutread < 0
  echo "function: no bus reading"
  quit 1
end
let err = 1e3 * abs(fbread - vfbread)
echo "fb_read_mv = $&err"
let err = 1e3 * abs(outread - voutread)
echo "out_read_mv = $&err"
.endc
.end
