test-bus readings of vfb and vout against the internal nodes
.include spice/ldo_top.spice

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vin 0.2

* REFERENCE THROUGH ITS SOURCE IMPEDANCE
vreference refsource 0 {vref}
rreference refsource vref {rref}

* OUTPUT CAPACITOR AND EXTERNAL LOAD
* the meter reads zero at a true operating point and shows a transient solution that has not settled
vcapmeter vout captop 0
cout captop esr {cout}
resr esr 0 {esr_lo}
iexternal vout 0 {iload_lo}

* TESTER INPUT ON THE BUS
rtester atb 0 {rtester}

* TEST PINS
vtmfb tmfb_drive 0 0
rtmfb tmfb_drive tm_fb 1k
vtmout tmout_drive 0 0
rtmout tmout_drive tm_out 1k
vtmload tmload_drive 0 0
rtmload tmload_drive tm_load 1k

* GROUND PINS
* bond wire and package of each ground pin to the tester's ground, where vref and the bus are read
rbond_vss vss_pin 0 0.05
rbond_vss_load vss_load_pin 0 0.05

xdut vin vss_pin vss_load_pin vout vref atb tm_fb tm_out tm_load ldo_top

.control
set num_threads=1
set ok = 1

* NORMAL MODE, LOAD OFF
op
let good = (v(xdut.xreg.bias_ok) gt 0.9 * v(vin)) * (abs(v(vout) - 2 * v(vref)) lt 0.05) * (abs(i(vcapmeter)) lt 1e-9)
let good = good * (v(xdut.xreg.fb_tap) lt 0.1 * v(vin))
let good = good * (v(xdut.xreg.out_tap) lt 0.1 * v(vin))
let good = good * (v(xdut.xreg.load_on) lt 0.1 * v(vin))
if good eq 0
  set ok = 0
end
let reading = v(vin)
set high = "$&reading"
let reading = (v(xdut.xreg.vfb) - v(vref)) * 1e6
set vfb_normal = "$&reading"
let reading = (v(vout) - 2 * v(vref)) * 1e6
set vout_normal_off = "$&reading"
let reading = -i(vsupply) * 1e3
set supply_off = "$&reading"

* FEEDBACK TAP
alter vtmfb dc = $high
op
let good = (v(xdut.xreg.bias_ok) gt 0.9 * v(vin)) * (abs(v(vout) - 2 * v(vref)) lt 0.05) * (abs(i(vcapmeter)) lt 1e-9)
let good = good * (v(xdut.xreg.fb_tap) gt 0.9 * v(vin))
let good = good * (v(xdut.xreg.out_tap) lt 0.1 * v(vin))
if good eq 0
  set ok = 0
end
let reading = (v(atb) - v(vref)) * 1e6
set vfb_bus = "$&reading"
alter vtmfb dc = 0

* OUTPUT TAP, LOAD OFF
alter vtmout dc = $high
op
let good = (v(xdut.xreg.bias_ok) gt 0.9 * v(vin)) * (abs(v(vout) - 2 * v(vref)) lt 0.05) * (abs(i(vcapmeter)) lt 1e-9)
let good = good * (v(xdut.xreg.out_tap) gt 0.9 * v(vin))
let good = good * (v(xdut.xreg.fb_tap) lt 0.1 * v(vin))
let good = good * (v(xdut.xreg.load_on) lt 0.1 * v(vin))
if good eq 0
  set ok = 0
end
let reading = (v(atb) - 2 * v(vref)) * 1e6
set vout_bus_off = "$&reading"

* OUTPUT TAP, LOAD ON
alter vtmload dc = $high
op
let good = (v(xdut.xreg.bias_ok) gt 0.9 * v(vin)) * (abs(v(vout) - 2 * v(vref)) lt 0.05) * (abs(i(vcapmeter)) lt 1e-9)
let good = good * (v(xdut.xreg.out_tap) gt 0.9 * v(vin))
let good = good * (v(xdut.xreg.load_on) gt 0.9 * v(vin))
if good eq 0
  set ok = 0
end
let reading = (v(atb) - 2 * v(vref)) * 1e6
set vout_bus_on = "$&reading"
alter vtmout dc = 0

* NORMAL MODE, LOAD ON
op
let good = (v(xdut.xreg.bias_ok) gt 0.9 * v(vin)) * (abs(v(vout) - 2 * v(vref)) lt 0.05) * (abs(i(vcapmeter)) lt 1e-9)
let good = good * (v(xdut.xreg.load_on) gt 0.9 * v(vin))
let good = good * (v(xdut.xreg.out_tap) lt 0.1 * v(vin))
if good eq 0
  set ok = 0
end
let reading = (v(vout) - 2 * v(vref)) * 1e6
set vout_normal_on = "$&reading"
let reading = -i(vsupply) * 1e3
set supply_on = "$&reading"

* INTERNAL LOAD, AS THE TESTER SEES IT
* the load current is the change in supply current, and the load regulation is read on the bus
* a load under 0.1 mA leaves no regulation to read: the load current is still printed and judged
let load = $supply_on - $supply_off
echo "load_ma = $&load"
let load_reg = 0
if load gt 0.1
  let load_reg = ($vout_bus_off - $vout_bus_on) / load
else
  echo "testbus: the internal load draws under 0.1 mA, so no load regulation can be read"
  set ok = 0
end

* ERRORS IN MV
* readings are kept in uV from a nearby level, because a value passed through a variable keeps only six digits
let fb_err = abs($vfb_bus - $vfb_normal) * 1e-3
let out_err = max(abs($vout_bus_off - $vout_normal_off), abs($vout_bus_on - $vout_normal_on)) * 1e-3
echo "readings in uV: vfb-vref normal $vfb_normal, bus $vfb_bus"
echo "readings in uV from 2 vref: vout normal $vout_normal_off, bus $vout_bus_off, with load normal $vout_normal_on, bus $vout_bus_on"
echo "supply current in mA: load off $supply_off, load on $supply_on"
if $ok eq 1
  echo "fb_err_mv = $&fb_err"
  echo "out_err_mv = $&out_err"
  echo "load_reg_mv_per_a = $&load_reg"
else
  echo "testbus: an operating point is not valid (bias_ok low, vout out of regulation, unsettled or wrong mode)"
  quit 1
end
.endc
.end
