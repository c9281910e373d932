loop gain by two injections at the sense wire, at no load, iload_lo and iload_hi with esr_lo
.include spice/ldo_reg.spice

* SUPPLY AND REFERENCE
vvin vin_src 0 {vdd}
rvin vin_src vin 0.05
vvref vref_src 0 {vref}
rref vref_src vref {rref}

* TEST PINS LOW, TESTER ON THE BUS
vtm tm_src 0 0
rtmfb tm_src tm_fb 1k
rtmout tm_src tm_out 1k
rtmload tm_src tm_load 1k
rtester atb 0 {rtester}

* LOOP OPENED BETWEEN THE PIN AND THE SENSE WIRE
xdut vin 0 0 vout vsense vref atb tm_fb tm_out tm_load ldo_reg
vinj vsense vout dc 0 ac 1
iinj 0 vout dc 0 ac 0

* OUTPUT CAPACITOR AND LOAD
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
let loads = vector(3)
let loads[0] = 0
let loads[1] = load1
let loads[2] = load2
let k = 0
let iset = 0
while k < 3
  let iset = loads[k]
  alter iload dc = iset
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  op
  if v(xdut.bias_ok) < okmin
    echo "loop: bias block not alive"
    quit 1
  end
  ac dec 20 1m 100meg
  let tv = -v(vout)/v(vsense)
  let tvr = real(tv)
  let tvi = imag(tv)
  wrdata loop_tv{$&k}.dat tvr tvi
  set tvplot = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 1m 100meg
  let i2 = -i(vinj)
  let ti = (1 - i2)/i2
  let tir = real(ti)
  let tii = imag(ti)
  let load = tir*0 + iset
  wrdata loop_ti{$&k}.dat tir tii load

  * Middlebrook's combination, for the printed crossover and margin
  let tvc = {$tvplot}.tv
  let gain = (tvc*ti - 1)/(tvc + ti + 2)
  let gain_db = db(gain)
  let gain_deg = 180 + 180/pi*cph(gain)
  let fc = -1
  let pm = -999
  meas ac fc when gain_db=0 fall=1
  meas ac pm find gain_deg when gain_db=0 fall=1
  if fc < 0 or pm < -900
    echo "loop: no crossover at $&iset A"
    quit 1
  end
  let fckhz = fc/1000
  let dcdb = gain_db[0]
  if k eq 0
    echo "fc_noload_khz = $&fckhz"
    echo "pm_noload_deg = $&pm"
    echo "dc_gain_noload_db = $&dcdb"
  end
  if k eq 1
    echo "fc_lo_khz = $&fckhz"
    echo "pm_lo_deg = $&pm"
    echo "dc_gain_lo_db = $&dcdb"
  end
  if k eq 2
    echo "fc_hi_khz = $&fckhz"
    echo "pm_hi_deg = $&pm"
    echo "dc_gain_hi_db = $&dcdb"
  end
  let k = k + 1
end
.endc
.end
