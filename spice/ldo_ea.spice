.subckt ldo_ea vin vss ibn hold track tail dref dfb ea_out

* BIAS INPUT
* lvt diode for the 2 uA from the bias block, so ibn stays near 0.85 V at ss_cold
xbias_diode ibn ibn vin vin sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* tail of 6 uA (3 uA a side, 46 uS of pair gm), Vdsat 0.1 V in the 0.32 V left at ss_cold
xtail tail ibn vin vin sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
* 1 uA into each bias branch
xbias_nsink nbias ibn vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias_ncascode ncascode ibn vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* HOLD
* ea_out is held at vss while bias_ok is low, so the pass stays off until the supply can carry the gain stage
xhold_pull ea_out hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SINK BIAS
* replica of a folding sink at 1/4.5 of its width
xnbias_upper nbias nbias nbias_stack vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnbias_lower nbias_stack nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS CASCODE BIAS
* long diode in strong inversion: holds dref and dfb at 0.19 V (cold) to 0.28 V (hot)
xncascode_diode ncascode ncascode vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS CASCODE BIAS
* 1 uA sink, a copy of the sink replica
xpbias_upper pcascode nbias pbias_stack vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbias_lower pbias_stack nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* The diode runs at the cascodes' current density and the 400 kOhm string drops 0.40 V below it.
* With ea_out where 50 mA needs it, this leaves the mirror 0.17 to 0.34 V and the cascode 0.15 to 0.63 V
* over the corners, where a strong-inversion diode alone let the mirror leave saturation at ss and ff_hot.
xpcascode_diode pcascode_top pcascode_top vin vin sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpcascode_shift1 pcascode_top pcascode_shift1 vss sky130_fd_pr__res_high_po_0p35 l=100
xpcascode_shift2 pcascode_shift1 pcascode_shift2 vss sky130_fd_pr__res_high_po_0p35 l=100
xpcascode_shift3 pcascode_shift2 pcascode_shift3 vss sky130_fd_pr__res_high_po_0p35 l=100
xpcascode_shift4 pcascode_shift3 pcascode vss sky130_fd_pr__res_high_po_0p35 l=100

* FOLDING SINKS
* 4.5 uA each from two 90/20 devices in series (3600 um2), so a side adds only 0.07 mV
* at the input and the knee stays near 0.25 V
xsink_ref_upper dref nbias sink_ref vss sky130_fd_pr__nfet_01v8 w=90 l=20 ad=26.1 as=26.1 pd=180.58 ps=180.58
xsink_ref_lower sink_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=90 l=20 ad=26.1 as=26.1 pd=180.58 ps=180.58
xsink_fb_upper dfb nbias sink_fb vss sky130_fd_pr__nfet_01v8 w=90 l=20 ad=26.1 as=26.1 pd=180.58 ps=180.58
xsink_fb_lower sink_fb nbias vss vss sky130_fd_pr__nfet_01v8 w=90 l=20 ad=26.1 as=26.1 pd=180.58 ps=180.58

* CASCODES
* 1.5 uA in weak inversion, 0.06 to 0.12 V of Vdsat
xncascode_ref mirror ncascode dref vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncascode_fb ea_out ncascode dfb vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcascode_ref mirror pcascode mirror_ref vin sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcascode_fb ea_out pcascode mirror_fb vin sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MIRROR
* The diode side hangs on dref, so ea_out falls when vfb rises above vref.
* lvt because pfet_01v8 needs 1.24 V of Vsg at ss_cold. 400 um2 with 69 kOhm of degeneration leaves
* the stage's input offset sigma at 0.51 to 0.52 mV over the corners. At 200 um2 and 92 kOhm the mirror and its 0.14 to 0.21 V of
* degeneration took so much of the 1.62 V supply that the gain fell to 58 dB at ss_hot and 50 mA,
* with the stage fed from the bias block.
xmirror_ref mirror_ref mirror degeneration_ref vin sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmirror_fb mirror_fb mirror degeneration_fb vin sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdegeneration_ref1 vin degeneration_ref_mid vss sky130_fd_pr__res_high_po_1p41 l=150
xdegeneration_ref2 degeneration_ref_mid degeneration_ref vss sky130_fd_pr__res_high_po_1p41 l=150
xdegeneration_fb1 vin degeneration_fb_mid vss sky130_fd_pr__res_high_po_1p41 l=150
xdegeneration_fb2 degeneration_fb_mid degeneration_fb vss sky130_fd_pr__res_high_po_1p41 l=150

* LEAD-LAG
* Rz is six 101 kOhm units (gm x Rz near 28), retuned by adding or removing units
xrz1 ea_out rz1 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz2 rz1 rz2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz3 rz2 rz3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz4 rz3 rz4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz5 rz4 rz5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz6 rz5 cz vss sky130_fd_pr__res_high_po_0p35 l=100
* Cz is eight 9.8 pF units (79 pF): with Rz the lag zero sits at 3.3 kHz, a third of
* the 10 kHz crossover at 1 mA, where four units left 50 deg at ff_hot
xcz1 cz czb sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcz2 cz czb sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcz3 cz czb sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcz4 cz czb sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcz5 cz czb sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcz6 cz czb sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcz7 cz czb sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcz8 cz czb sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* TRACKING ZERO
* Cz returns to vss through an nfet whose gate follows the pass current, so the lag zero falls with
* the output pole at light load. The track current is a copy of the pass at about 1/2400 (0.5 uA at
* 1 mA, a few nA at no load). The device adds a fifth to a third of Rz at 1 mA and a few percent at 50 mA.
* A fixed 606 kOhm left 22 deg at no load, and a fixed 3 MOhm left 29 to 37 deg from 1 mA up. Twice or
* four times the width against the diode cost 11 and 29 deg at ff_hot and no load.
xtrack_diode track track vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzero czb track vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* On a release the track copy falls to zero and the gain stage's pull through Cz drives czb below vss,
* where xzero conducts backwards with its drain junction forward-biased. The lvt diode takes over first.
* At 20/0.5 its leakage at 125 C costs some 6 deg of the no-load margin at ff_hot, and 40/0.5 cost 11 deg.
xzero_clamp vss vss czb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 10 MOhm bounds Rz while the pass is off; 6 MOhm left 71 deg at ff_hot and no load, 10 MOhm 77 deg
xzero_floor1 czb zero_floor1 vss sky130_fd_pr__res_high_po_0p35 l=1000
xzero_floor2 zero_floor1 zero_floor2 vss sky130_fd_pr__res_high_po_0p35 l=1000
xzero_floor3 zero_floor2 zero_floor3 vss sky130_fd_pr__res_high_po_0p35 l=1000
xzero_floor4 zero_floor3 zero_floor4 vss sky130_fd_pr__res_high_po_0p35 l=1000
xzero_floor5 zero_floor4 zero_floor5 vss sky130_fd_pr__res_high_po_0p35 l=1000
xzero_floor6 zero_floor5 zero_floor6 vss sky130_fd_pr__res_high_po_0p35 l=1000
xzero_floor7 zero_floor6 zero_floor7 vss sky130_fd_pr__res_high_po_0p35 l=1000
xzero_floor8 zero_floor7 zero_floor8 vss sky130_fd_pr__res_high_po_0p35 l=1000
xzero_floor9 zero_floor8 zero_floor9 vss sky130_fd_pr__res_high_po_0p35 l=1000
xzero_floor10 zero_floor9 vss vss sky130_fd_pr__res_high_po_0p35 l=1000
.ends ldo_ea
