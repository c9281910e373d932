.subckt ldo_test vin vss vss_load vsense vforce vfb atb tm_fb tm_out tm_load fb_sel fb_done fb_tap out_tap pre_tap load_on ibp_load

* PIN PULL-DOWNS
* two 0.5 by 20 um devices in series, held on from vin, sink 0.9 to 3.3 uA from a pin at vin
* note that a single 0.42 by 20 um nfet has no operating point at ss and -40 C when its vds is 0
xpdfb1 tm_fb vin pdfb vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdfb2 pdfb vin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdout1 tm_out vin pdout vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdout2 pdout vin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdload1 tm_load vin pdload vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdload2 pdload vin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TAP DRIVERS
* minimum inverters, since the tap gates are static in every test mode
xfbinvn fb_off fb_tap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbinvp fb_off fb_tap vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbbufn fb_on fb_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbbufp fb_on fb_off vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutinvn out_off out_tap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutinvp out_off out_tap vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutbufn out_on out_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutbufp out_on out_off vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FEEDBACK TAP
* Both taps use the same gate. The nfet carries the 0.6 V tap (1.5 kOhm at worst), and the pfet the 1.2 V tap,
* where the nfet is cut off at 1.62 V (3.1 kOhm at worst). The pfet is 0.25 um long because at 0.15 um it
* leaks 48 nA/um with vsg at 0 at ff and 125 C, while from 0.35 um its threshold, raised by the well at vin,
* leaves too little overdrive at -40 C.
* 200 kOhm on the vfb side keeps the tester's bus capacitance out of the loop. Straight on vfb (60 kOhm)
* 100 pF made a pole near 25 kHz and left 29 deg at 50 mA; 100 kOhm left 50.4 deg at ff_hot and 1 mA;
* 200 kOhm caps the lag at 8 deg and adds 0.12 mV of error into the 1 GOhm tester
xfbiso1 vfb fbiso vss sky130_fd_pr__res_high_po_0p35 l=100
xfbiso2 fbiso vfb_tap vss sky130_fd_pr__res_high_po_0p35 l=100
xfbn vfb_tap fb_on atb vss sky130_fd_pr__nfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfbp vfb_tap fb_off atb vin sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58

* OUTPUT TAP
xoutn vsense out_on atb vss sky130_fd_pr__nfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutp vsense out_off atb vin sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58

* BUS PRECHARGE
* Closing the feedback tap onto a bus at 0 V drew 60 pC out of vfb and lifted VOUT by 250 mV for 2 ms.
* Before the tap closes, a coarse 2:1 divider on the force wire brings the bus to about 0.6 V, within
* a few mV, so the tap then moves almost no charge. It draws 6 uA only while selected.
xpretop vforce pre_mid vss sky130_fd_pr__res_high_po_0p35 l=100
xprebottom pre_mid pre_low vss sky130_fd_pr__res_high_po_0p35 l=100
xpreswitch pre_low pre_tap vss_load vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpregate pre_mid pre_tap atb vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FEEDBACK TAP DELAY
* The tap closes 115 to 220 us after code 10 is selected and opens at once when it is left. Until then
* the bus is precharged, so the tap never closes onto a bus left at 0 V or at VOUT, and a glitch
* through code 10 closes nothing. Because the selection waits for bias_ok, the same delay covers a
* tester that holds tm_fb through power-up: VOUT has settled before the tap closes. The delay is
* 35 units of the precharge divider's poly into four 9.8 pF MIM units, so it tracks the bus time
* constant over the corners. The and2 that closes the tap switches anywhere from 0.36 to 0.54 of vin,
* which spreads the delay over 3.1 to 1 across the process crossings; 27 units closed it after only
* 89 us at ff_cold.
* minimum inverter for the discharge gate, which empties the 39 pF in under 0.1 us
xselinvn sel_off fb_sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselinvp sel_off fb_sel vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdelay01 fb_sel delay01 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay02 delay01 delay02 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay03 delay02 delay03 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay04 delay03 delay04 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay05 delay04 delay05 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay06 delay05 delay06 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay07 delay06 delay07 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay08 delay07 delay08 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay09 delay08 delay09 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay10 delay09 delay10 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay11 delay10 delay11 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay12 delay11 delay12 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay13 delay12 delay13 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay14 delay13 delay14 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay15 delay14 delay15 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay16 delay15 delay16 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay17 delay16 delay17 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay18 delay17 delay18 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay19 delay18 delay19 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay20 delay19 delay20 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay21 delay20 delay21 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay22 delay21 delay22 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay23 delay22 delay23 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay24 delay23 delay24 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay25 delay24 delay25 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay26 delay25 delay26 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay27 delay26 delay27 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay28 delay27 delay28 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay29 delay28 delay29 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay30 delay29 delay30 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay31 delay30 delay31 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay32 delay31 delay32 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay33 delay32 delay33 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay34 delay33 delay34 vss sky130_fd_pr__res_high_po_0p35 l=200
xdelay35 delay34 fb_done vss sky130_fd_pr__res_high_po_0p35 l=200
xcdelay1 fb_done vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdelay2 fb_done vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdelay3 fb_done vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdelay4 fb_done vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xdischarge fb_done sel_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOAD SWITCH DRIVER
* second stage four times wider, for the 1.5 pF switch gate
xloadinvn load_off load_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadinvp load_off load_on vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadbufn load_gate load_off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadbufp load_gate load_off vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOAD REFERENCE TERMINATION
* The load is set by poly resistance, not by a mirror of the 1 uA sourced here, because that current
* moved by -24 to +43 % over the corners. The diode keeps the bias block's output branch in its normal state.
xrefdiode ibp_load ibp_load vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INTERNAL LOAD
* 36 strips of 2.15 kOhm make 60 Ohm with the switch, so 19.6 mA at 1.2 V, and carry 0.55 mA each,
* near the kit's preferred 100 uA per um of width. Note that m= on the kit resistor is dropped without
* a warning, so each strip is its own instance.
xload01 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload02 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload03 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload04 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload05 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload06 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload07 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload08 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload09 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload10 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload11 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload12 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload13 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload14 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload15 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload16 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload17 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload18 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload19 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload20 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload21 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload22 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload23 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload24 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload25 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload26 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload27 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload28 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload29 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload30 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload31 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload32 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload33 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload34 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload35 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4
xload36 vforce sink vss sky130_fd_pr__res_high_po_5p73 l=36.4

* LOAD SWITCH
* 640 um adds 1 to 3 Ohm and leaks 22 nA at ff and 125 C. Keep it at least 0.25 um long, because
* at 0.15 and 0.18 um the nfet near zero vds finds no plain Newton solution at ff and -40 C.
* Its source returns on vss_load, a ground pin of its own, so the 20 mA never flows in the quiet vss
* that the divider and the gain stage refer to.
xloadswitch sink load_gate vss_load vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=64

.ends ldo_test
