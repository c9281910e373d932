error and noise model: input-referred noise of the gain stage, both inputs held by sources
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/pins_low.inc

* SUPPLY AND INPUTS
* The reference drives the pair directly and a source holds vfb, so neither rref nor the divider adds
* noise here. The model adds their thermal noise itself.
vvin vin_src 0 {vdd}
rvin vin_src vin 0.05
vvref vref 0 dc {vref} ac 0
rtester atb 0 {rtester}

* BLOCKS
* in the order of ldo_reg, as in the block deck
xbias vin 0 vref ibn_ea ibp_load bias_ok bias_hold ibn_rev ldo_bias
xcore vdiv 0 vref vfb tail dref dfb ldo_core
xea vin 0 ibn_ea bias_hold track tail dref dfb ea_out ldo_ea
xbuf vin 0 ea_out gate track drain bias_hold ibn_rev rev ldo_buf
xpass vin_pass gate drain ldo_pass
xctrl vin 0 tm_fb tm_out tm_load bias_ok fb_done fb_sel fb_tap out_tap pre_tap load_on ldo_test_ctrl
xtest vin 0 0 vdiv drain vfb atb tm_fb tm_out tm_load fb_sel fb_done fb_tap out_tap pre_tap load_on ibp_load ldo_test
rw_vin vin vin_pass 0.02
vdiv_drive vdiv 0 {2*vref}
vdrain drain 0 {2*vref}

* LOOP
* vfb = level + ea_out through a 1e9 s filter on a buffer: ea_out falls as vfb rises, so at DC ea_out
* settles at vfb - level, and at every frequency of the noise run vfb is a quiet source.
eprobe probe 0 ea_out 0 1
rhold probe hold 1e9
chold hold 0 1
vlevel level 0 @LEVEL_LO@
efb vfb level hold 0 1

.csparam okmin={0.9*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set load = lo
foreach level @LEVEL_LO@ @LEVEL_HI@
  alter vlevel dc = $level
  op
  if v(bias_ok) < okmin
    echo "model: bias block not alive in the noise deck (bias_ok $&v(bias_ok) V)"
    quit 1
  end
  echo "noise_ea_v_$load = $&v(ea_out)"
  echo "noise_ipass_a_$load = $&i(vdrain)"
  noise v(ea_out) vvref dec 20 10 100k
  setplot previous
  wrdata noise_$load inoise_spectrum
  set load = hi
end
.endc
.end
