VOUT against load from iload_lo to iload_hi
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
vlow low 0 {iload_lo}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
dc vshare 0 1 0.01
let oklow = vecmin(v(xdut.xreg.bias_ok))
if oklow < okmin
  echo "curve_load: bias block not alive"
  quit 1
end
let iload = v(low) + v(share)*v(span)
let vout = v(vout)
let vref2 = 2*v(vref_src)
wrdata load_vout.dat iload vout vref2
let vfirst = vout[0]
let vlast = vout[length(vout)-1]
echo "vout_lo_v = $&vfirst"
echo "vout_hi_v = $&vlast"
.endc
.end
