* Regulator with its sense input on a port of its own (vsense), so the stability bench can open the loop at the sense wire
.subckt ldo_reg vin vss vss_load vout vsense vref atb tm_fb tm_out tm_load

* BLOCKS
xbias vin vssq vref ibn_ea ibp_load bias_ok hold ibn_rev ldo_bias
xcore vdiv vssq vref vfb tail dref dfb ldo_core
xea vin vssq ibn_ea hold track tail dref dfb ea_out ldo_ea
xbuf vin vssq ea_out gate track vpass hold ibn_rev rev ldo_buf
xpass vin_pass gate vpass ldo_pass
xctrl vin vssq tm_fb tm_out tm_load bias_ok fb_done fb_sel fb_tap out_tap pre_tap load_on ldo_test_ctrl
xtest vin vssq vload_gnd vtap vload vfb atb tm_fb tm_out tm_load fb_sel fb_done fb_tap out_tap pre_tap load_on ibp_load ldo_test

* FORCE WIRES
* pass source and drain straps, 8 mm of device on wide met3 and met4
rw_vin vin vin_pass 0.02
rw_pass vpass vout 0.02
* internal load strap to the pin, 20 mA
rw_load vload vout 0.1

* GROUND RETURNS
* quiet ground: divider bottom, gain stage, bias and buffer, under 0.3 mA in all, to the vss pin
rw_vss vssq vss 0.05
* internal load ground, 20 mA, to a pin of its own
rw_vss_load vload_gnd vss_load 0.05

* SENSE WIRES
* divider top and VOUT tap meet at the pin and carry no load current
rw_div vdiv vsense 1
rw_tap vtap vsense 2

* NET CAPACITANCE
* gate strap across the pass array
cw_gate gate vssq 0.4p
cw_ea ea_out vssq 15f
cw_atb atb vssq 0.5p
.ends ldo_reg
