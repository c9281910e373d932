loop gain by two injections at the sense wire, with the package between the die and the output capacitor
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

* LOOP OPENED BETWEEN THE DIE'S VOUT AND THE SENSE WIRE
xdut vin 0 0 vout vsense vref atb tm_fb tm_out tm_load ldo_reg
vinj vsense vout dc 0 ac 1
iinj 0 vout dc 0 ac 0

* ON-DIE CAPACITANCE AND LOAD AT THE DIE PIN
cdie vout 0 200p
iload vout 0 {iload_lo}

* BOND AND TRACE TO THE OUTPUT CAPACITOR
rbond vout vbond 0.05
lbond vbond vpin 2n
resr vpin vcap {esr_lo}
cout vcap 0 {cout}

* CASE VALUES FROM THE CORNER
* on-die capacitance 0, 200 pF and 2 nF, each at iload_lo and iload_hi, each at esr_lo and esr_hi
.csparam load1={iload_lo}
.csparam load2={iload_hi}
.csparam esr1={esr_lo}
.csparam esr2={esr_hi}
.csparam okmin={0.9*vdd}
.csparam pinhigh={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
let cdies = vector(3)
let cdies[0] = 0
let cdies[1] = 200e-12
let cdies[2] = 2e-9
let loads = vector(2)
let loads[0] = load1
let loads[1] = load2
let esrs = vector(2)
let esrs[0] = esr1
let esrs[1] = esr2
let casecdie = vector(12)
let caseload = vector(12)
let caseesr = vector(12)
let k = 0
let ci = 0
while ci < 3
  let li = 0
  while li < 2
    let ei = 0
    while ei < 2
      let casecdie[k] = cdies[ci]
      let caseload[k] = loads[li]
      let caseesr[k] = esrs[ei]
      let k = k + 1
      let ei = ei + 1
    end
    let li = li + 1
  end
  let ci = ci + 1
end
let ncase = 0
let iset = 0
let rset = 0
let cset = 0

* the package resonates between 1 and 100 MHz, so the sweep takes 200 points a decade to
* catch a narrow peak of loop gain crossing 0 dB there
while ncase < 12
  let iset = caseload[ncase]
  let rset = caseesr[ncase]
  let cset = casecdie[ncase]
  alter iload dc = iset
  alter resr = rset
  alter cdie = cset
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  op
  if v(xdut.bias_ok) < okmin
    echo "stbpkg: bias block not alive"
    quit 1
  end
  if v(xdut.fb_tap) > 0.5 * pinhigh
    echo "stbpkg: feedback tap on in case $&ncase"
    quit 1
  end
  ac dec 200 1m 100meg
  let tv = -v(vout)/v(vsense)
  let tvr = real(tv)
  let tvi = imag(tv)
  wrdata stbpkg_tv{$&ncase}.dat tvr tvi
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 200 1m 100meg
  let i2 = -i(vinj)
  let ti = (1 - i2)/i2
  let tir = real(ti)
  let tii = imag(ti)
  let load = tir*0 + iset
  let esr = tir*0 + rset
  let ondie = tir*0 + cset
  wrdata stbpkg_ti{$&ncase}.dat tir tii load esr ondie
  let ncase = ncase + 1
end
.endc
.end
