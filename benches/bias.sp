bias block: power-up ramp, settled outputs and bias_ok

* SUPPLY
vsup sup 0 dc {vdd} pwl(0 0 100u {vdd})
rsup sup vin 10
* vpin reads the block's own supply current, which includes the 1 uA that leaves through ibp_load
vpin vin vdut 0
vhalf half 0 {vdd/2}

* BLOCK AND NEXT-STAGE LOADS
* REFERENCE
vreference reference 0 {vref}
rreference reference vref {rref}

xdut vdut 0 vref ibn_ea ibp_load bias_ok hold ibn_rev ldo_bias
vea vin ea_diode 0
xmea ibn_ea ibn_ea ea_diode ea_diode sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vload load_diode 0 0
xmload ibp_load ibp_load load_diode load_diode sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cok bias_ok 0 5f
* the reverse comparator's unit current into a diode
xmrev ibn_rev ibn_rev vin vin sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the gain stage's hold device on ea_out
xhold_pull ea_hold hold 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
rea_hold vin ea_hold 1meg

.control
set num_threads=1
save vin half bias_ok vpin#branch vea#branch vload#branch

* OPERATING POINT AT THE FULL SUPPLY
* The pwl source sits at its dc value here, so the core must come up without the ramp.
op
let i_op_ua = vea#branch*1e6
echo "i_op_ua = $&i_op_ua"
if i_op_ua < 0.5
  echo "bias core dead at the operating point"
  quit 1
end

* POWER-UP RAMP
tran 0.1u 300u
meas tran i_ea avg vea#branch from=280u to=300u
meas tran i_load avg vload#branch from=280u to=300u
meas tran i_q avg vpin#branch from=280u to=300u
meas tran ok_avg avg v(bias_ok) from=280u to=300u
meas tran vin_end avg v(vin) from=280u to=300u
if i_load < 0.25u
  echo "bias core did not start on the ramp"
  quit 1
end
let i_quarter = i_load/4
* bias_ok must stay low until the core has reached a quarter of its final current, and stay high after it rises
meas tran t_core when vload#branch=$&i_quarter rise=1
meas tran t_ok when v(bias_ok)=v(half) rise=1
meas tran ok_pre max v(bias_ok) from=0 to=$&t_core
let ok_ratio = v(bias_ok)/(v(vin) + 1u)
let t_settled = t_ok + 1u
meas tran ok_after min ok_ratio from=$&t_settled to=300u

let i_ea_ua = i_ea*1e6
let i_load_ua = i_load*1e6
let iq_ua = i_q*1e6
let start_us = t_ok*1e6
let core_us = t_core*1e6
let ok_level = ok_avg/vin_end
let ok_pre_v = ok_pre
let ok_hold = ok_after
echo "i_ea_ua = $&i_ea_ua"
echo "i_load_ua = $&i_load_ua"
echo "iq_ua = $&iq_ua"
echo "core_us = $&core_us"
echo "start_us = $&start_us"
echo "ok_level = $&ok_level"
echo "ok_pre_v = $&ok_pre_v"
echo "ok_hold = $&ok_hold"
.endc
.end
