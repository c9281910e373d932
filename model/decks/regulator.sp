error and noise model: whole regulator, load sweep from iload_lo to iload_hi
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/ldo_top.spice
.include @ROOT@/benches/supply.inc
.include @ROOT@/benches/pins_low.inc

xdut vin 0 0 vout vref atb tm_fb tm_out tm_load ldo_top
resr vout vcap {esr_lo}
cout vcap 0 {cout}

* LOAD
iload0 vout 0 {iload_lo}
gload vout 0 share 0 {iload_hi-iload_lo}
vshare share 0 0

.csparam okmin={0.9*vdd}

.control
set num_threads=1
set numdgt=10
dc vshare 0 1 0.05
let oklow = vecmin(v(xdut.xreg.bias_ok))
if oklow < okmin
  echo "model: bias block not alive in the regulator (bias_ok $&oklow V)"
  quit 1
end
let vout = v(vout)
let error = vout - 2*v(vref_src)
let worst = vecmax(abs(error))
let offset = v(xdut.xreg.vfb) - v(vref)
let ea = v(xdut.xreg.ea_out)
let last = length(vout) - 1
let error_lo = error[0]
let error_hi = error[last]
let vos_lo = offset[0]
let vos_hi = offset[last]
let ea_lo = ea[0]
let ea_hi = ea[last]
echo "error_v_lo = $&error_lo"
echo "error_v_hi = $&error_hi"
echo "worst_error_v = $&worst"
echo "vos_v_lo = $&vos_lo"
echo "vos_v_hi = $&vos_hi"
echo "ea_v_lo = $&ea_lo"
echo "ea_v_hi = $&ea_hi"
.endc
.end
