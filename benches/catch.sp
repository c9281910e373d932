overshoot catch at no load in regulation, from a settled transient
.include spice/ldo_top.spice
.include benches/supply.inc
.include benches/pins_low.inc

xdut vin 0 0 vout vref atb tm_fb tm_out tm_load ldo_top
resr vout vcap {esr_lo}
cout vcap 0 {cout}

.csparam okmin={0.9*vdd}

.control
set num_threads=1
save v(vout) v(xdut.xreg.bias_ok) v(xdut.xreg.xcatch.drive) @m.xdut.xreg.xcatch.xsink.msky130_fd_pr__nfet_01v8[id] @m.xdut.xreg.xcatch.xref_diode.msky130_fd_pr__pfet_01v8[id] @m.xdut.xreg.xcatch.xref_source.msky130_fd_pr__pfet_01v8[id]
tran 1u 400u 0 2u
if vecmin(v(xdut.xreg.bias_ok)) < okmin
  echo "catch: bias block not alive"
  quit 1
end
* IDLE
let sinkpeak = -999
let sinkfloor = 999
let refdiode = 999
let refsource = 999
let drivepeak = -999
meas tran sinkpeak max @m.xdut.xreg.xcatch.xsink.msky130_fd_pr__nfet_01v8[id] from=300u to=400u
meas tran sinkfloor min @m.xdut.xreg.xcatch.xsink.msky130_fd_pr__nfet_01v8[id] from=300u to=400u
meas tran refdiode avg @m.xdut.xreg.xcatch.xref_diode.msky130_fd_pr__pfet_01v8[id] from=300u to=400u
meas tran refsource avg @m.xdut.xreg.xcatch.xref_source.msky130_fd_pr__pfet_01v8[id] from=300u to=400u
meas tran drivepeak max v(xdut.xreg.xcatch.drive) from=300u to=400u
if sinkpeak < -900 or sinkfloor > 900 or refdiode > 900 or refsource > 900 or drivepeak < -900
  echo "catch: measure failed"
  quit 1
end
let idle = 1e6 * max(abs(sinkpeak), abs(sinkfloor))
let standing = 1e6 * (abs(refdiode) + abs(refsource))
echo "idle_ua = $&idle"
echo "standing_ua = $&standing"
echo "drive_peak_v = $&drivepeak"
* END OF IDLE
.endc
.end
