.subckt ldo_test_ctrl vin vss tm_fb tm_out tm_load bias_ok fb_done fb_sel fb_tap out_tap pre_tap load_on

* TAP SELECT
* code 11 selects neither tap, so vfb is never joined to vout on the bus
xsel tm_out tm_fb bias_ok vss vss vin vin fb_sel sky130_fd_sc_hd__and3b_1
xfb fb_sel fb_done vss vss vin vin fb_tap sky130_fd_sc_hd__and2_1
xout tm_fb tm_out bias_ok vss vss vin vin out_tap sky130_fd_sc_hd__and3b_1

* BUS PRECHARGE
* in code 11, and in code 10 until the test block's delay lets the feedback tap close
xpre fb_tap tm_fb bias_ok vss vss vin vin pre_tap sky130_fd_sc_hd__and3b_1

* LOAD ENABLE
xload tm_load bias_ok vss vss vin vin load_on sky130_fd_sc_hd__and2_1

.ends ldo_test_ctrl
