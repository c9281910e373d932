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

xdut vin 0 vout vref atb tm_fb tm_out tm_load ldo_top

.control
set num_threads=1
dc vtmload 0 1.98 0.02
let ip = -i(vsupply)
print v(vout) i(vcapmeter) ip > sweep.txt
.endc
.end
