.subckt ldo_core vsense vss vref vfb tail dref dfb

* INPUT PAIR
* 16 fingers of 10/5 a side (800 um2, 0.55 mV sigma), in weak inversion at 3 uA a side.
* The drawn core has two rows of ABBA, the second shifted by one, with a shorted dummy at each end.
xref1 dref vref tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfb1 dfb vfb tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfb2 dfb vfb tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref2 dref vref tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref3 dref vref tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfb3 dfb vfb tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfb4 dfb vfb tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref4 dref vref tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref5 dref vref tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfb5 dfb vfb tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfb6 dfb vfb tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref6 dref vref tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref7 dref vref tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfb7 dfb vfb tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfb8 dfb vfb tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref8 dref vref tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref9 dref vref tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfb9 dfb vfb tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfb10 dfb vfb tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref10 dref vref tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref11 dref vref tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfb11 dfb vfb tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfb12 dfb vfb tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref12 dref vref tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref13 dref vref tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfb13 dfb vfb tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfb14 dfb vfb tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref14 dref vref tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref15 dref vref tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfb15 dfb vfb tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfb16 dfb vfb tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref16 dref vref tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DIVIDER
* 8 units of 30 kOhm (1.41 x 129 um), 5 uA at 1.2 V
* drawn as two groups of upper, lower, lower, upper between dummies, one each side of the pair
xupper1 vsense upper1 vss sky130_fd_pr__res_high_po_1p41 l=129
xlower1 vfb lower1 vss sky130_fd_pr__res_high_po_1p41 l=129
xlower2 lower1 lower2 vss sky130_fd_pr__res_high_po_1p41 l=129
xupper2 upper1 upper2 vss sky130_fd_pr__res_high_po_1p41 l=129
xupper3 upper2 upper3 vss sky130_fd_pr__res_high_po_1p41 l=129
xlower3 lower2 lower3 vss sky130_fd_pr__res_high_po_1p41 l=129
xlower4 lower3 vss vss sky130_fd_pr__res_high_po_1p41 l=129
xupper4 upper3 vfb vss sky130_fd_pr__res_high_po_1p41 l=129

* FEED-FORWARD
* 1.25 pF, the pair's 1.06 pF at vfb plus the lower leg's own capacitance and the drawn wiring.
* Sized on the extracted core, where 24 um gave 7.9 % of droop at ff_hot (row core_flatness).
xcff vsense vfb sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends ldo_core
