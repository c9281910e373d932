* Regulator with its sense input on a port of its own (vsense), so the stability bench can open the loop at the sense wire
.subckt ldo_reg vin vss vout vsense vref atb tm_fb tm_out tm_load

* BLOCKS
xbias vin vss ibn_ea ibp_load bias_ok ldo_bias
xcore vdiv vss vref vfb tail dref dfb ldo_core
xea vin vss ibn_ea tail dref dfb ea_out ldo_ea
xbuf vin vss ea_out gate ldo_buf
xpass vin_pass gate vpass ldo_pass
xctrl vin vss tm_fb tm_out tm_load bias_ok fb_tap out_tap load_on ldo_test_ctrl
xtest vin vss vtap vload vfb atb tm_fb tm_out tm_load fb_tap out_tap load_on ibp_load ldo_test

* FORCE WIRES
* pass source and drain straps, 8 mm of device on wide met3 and met4
rw_vin vin vin_pass 0.02
rw_pass vpass vout 0.02
* internal load strap to the pin, 20 mA
rw_load vload vout 0.1

* SENSE WIRES
* divider top and VOUT tap meet at the pin and carry no load current
rw_div vdiv vsense 1
rw_tap vtap vsense 2

* NET CAPACITANCE
* gate strap across the pass array
cw_gate gate vss 0.4p
cw_ea ea_out vss 15f
cw_vfb vfb vss 20f
cw_dref dref vss 10f
cw_dfb dfb vss 10f
cw_tail tail vss 10f
cw_atb atb vss 0.5p
.ends ldo_reg
