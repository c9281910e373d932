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
* The pfet sits in a well of its own, switched to vsense while the tap is on and to vin while it is off.
* With its well at vin the body effect left the pfet 65 mV below threshold at sf, 1.98 V and -40 C
* (11.3 kOhm). Off, the well is back at vin, so the bus may sit at either rail without forward bias.
xoutn vsense out_on atb vss sky130_fd_pr__nfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutp vsense out_off atb out_well sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
* well switches, long so that the one to vsense leaks little into the sense line when off
xwellon out_well out_off vsense vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwelloff out_well out_on vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BUS PRECHARGE
* Closing the feedback tap onto a bus at 0 V drew 60 pC out of vfb and lifted VOUT by 250 mV for 2 ms.
* Before the tap closes, a coarse 2:1 divider on the force wire brings the bus to about 0.6 V, within
* a few mV, so the tap then moves almost no charge. It draws 6 uA only while selected.
xpretop vforce pre_mid vss sky130_fd_pr__res_high_po_0p35 l=100
xprebottom pre_mid pre_low vss sky130_fd_pr__res_high_po_0p35 l=100
xpreswitch pre_low pre_tap vss_load vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpregate pre_mid pre_tap atb vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FEEDBACK TAP DELAY
* The tap closes some 110 to 260 us after code 10 is selected (testblk over the corners and the
* process crossings) and opens at once when it is left. Until then
* the bus is precharged, so the tap never closes onto a bus left at 0 V or at VOUT, and a glitch
* through code 10 closes nothing. Because the selection waits for bias_ok, the same delay covers a
* tester that holds tm_fb through power-up: VOUT has settled before the tap closes.
* Two equal RC sections, each 26 poly units into two 9.8 pF MIM units, follow each other. The first
* charges from fb_sel until its inverter trips at k of vin, after tau ln(1/(1-k)), and the second
* discharges from vin until an equal inverter trips, after tau ln(1/k). The sum, tau ln(1/(k(1-k))),
* is flat in k near a half, so the inverters' threshold drops out. One section into the and2 alone
* spread the delay 3.1 to 1 over the process crossings, mostly through that threshold.
* minimum inverter for the reset gates, which empty or fill 20 pF in under 0.2 us
xselinvn sel_off fb_sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselinvp sel_off fb_sel vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first section, charging
xrise01 fb_sel rise01 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise02 rise01 rise02 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise03 rise02 rise03 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise04 rise03 rise04 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise05 rise04 rise05 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise06 rise05 rise06 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise07 rise06 rise07 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise08 rise07 rise08 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise09 rise08 rise09 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise10 rise09 rise10 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise11 rise10 rise11 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise12 rise11 rise12 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise13 rise12 rise13 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise14 rise13 rise14 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise15 rise14 rise15 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise16 rise15 rise16 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise17 rise16 rise17 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise18 rise17 rise18 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise19 rise18 rise19 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise20 rise19 rise20 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise21 rise20 rise21 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise22 rise21 rise22 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise23 rise22 rise23 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise24 rise23 rise24 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise25 rise24 rise25 vss sky130_fd_pr__res_high_po_0p35 l=200
xrise26 rise25 delay_rise vss sky130_fd_pr__res_high_po_0p35 l=200
xcrise1 delay_rise vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcrise2 delay_rise vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xriseclear delay_rise sel_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* threshold inverters, equal and 2 um long, so the slow inputs draw at most a few uA through them
xrisetripn rise_done_n delay_rise vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrisetripp rise_done_n delay_rise vin vin sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfalltripn fb_done delay_fall vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfalltripp fb_done delay_fall vin vin sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second section, discharging
xfall01 rise_done_n fall01 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall02 fall01 fall02 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall03 fall02 fall03 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall04 fall03 fall04 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall05 fall04 fall05 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall06 fall05 fall06 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall07 fall06 fall07 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall08 fall07 fall08 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall09 fall08 fall09 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall10 fall09 fall10 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall11 fall10 fall11 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall12 fall11 fall12 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall13 fall12 fall13 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall14 fall13 fall14 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall15 fall14 fall15 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall16 fall15 fall16 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall17 fall16 fall17 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall18 fall17 fall18 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall19 fall18 fall19 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall20 fall19 fall20 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall21 fall20 fall21 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall22 fall21 fall22 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall23 fall22 fall23 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall24 fall23 fall24 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall25 fall24 fall25 vss sky130_fd_pr__res_high_po_0p35 l=200
xfall26 fall25 delay_fall vss sky130_fd_pr__res_high_po_0p35 l=200
xcfall1 delay_fall vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcfall2 delay_fall vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xfallclear delay_fall fb_sel vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
