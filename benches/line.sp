line regulation and line transient from 1.62 to 1.98 V, dropout at iload_hi
.include spice/ldo_top.spice
.include benches/pins_low.inc

* SUPPLY, REFERENCE, TESTER
* VIN is set by the rows, not by the corner: 1.62 V with a 1 us edge to 1.98 V at 20 us and
* back at 420 us for the transient, swept for the DC runs.
vvin vin_src 0 dc 1.62 pwl(0 1.62 20u 1.62 21u 1.98 420u 1.98 421u 1.62)
rvin vin_src vin 0.05
vvref vref_src 0 {vref}
rref vref_src vref {rref}
rtester atb 0 {rtester}

xdut vin 0 0 vout vref atb tm_fb tm_out tm_load ldo_top
resr vout vcap {esr_hi}
cout vcap 0 {cout}
iload vout 0 {iload_lo}

.csparam target={2*vref}
.csparam load_lo={iload_lo}
.csparam load_hi={iload_hi}
.csparam esr_high={esr_hi}
.csparam esr_low={esr_lo}

.control
set num_threads=1
save vin_src vin vout xdut.xreg.bias_ok

* CONDITIONS
* These vectors are made before the first analysis so that they outlive every run.
let loads = vector(2)
let loads[0] = load_lo
let loads[1] = load_hi
let esrs = vector(2)
let esrs[0] = esr_high
let esrs[1] = esr_low
let regs = vector(2)
let excursions = vector(4)
let load = 0
let esr = 0
let k = 0

* DC RUNS AT EACH LOAD
while k < 2
  let load = loads[k]
  alter iload dc = load
  dc vvin 1.62 1.98 0.02
  let okmargin = v(xdut.xreg.bias_ok) - 0.9*v(vin)
  if vecmin(okmargin) < 0
    echo "line: bias block not alive in the DC sweep at $&load A"
    quit 1
  end

  * LINE REGULATION
  let last = length(v(vout)) - 1
  let span = v(vin_src)[last] - v(vin_src)[0]
  if span < 0.3
    echo "line: the DC sweep does not span the supply range"
    quit 1
  end
  let reg = 1e3*(v(vout)[last] - v(vout)[0])/span
  let regs[k] = reg
  echo "line regulation at $&load A: $&reg mV/V"
  * END OF LINE REGULATION

  let k = k + 1
end

* TRANSIENT RUNS AT EACH LOAD AND ESR
let k = 0
while k < 4
  let load = loads[floor(k/2)]
  let esr = esrs[k - 2*floor(k/2)]
  alter iload dc = load
  alter resr = esr
  tran 0.1u 820u 0 1u
  if vecmin(v(xdut.xreg.bias_ok)) < 0.9*1.62
    echo "line: bias block not alive in the transient at $&load A"
    quit 1
  end

  * LINE TRANSIENT
  * Each edge is judged against the level VOUT settled at before it. A settled level is taken as
  * flat within 0.2 mV over the last 20 us before the edge and before the end of the run.
  let offset = v(vout) - target
  let before_up = -1e30
  let before_down = -1e30
  let ripple_up = -1e30
  let ripple_down = -1e30
  let ripple_end = -1e30
  let up_high = -1e30
  let up_low = -1e30
  let down_high = -1e30
  let down_low = -1e30
  meas tran before_up avg offset from=10u to=20u
  meas tran ripple_up pp offset from=0 to=20u
  meas tran before_down avg offset from=400u to=420u
  meas tran ripple_down pp offset from=400u to=420u
  meas tran ripple_end pp offset from=800u to=820u
  meas tran up_high max offset from=20u to=420u
  meas tran up_low min offset from=20u to=420u
  meas tran down_high max offset from=420u to=820u
  meas tran down_low min offset from=420u to=820u
  if before_up < -1e29 or before_down < -1e29 or up_high < -1e29 or up_low < -1e29 or down_high < -1e29 or down_low < -1e29
    echo "line: no VOUT reading in the transient"
    quit 1
  end
  if ripple_up < -1e29 or ripple_down < -1e29 or ripple_end < -1e29
    echo "line: no settling reading in the transient"
    quit 1
  end
  if ripple_up > 0.2m or ripple_down > 0.2m or ripple_end > 0.2m
    echo "line: VOUT not settled before an edge or at the end"
    quit 1
  end
  let excursion = 1e3*max(max(abs(up_high - before_up), abs(up_low - before_up)), max(abs(down_high - before_down), abs(down_low - before_down)))
  let excursions[k] = excursion
  echo "line transient at $&load A, $&esr Ohm: $&excursion mV"
  * END OF LINE TRANSIENT

  let k = k + 1
end

* DROPOUT
* VIN is swept downward from 1.98 V so that each point starts from the regulating state above it.
alter iload dc = load_hi
dc vvin 1.98 1.1 -0.005
if v(xdut.xreg.bias_ok)[0] < 0.9*v(vin)[0]
  echo "line: bias block not alive at the top of the dropout sweep"
  quit 1
end

* DROPOUT POINT
let limit = 0.985*v(vout)[0]
let headroom = 1e3*(v(vin) - v(vout))
let dropout = -1e30
let dropout_headroom = -1e30
meas dc dropout find v(vin) when v(vout)=limit cross=1
meas dc dropout_headroom find headroom when v(vout)=limit cross=1
if dropout < -1e29 or dropout_headroom < -1e29
  echo "line: VOUT does not fall 1.5 % below its regulated level in the sweep"
  quit 1
end
* END OF DROPOUT POINT

* The supply monitor turns the output off near 1.5 V, above the pass's own dropout, so bias_ok is
* already falling there. Its level is printed as a share of VIN, which tells the two causes apart.
let okdrop = -1e30
meas dc okdrop find v(xdut.xreg.bias_ok) when v(vout)=limit cross=1
if okdrop < -1e29
  echo "line: no bias_ok reading at the dropout point"
  quit 1
end
let okshare = okdrop/dropout
echo "dropout_bias_ok_frac = $&okshare"

* FIGURES
let reg = regs[0]
echo "line_reg_lo_mv_per_v = $&reg"
let reg = regs[1]
echo "line_reg_hi_mv_per_v = $&reg"
let reg = vecmax(abs(regs))
echo "line_reg_mv_per_v = $&reg"
let excursion = vecmax(excursions)
echo "line_tran_mv = $&excursion"
echo "dropout_v = $&dropout"
echo "dropout_mv = $&dropout_headroom"
* END OF FIGURES
.endc
.end
