every way into code 10 that a tester can take
.include spice/ldo_top.spice

* SUPPLY RAMP, REFERENCE, TESTER
* 100 us ramp, then off at 2650 us and up again over 1 ms from 2800 us
vvin vin_src 0 dc {vdd} pwl(0 0 100u {vdd} 2650u {vdd} 2670u 0 2800u 0 3800u {vdd})
rvin vin_src vin 0.05
vvref vref_src 0 {vref}
rref vref_src vref {rref}
rtester atb 0 {rtester}
cbus atb 0 100p

xdut vin 0 0 vout vref atb tm_fb tm_out tm_load ldo_top
resr vout vcap {esr_lo}
cout vcap 0 {cout}
rload vout 0 {2*vref/iload_lo}

* TEST PINS THROUGH 1 KOHM, 100 NS EDGES
* 0-650 us      code 10 held through power-up
* 700-850 us    code 01, the bus charged to VOUT
* 850-1400 us   straight to code 10, tm_fb leading tm_out by 200 ns, so 11 for 200 ns
* 1450-1550 us  code 01, then 00 for 1 us, then 10 to 2100 us
* 2100-2650 us  code 11 for 10 us only, then 10
* 2650-4350 us  code 10 held through the supply going off and the slow ramp
vtmfb fb_src 0 pwl(0 {vdd} 650u {vdd} 650.1u 0 850u 0 850.1u {vdd} 1400u {vdd} 1400.1u 0 1551u 0 1551.1u {vdd})
vtmout out_src 0 pwl(0 0 700u 0 700.1u {vdd} 850.2u {vdd} 850.3u 0 1450u 0 1450.1u {vdd} 1550u {vdd} 1550.1u 0 2100u 0 2100.1u {vdd} 2110u {vdd} 2110.1u 0)
rtmfb fb_src tm_fb 1k
rtmout out_src tm_out 1k
rtmload tm_load 0 1k

.csparam target={2*vref}
.csparam okmin={0.9*vdd}
.csparam half={0.5*vdd}

.control
set num_threads=1
tran 0.1u 4.35m 0 1u
if v(xdut.xreg.bias_ok)[length(time)-1] < okmin
  echo "testseq: bias block not alive at the end"
  quit 1
end

* VOUT FROM START-UP SETTLED, BEFORE THE FIRST CLOSING, UNTIL THE SUPPLY GOES OFF, AND AFTER THE SLOW RAMP
let seqlo = -1
let seqhi = -1
let slowlo = -1
let slowhi = -1
meas tran seqlo min v(vout) from=150u to=2650u
meas tran seqhi max v(vout) from=150u to=2650u
meas tran slowlo min v(vout) from=3950u to=4350u
meas tran slowhi max v(vout) from=3950u to=4350u
if seqlo < 0 or slowlo < 0
  echo "testseq: no VOUT reading"
  quit 1
end
let dev = 1e3 * max(max(abs(seqlo - target), abs(seqhi - target)), max(abs(slowlo - target), abs(slowhi - target)))
echo "seq_dev_mv = $&dev"

* TESTER'S READINGS, 500 US AFTER CODE 10 IS SET OR VIN REACHES THE SUPPLY
let worst = 0
foreach tread 600u 1350u 2051u 2610u 4300u
  let tap = -1
  let bus = -1
  let node = -1
  meas tran tap find v(xdut.xreg.fb_tap) at=$tread
  meas tran bus find v(atb) at=$tread
  meas tran node find v(xdut.xreg.vfb) at=$tread
  if tap < half
    echo "testseq: feedback tap open at the reading at $tread"
    quit 1
  end
  if bus < 0 or node < 0
    echo "testseq: no bus reading at $tread"
    quit 1
  end
  let err = 1e3 * abs(bus - node)
  if err > worst
    let worst = err
  end
end
echo "seq_read_mv = $&worst"
.endc
.end
