load sweep from iload_lo to iload_hi: DC error and load regulation
.include spice/ldo_top.spice
.include benches/supply.inc
.include benches/pins_low.inc


.csparam okmin={0.9*vdd}
xdut vin 0 0 vout vref atb tm_fb tm_out tm_load ldo_top
resr vout vcap {esr_lo}
cout vcap 0 {cout}

* LOAD: iload_lo plus a swept share of the range
iload0 vout 0 {iload_lo}
gload vout 0 share 0 {iload_hi-iload_lo}
vshare share 0 0
vspan span 0 {iload_hi-iload_lo}
* light loads below iload_lo, swept on their own with iload0 off
ilight vout 0 0
.csparam lightmax={iload_lo}

.control
set num_threads=1
dc vshare 0 1 0.02
let oklow = vecmin(v(xdut.xreg.bias_ok))
if oklow < okmin
  echo "dc: bias block not alive"
  quit 1
end
let target = 2*v(vref_src)
let err = 100*abs(v(vout) - target)/target
let errmax = vecmax(err)
let vfirst = v(vout)[0]
let vlast = v(vout)[length(v(vout))-1]
let reg = 1000*(vfirst - vlast)/v(span)[0]
echo "error_pct = $&errmax"
echo "load_reg_mv_per_a = $&reg"
echo "vout_lo_v = $&vfirst"
echo "vout_hi_v = $&vlast"
set errloaded = "$&errmax"

* FROM NO LOAD
alter iload0 dc = 0
let lightstep = lightmax/10
dc ilight 0 $&lightmax $&lightstep
let oklow = vecmin(v(xdut.xreg.bias_ok))
if oklow < okmin
  echo "dc: bias block not alive at light load"
  quit 1
end
if length(v(vout)) < 11
  echo "dc: light-load sweep incomplete"
  quit 1
end
let target = 2*v(vref_src)
let err = 100*abs(v(vout) - target)/target
let errlight = vecmax(err)
let vnoload = v(vout)[0]
let errnoload = max($errloaded, errlight)
echo "error_light_pct = $&errlight"
echo "error_noload_pct = $&errnoload"
echo "vout_noload_v = $&vnoload"
.endc
.end
