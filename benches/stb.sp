loop gain by two injections at the sense wire, over load and ESR
.include spice/ldo_reg.spice

* SUPPLY AND REFERENCE
vvin vin_src 0 {vdd}
rvin vin_src vin 0.05
vvref vref_src 0 {vref}
rref vref_src vref {rref}

* TEST PINS LOW, TESTER ON THE BUS
vtm tm_src 0 0
vtmfb tmfb_src 0 0
rtmfb tmfb_src tm_fb 1k
rtmout tm_src tm_out 1k
rtmload tm_src tm_load 1k
rtester atb 0 {rtester}
* the tester's bus and cable, switched in for the feedback-tap cases; the datasheet states 100 pF
cbus atb 0 1f

* LOOP OPENED BETWEEN THE PIN AND THE SENSE WIRE
xdut vin 0 0 vout vsense vref atb tm_fb tm_out tm_load ldo_reg
vinj vsense vout dc 0 ac 1
iinj 0 vout dc 0 ac 0

* OUTPUT CAPACITOR AND LOAD
resr vout vcap {esr_lo}
cout vcap 0 {cout}
iload vout 0 {iload_lo}

* CASE VALUES FROM THE CORNER
* loads 0, 0.1 and 0.3 iload_lo, iload_lo, 0.1 iload_hi, 0.4 iload_hi, iload_hi; ESR esr_lo, esr_hi / 4, esr_hi
* cases 0 to 8 are the light loads below iload_lo; cases 21 and 22 have the feedback tap on into
* 100 pF, at iload_lo and iload_hi
.csparam load0={0.1*iload_lo}
.csparam loadmid={0.3*iload_lo}
.csparam load1={iload_lo}
.csparam load2={0.1*iload_hi}
.csparam load3={0.4*iload_hi}
.csparam load4={iload_hi}
.csparam esr1={esr_lo}
.csparam esr2={0.25*esr_hi}
.csparam esr3={esr_hi}
.csparam okmin={0.9*vdd}
.csparam pinhigh={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
let caseload = vector(23)
let caseesr = vector(23)
let casetap = vector(23)*0
let caselight = vector(23)*0
let loads = vector(7)
let esrs = vector(3)
let loads[0] = 0
let loads[1] = load0
let loads[2] = loadmid
let loads[3] = load1
let loads[4] = load2
let loads[5] = load3
let loads[6] = load4
let esrs[0] = esr1
let esrs[1] = esr2
let esrs[2] = esr3
let k = 0
let li = 0
while li < 7
  let ei = 0
  while ei < 3
    let caseload[k] = loads[li]
    let caseesr[k] = esrs[ei]
    if li < 3
      let caselight[k] = 1
    end
    let k = k + 1
    let ei = ei + 1
  end
  let li = li + 1
end
let caseload[21] = load1
let caseesr[21] = esr1
let casetap[21] = 1
let caseload[22] = load4
let caseesr[22] = esr1
let casetap[22] = 1
let ncase = 0
let iset = 0
let rset = 0
let lset = 0

let tset = 0
while ncase < 23
  let iset = caseload[ncase]
  let rset = caseesr[ncase]
  let tset = casetap[ncase]
  let lset = caselight[ncase]
  alter iload dc = iset
  alter resr = rset
  if tset > 0
    alter vtmfb dc = pinhigh
    alter cbus = 100e-12
  else
    alter vtmfb dc = 0
    alter cbus = 1e-15
  end
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  op
  if v(xdut.bias_ok) < okmin
    echo "stb: bias block not alive"
    quit 1
  end
  if v(xdut.fb_tap) > 0.5 * pinhigh
    let tapon = 1
  else
    let tapon = 0
  end
  if tapon ne tset
    echo "stb: feedback tap not in the state that case $&ncase asks for"
    quit 1
  end
  ac dec 20 1m 100meg
  let tv = -v(vout)/v(vsense)
  let tvr = real(tv)
  let tvi = imag(tv)
  wrdata stb_tv{$&ncase}.dat tvr tvi
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 1m 100meg
  let i2 = -i(vinj)
  let ti = (1 - i2)/i2
  let tir = real(ti)
  let tii = imag(ti)
  let load = tir*0 + iset
  let esr = tir*0 + rset
  let tap = tir*0 + tset
  let light = tir*0 + lset
  wrdata stb_ti{$&ncase}.dat tir tii load esr tap light
  let ncase = ncase + 1
end
.endc
.end
