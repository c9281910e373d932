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
* A probe of a device that is not there reads zero in a meas, so each current is copied first and its length checked.
let sink = -999
let diode = -999
let source = -999
let sink = @m.xdut.xreg.xcatch.xsink.msky130_fd_pr__nfet_01v8[id]
let diode = @m.xdut.xreg.xcatch.xref_diode.msky130_fd_pr__pfet_01v8[id]
let source = @m.xdut.xreg.xcatch.xref_source.msky130_fd_pr__pfet_01v8[id]
if length(sink) < 2 or length(diode) < 2 or length(source) < 2
  echo "catch: no device current"
  quit 1
end
let sinkpeak = -999
let sinkfloor = 999
let refdiode = 999
let refsource = 999
let drivepeak = -999
meas tran sinkpeak max sink from=300u to=400u
meas tran sinkfloor min sink from=300u to=400u
meas tran refdiode avg diode from=300u to=400u
meas tran refsource avg source from=300u to=400u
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
