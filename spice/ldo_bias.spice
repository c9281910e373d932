.subckt ldo_bias vin vss vref ibn_ea ibp_load bias_ok hold ibn_rev

* BETA MULTIPLIER CORE
* 8/8 units sit in weak inversion at 1 uA, and the long channel keeps the DIBL of the 4x side small
xmn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* four units, so about n*Vt*ln(4) = 50 mV falls across rcore
xmn2a pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2b pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2c pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2d pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 51 kOhm: 1 uA per branch at tt
xrcore degen vss vss sky130_fd_pr__res_high_po_0p35 l=55
* 4/4 keeps Vsg near 1.2 V, which leaves the 4x side 0.3 V at ss_cold and 1.62 V
xmp1 ngate pgate vin vin sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 pgate pgate vin vin sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT MIRRORS
* two core units sink 2 uA from the gain stage
xmea1 ibn_ea ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmea2 ibn_ea ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one core unit sources 1 uA into the test block
xmload ibp_load pgate vin vin sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one core unit for the reverse comparator's hysteresis
xmrev ibn_rev ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* START-UP
* Three 0.42/20 devices in series give a weak pull-up on kick. Their gates sit on ngate, so they carry
* well under 0.1 uA once the core runs.
xmpull1 pull1 ngate vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpull2 pull2 ngate pull1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpull3 kick ngate pull2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* a core unit outsinks the pull-up many times over, so kick sits within a few mV of vss while running
xmsense kick ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1/1 drags pgate down while the core is off
xmkick pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS_OK COMPARATOR
* The copy of the unit current is weighed against two units over a copy of rcore. In weak inversion
* they balance at ln(2)/ln(4) of the nominal current, so compare rises above about half of it.
xmcmpp compare pgate vin vin sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcmpna compare ngate cmpdegen vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcmpnb compare ngate cmpdegen vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrcmp cmpdegen vss vss sky130_fd_pr__res_high_po_0p35 l=55
* minimum device: holds compare low while the start-up is active
xmclear compare kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* About 1 pF filters the start-up transient. While ngate is still charging, the copy carries that
* charge too and would flag half current a few microseconds early (seen at ff, 125 C, 1.62 V).
xccmp compare vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* SUPPLY MONITOR
* VIN over about 2.48 is weighed against vref, so bias_ok and the pass wait for VIN to pass 1.49 V. Below
* that the gain stage has too little headroom: on a 2 ms ramp it let VOUT follow VIN to 1.229 V at ff_cold
* before it could pull ea_out down. The lower strips are 405 rather than 400 so that the rising threshold's
* mismatch spread stays below 1.52 V.
xsupply_upper1 vin supply_upper1 vss sky130_fd_pr__res_high_po_0p35 l=400
xsupply_upper2 supply_upper1 supply_upper2 vss sky130_fd_pr__res_high_po_0p35 l=400
xsupply_upper3 supply_upper2 supply_sense vss sky130_fd_pr__res_high_po_0p35 l=400
xsupply_lower1 supply_sense supply_lower1 vss sky130_fd_pr__res_high_po_0p35 l=405
xsupply_lower2 supply_lower1 supply_lower2 vss sky130_fd_pr__res_high_po_0p35 l=405
* Level hysteresis: a third of a unit under the divider, shorted while hold is high, lifts the ratio once
* bias_ok is up, so VIN must fall to about 1.37 V before bias_ok drops. That leaves some 120 mV for
* the restart's in-rush through the supply's resistance.
xsupply_lower3 supply_lower2 vss vss sky130_fd_pr__res_high_po_0p35 l=125
* about 1 kOhm on, against some 115 kOhm beside it
xsupply_short supply_lower2 hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The switch's gate charge kicked the divider as hold rose, which flipped the pair back for some 2 us
* and gave a second edge on a brown-out at ss_cold. 0.5 pF on the sense node swamps the kick.
xsupply_sense_cap supply_sense vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* vref through 4 MOhm and 9.8 pF, some 40 us
xsupply_filter1 vref supply_filter1 vss sky130_fd_pr__res_high_po_0p35 l=1000
xsupply_filter2 supply_filter1 supply_filter2 vss sky130_fd_pr__res_high_po_0p35 l=1000
xsupply_filter3 supply_filter2 supply_filter3 vss sky130_fd_pr__res_high_po_0p35 l=1000
xsupply_filter4 supply_filter3 supply_reference vss sky130_fd_pr__res_high_po_0p35 l=1000
xsupply_filter_cap supply_reference vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* one core unit for the tail; 20/4 pair for some 6 mV of threshold sigma at VIN
xsupply_tail supply_source pgate vin vin sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsupply_ref supply_mirror supply_reference supply_source supply_source sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsupply_in supply_low supply_sense supply_source supply_source sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsupply_diode supply_mirror supply_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsupply_mirror supply_low supply_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT GATES
* Wide short pull-up and long narrow pull-down, so ok_n follows VIN while VIN is below the pfet
* threshold and the slow edge on compare draws little shoot-through.
xmi1p ok_n compare vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi1n ok_n compare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bias_ok is the nor of ok_n and supply_low; the strong pull-down keeps it low through the first part of the ramp
xmi2pa bias_ok_series ok_n vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi2pb bias_ok supply_low bias_ok_series vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi2na bias_ok ok_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2nb bias_ok supply_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold, high while bias_ok is low
xmi3p hold bias_ok vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi3n hold bias_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ldo_bias
