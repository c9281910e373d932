every way into code 10 that a tester can take
.include spice/ldo_top.spice

* SUPPLY RAMP, REFERENCE, TESTER
vvin vin_src 0 pwl(0 0 100u {vdd})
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
* 0-600 us      code 10 held through power-up
* 650-800 us    code 01, the bus charged to VOUT
* 800-1250 us   straight to code 10, tm_fb leading tm_out by 200 ns, so 11 for 200 ns
* 1300-1400 us  code 01, then 00 for 1 us, then 10 to 1850 us
* 1850-2300 us  code 11 for 10 us only, then 10
vtmfb fb_src 0 pwl(0 {vdd} 600u {vdd} 600.1u 0 800u 0 800.1u {vdd} 1250u {vdd} 1250.1u 0 1401u 0 1401.1u {vdd} 2300u {vdd} 2300.1u 0)
vtmout out_src 0 pwl(0 0 650u 0 650.1u {vdd} 800.2u {vdd} 800.3u 0 1300u 0 1300.1u {vdd} 1400u {vdd} 1400.1u 0 1850u 0 1850.1u {vdd} 1860u {vdd} 1860.1u 0)
rtmfb fb_src tm_fb 1k
rtmout out_src tm_out 1k
rtmload tm_load 0 1k

.csparam target={2*vref}
.csparam okmin={0.9*vdd}
.csparam half={0.5*vdd}

.control
set num_threads=1
tran 0.1u 2.35m 0 1u
if v(xdut.xreg.bias_ok)[length(time)-1] < okmin
  echo "testseq: bias block not alive at the end"
  quit 1
end

* VOUT FROM START-UP SETTLED, BEFORE THE FIRST CLOSING, TO THE END
let seqlo = -1
let seqhi = -1
meas tran seqlo min v(vout) from=150u to=2.35m
meas tran seqhi max v(vout) from=150u to=2.35m
if seqlo < 0
  echo "testseq: no VOUT reading"
  quit 1
end
let dev = 1e3 * max(abs(seqlo - target), abs(seqhi - target))
echo "seq_dev_mv = $&dev"

* TESTER'S READINGS, ABOUT 400 US INTO EACH CODE 10
let worst = 0
foreach tread 550u 1240u 1840u 2290u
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
