.subckt ldo_bias vin vss ibn_ea ibp_load bias_ok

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

* OUTPUT INVERTERS
* Wide short pull-up and long narrow pull-down, so ok_n follows VIN while VIN is below the pfet
* threshold and the slow edge on compare draws little shoot-through.
xmi1p ok_n compare vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi1n ok_n compare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* strong pull-down keeps bias_ok low through the first part of the supply ramp
xmi2p bias_ok ok_n vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2n bias_ok ok_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ldo_bias
