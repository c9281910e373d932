.subckt ldo_ea vin vss ibn tail dref dfb ea_out

* BIAS INPUT
* 2 uA sunk by the bias block, lvt so that ibn stays above 0.8 V at ss_cold
xbias_diode ibn ibn vin vin sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* tail 6 uA, 3 uA a side for 46 uS of pair gm; Vdsat near 0.1 V leaves the pair 0.32 V at ss_cold
xtail tail ibn vin vin sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
* 1 uA each into the sink and cascode bias branches
xbias_nsink nbias ibn vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias_ncascode ncascode ibn vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS BIAS
* sink replica at 1/4.5 of the sink width, same stacked length
xnbias_upper nbias nbias nbias_stack vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnbias_lower nbias_stack nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* long narrow diode: sets the sinks near 0.2 V (cold) to 0.28 V (hot), enough for their Vdsat
xncascode_diode ncascode ncascode vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS CASCODE BIAS
* 1 uA sink for the PMOS cascode diode, a copy of the sink replica
xpbias_upper pcascode nbias pbias_stack vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbias_lower pbias_stack nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* gives the mirror 0.3 V across resistor and device, and the output 1.07 V at ss_cold
xpcascode_diode pcascode pcascode vin vin sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58

* FOLDING SINKS
* 4.5 uA each as two 90/20 devices in series, 3600 um2: 0.07 mV input-referred a side
* and a knee near 0.25 V, so the output keeps 62 dB down to 0.4 V at 125 C
xsink_ref_upper dref nbias sink_ref vss sky130_fd_pr__nfet_01v8 w=90 l=20 ad=26.1 as=26.1 pd=180.58 ps=180.58
xsink_ref_lower sink_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=90 l=20 ad=26.1 as=26.1 pd=180.58 ps=180.58
xsink_fb_upper dfb nbias sink_fb vss sky130_fd_pr__nfet_01v8 w=90 l=20 ad=26.1 as=26.1 pd=180.58 ps=180.58
xsink_fb_lower sink_fb nbias vss vss sky130_fd_pr__nfet_01v8 w=90 l=20 ad=26.1 as=26.1 pd=180.58 ps=180.58

* CASCODES
* 1.5 uA in weak inversion, so each needs only about 0.12 V
xncascode_ref mirror ncascode dref vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncascode_fb ea_out ncascode dfb vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcascode_ref mirror pcascode mirror_ref vin sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcascode_fb ea_out pcascode mirror_fb vin sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MIRROR
* The diode side sits on dref, so ea_out falls when vfb rises above vref.
* lvt because pfet_01v8 needs 1.24 V of Vsg at ss_cold; 200 um2 and 92 kOhm of degeneration
* hold it to 0.09 mV input-referred a side and leave its pole near 0.5 MHz
xmirror_ref mirror_ref mirror degeneration_ref vin sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirror_fb mirror_fb mirror degeneration_fb vin sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdegeneration_ref1 vin degeneration_ref_mid vss sky130_fd_pr__res_high_po_1p41 l=200
xdegeneration_ref2 degeneration_ref_mid degeneration_ref vss sky130_fd_pr__res_high_po_1p41 l=200
xdegeneration_fb1 vin degeneration_fb_mid vss sky130_fd_pr__res_high_po_1p41 l=200
xdegeneration_fb2 degeneration_fb_mid degeneration_fb vss sky130_fd_pr__res_high_po_1p41 l=200

* LEAD-LAG
* Rz is 6 units of 101 kOhm, so gm x Rz is near 28 with 46 uS; add or drop units to retune.
xrz1 ea_out rz1 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz2 rz1 rz2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz3 rz2 rz3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz4 rz3 rz4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz5 rz4 rz5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz6 rz5 cz vss sky130_fd_pr__res_high_po_0p35 l=100
* Cz is 4 units of 9.8 pF (39.4 pF)
xcz1 cz vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcz2 cz vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcz3 cz vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcz4 cz vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends ldo_ea
