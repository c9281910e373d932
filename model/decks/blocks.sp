error and noise model: gain stage, divider, buffer, pass and test-block leakage, opened at the sense node
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/supply.inc
.include @ROOT@/benches/pins_low.inc

* BLOCKS
* Instantiated in the order of ldo_reg with no kit device ahead of them. ngspice draws each device's
* mismatch in netlist order, so every device here draws what it draws in the regulator.
xbias vin 0 vref ibn_ea ibp_load bias_ok bias_hold ibn_rev ldo_bias
xcore vdiv 0 vref vfb tail dref dfb ldo_core
xea vin 0 ibn_ea bias_hold track tail dref dfb ea_out ldo_ea
xbuf vin 0 ea_out gate track drain bias_hold ibn_rev rev ldo_buf
xpass vin_pass gate drain ldo_pass
xctrl vin 0 tm_fb tm_out tm_load bias_ok fb_done fb_sel fb_tap out_tap pre_tap load_on ldo_test_ctrl
xtest vin 0 0 vsense drain vfb_test atb tm_fb tm_out tm_load fb_sel fb_done fb_tap out_tap pre_tap load_on ibp_load ldo_test

* METERS AND STRAP
vdiv_meter vsense vdiv 0
vleak_meter vfb_test vfb 0
rw_vin vin vin_pass 0.02

* OUTPUT
* The pass drain is held at the nominal output, and vdrain reads its current.
vdrain drain 0 dc {2*vref} ac 0

* LOOP
* vsense follows ea_out through a 1e9 s filter, so the loop sets the operating point
* (ea_out = vsense - level) and is open for every ac run. The filter hangs on a buffer,
* because 1 GOhm on ea_out itself takes a fifth of the stage's gain in the ac runs.
eprobe probe 0 ea_out 0 1
rhold probe hold 1e9
chold hold 0 1
esense sense_drive level hold 0 1
vsense_ac vsense sense_drive dc 0 ac 0
vlevel level 0 0.6

.csparam okmin={0.9*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* MID-RANGE POINT
op
if v(bias_ok) < okmin
  echo "model: bias block not alive in the block deck (bias_ok $&v(bias_ok) V)"
  quit 1
end
if abs(v(ea_out) - 0.6) > 0.05
  echo "model: gain stage not at its mid-range operating point (ea_out $&v(ea_out) V)"
  quit 1
end
let vos_mid = v(vfb) - v(vref)
let i_upper = i(vdiv_meter)
let i_leak = i(vleak_meter)
let r_upper = (v(vdiv) - v(vfb))/i_upper
let r_lower = v(vfb)/(i_upper + i_leak)
let ratio_error = (r_upper/r_lower - 1)/2
echo "ea_mid_v = $&v(ea_out)"
echo "vos_mid_v = $&vos_mid"
echo "r_upper_ohm = $&r_upper"
echo "r_lower_ohm = $&r_lower"
echo "ratio_error = $&ratio_error"
echo "leak_a_mid = $&i_leak"

* The mismatch sweep reads the mid-range point alone and stops here.
@MIDRANGE_ONLY@

* The pass device carries the load and the divider current. Each analysis opens a plot of its
* own and hides the vectors of the last, so whatever outlives one is kept in a variable.
let target_lo = @ILOAD_LO@ + i_upper
let target_hi = @ILOAD_HI@ + i_upper
set target_lo = "$&target_lo"
set target_hi = "$&target_hi"
set i_upper = "$&i_upper"

* LOAD ENDS
* Bisection on the level: a higher level sets ea_out lower and cuts the pass current.
* 20 steps leave 1.2 uV of level. With the gate floor the replica carries only part of the
* transconductor's current at 1 mA, and the 20 uV of 16 steps moved the pass current by up to 0.2 %.
set load = lo
foreach target $target_lo $target_hi
  set level_low = -0.3
  set level_high = 1.0
  repeat 20
    let level_try = ($level_low + $level_high)/2
    set level_try = "$&level_try"
    alter vlevel dc = $level_try
    op
    if i(vdrain) > $target
      set level_low = $level_try
    else
      set level_high = $level_try
    end
  end
  set level_$load = $level_try
  if abs(i(vdrain)/$target - 1) > 1e-3
    echo "model: pass current does not reach $target A within the ea_out range"
    quit 1
  end
  if v(bias_ok) < okmin
    echo "model: bias block not alive at the $load load"
    quit 1
  end
  let vos = v(vfb) - v(vref)
  echo "vos_v_$load = $&vos"
  echo "vfb_v_$load = $&v(vfb)"
  echo "ea_v_$load = $&v(ea_out)"
  echo "ipass_a_$load = $&i(vdrain)"
  echo "leak_a_$load = $&i(vleak_meter)"

  * stage gain and pass current over ea_out, over the noise band, for the loop shape
  alter @vvref[acmag] = 1
  ac dec 20 10 100k
  let a_ea = v(ea_out)/(v(vref) - v(vfb))
  let a_ea_re = real(a_ea)
  let a_ea_im = imag(a_ea)
  let gm_loop = i(vdrain)/v(ea_out)
  let gm_loop_re = real(gm_loop)
  let gm_loop_im = imag(gm_loop)
  wrdata loop_$load a_ea_re a_ea_im gm_loop_re gm_loop_im
  alter @vvref[acmag] = 0
  set load = hi
end

* SWING POINTS
* Five levels from mid-range to the light load, for the stage's gain over that part of its swing
foreach point 0 1 2 3 4
  let level = 0.6 + $point*($level_lo - 0.6)/4
  set level = "$&level"
  alter vlevel dc = $level
  op
  echo "ea_v_s$point = $&v(ea_out)"
  alter @vvref[acmag] = 1
  ac lin 1 1m 1m
  let a_ea = mag(v(ea_out)/(v(vref) - v(vfb)))
  echo "a_ea_s$point = $&a_ea"
  alter @vvref[acmag] = 0
end

* LOAD POINTS
* Nine levels from the light to the heavy load, so ea_out is sampled evenly over its swing: the
* stage's gain peaks inside the swing, and the ends alone miss that.
foreach point 0 1 2 3 4 5 6 7 8
  let level = $level_lo + $point*($level_hi - $level_lo)/8
  set level = "$&level"
  alter vlevel dc = $level
  op
  if v(bias_ok) < okmin
    echo "model: bias block not alive at load point $point"
    quit 1
  end
  let iload = i(vdrain) - $i_upper
  echo "iload_a_p$point = $&iload"
  echo "ea_v_p$point = $&v(ea_out)"

  * stage gain, buffer gain and pass transconductance near DC
  alter @vvref[acmag] = 1
  ac lin 1 1m 1m
  let a_ea = mag(v(ea_out)/(v(vref) - v(vfb)))
  let a_buf = mag(v(gate)/v(ea_out))
  let gm_pass = mag(i(vdrain)/v(gate))
  echo "a_ea_p$point = $&a_ea"
  echo "a_buf_p$point = $&a_buf"
  echo "gm_pass_s_p$point = $&gm_pass"
  alter @vvref[acmag] = 0

  * conductance of the pass device and of whatever else hangs on its drain
  alter @vdrain[acmag] = 1
  ac lin 1 1m 1m
  let g_out = mag(i(vdrain))
  echo "g_out_s_p$point = $&g_out"
  alter @vdrain[acmag] = 0
end
echo "blocks_done = 1"
.endc
.end
