# Design notes

Each entry is a failure met while designing, with its cause and the fix taken.

## The source-follower buffer cannot reach the pass gate level at ss_cold

The first simulation was the headroom chain at ss, 1.62 V and -40 C (bench `headroom`, run with `signoff sim signoff/ldo.toml headroom --corner ss_cold`). An 8 mm pfet_01v8 pass device with 0.42 V across it needs its gate at 0.51 V for 50 mA there, and a 10 mm one needs about 0.55 V. A pfet_01v8_lvt source follower of 100/0.5 um at 20 uA has a Vsg of 0.62 V at that corner, so with the gain stage's output no lower than about 0.15 V the gate cannot go below about 0.77 V, where 8 mm carries only 2 mA. A wider pass device does not close the gap, because the current falls by a decade for every 0.1 V of gate drive there.

Cause: a PMOS follower always puts the gate at least one Vsg above the gain stage's lowest output, and the slow, cold pfet threshold is too high for that.

Fix: we took the plan's fallback, an NMOS pull-down driven by the gain stage, in its simplest low-impedance form. The buffer is an NMOS transconductor (nfet_01v8, 2 x 4/1 um) whose drain current is pulled out of a diode-connected replica of the pass finger (4 x 5/0.15 um, 1/400 of the pass). The gate node then sits one replica Vsg below VIN at every corner and load, and its impedance is 1/gm of the replica. The same run shows the chain closing at every corner: the gate reaches 0.51 V at ss_cold for 50 mA with ea_out at 1.07 V, and at ff_hot the pass is held to 1 mA with the gate at 1.79 V and ea_out at 0.44 V. The buffer draws 96 to 218 uA at 50 mA and nothing at no load. Because the buffer inverts, the gain stage takes vfb on the input that lowers ea_out, and Cz returns to vss.

## The start-up pull-up fell outside the kit's length range

The bias block's start-up needs a pull-up of well under 0.1 uA once the core runs. A single pfet_01v8 long enough for that is longer than the 20 um that the kit's model bins cover, and ngspice then has no model for it.

Fix: three 0.42/20 um devices in series, gated from ngate.

## bias_ok went high early on the supply ramp

On a 100 us VIN ramp the comparator's output inverters followed VIN up while VIN was still below the nfet threshold, so bias_ok rose before the bias core carried any current and the test logic could switch the internal load on during start-up.

Fix: skewed output inverters. The first has a wide short pull-up and a long narrow pull-down, so ok_n follows VIN at low supply, and the second has a strong pull-down that holds bias_ok low. Row bias_ok_low_before_start (bench `bias`) now reads 0.01 to 0.05 V at the five corners.

## bias_ok pulsed at ff and 125 C

At ff, 125 C and 1.62 V the comparator's copy of the unit current also carried the charging current of ngate, so bias_ok flagged half current a few microseconds before the core got there, then fell again.

Fix: about 1 pF (22 x 22 um MIM) on the comparator node. Row bias_ok_holds reads at least 0.995 of VIN at the five corners.

## The bias current moved with the supply

With short core devices the drain-induced barrier lowering of the 4x side made the unit current follow the supply.

Fix: 8/8 um nfet units in weak inversion and 4/4 um pfets, with rcore set to l = 55 um of res_high_po_0p35 (about 51 kOhm) for 1 uA at tt. The current runs from 0.75 to 1.46 uA per unit over the corners (bench `bias`), mostly from the resistor's spread.

## The pin pull-downs had no operating point at ss and -40 C

A single 0.42/20 um nfet from a test pin to vss, with its vds at 0, gave ngspice no operating point at ss and -40 C.

Fix: two 0.5/20 um devices in series, held on from VIN. They sink 0.9 to 3.3 uA from a pin driven to VIN.

## The internal load's strips were silently one

ngspice drops m= on the kit's resistor subcircuit without a warning, so one res_high_po_5p73 instance with m = 36 draws the current of a single strip (0.56 mA) in place of 20 mA.

Fix: 36 separate instances. The load switch is kept at l = 0.25 um, because at 0.15 and 0.18 um the nfet near zero vds found no plain Newton solution at ff and -40 C.

## Phase margin at 1 mA and ff_hot was 50.0 degrees

With Cz of four MIM units (39 pF) and Rz of 606 kOhm the lag zero sat at 6.7 kHz, only 1.5 times below the 1 mA crossover (9 to 11 kHz), so the stability bench read 49.97 degrees at ff_hot, 1 mA and 10 mOhm.

Fix: eight units (79 pF), which puts the zero at 3.3 kHz. The same bench now reads 63.9 degrees there, and undershoot at ss_hot rose from 27.0 to 28.2 mV.

## The tester's bus capacitance entered the loop

With tm_fb set, the bus and the tester's cable (100 pF) hung on vfb through the tap alone. vfb sees 60 kOhm of divider, so this made a pole near 25 kHz, and the stability bench read 28.6 degrees at tt, 50 mA and 10 mOhm with the tap on.

Fix: 200 kOhm (two res_high_po_0p35 units) in series with the tap on the vfb side. With 100 kOhm the least margin with the tap on was 50.4 degrees at ff_hot and 1 mA, with 200 kOhm it is 54.5. The resistor adds 0.12 mV of reading error into the 1 GOhm tester, against the 0.3 mV limit. Row phase_margin_fb_tap keeps the case.

## The internal load's return moved VOUT

The internal load and the divider bottom first shared the vss pin. With 50 mOhm of strap and 50 mOhm of bond in that return, switching the load on lowered vss inside the chip by 2 mV, VOUT followed, and the tester read 103 mV/A of load regulation at tt on the bus (bench `testbus`, with the load moved back onto the shared return).

Fix: the load switch returns on a pin of its own, vss_load, and every other block returns on the quiet vss. The same bench reads 2.5 to 3.8 mV/A at the five corners (row testbus_load_reg).

## Closing the feedback tap kicked VOUT

The bus (100 pF of bus and cable) sits at whatever it last held, often 0 V. Closing the feedback tap onto it drew about 60 pC out of vfb through the 200 kOhm isolation, and the loop answered by lifting VOUT by about 250 mV for some 2 ms (bench `function`, before the fix). A tester reading at 200 us would have been off by about 100 mV, and the function row read 16.8 %.

First fix: code 11, which selects neither tap, precharged the bus to half of VOUT through a coarse 100 k + 100 k divider on the force wire, switched to vss_load and joined to the bus by a small nfet, and the tester was to hold code 11 before code 10.

## The precharge relied on the tester's sequence

A review of the plan with the code-11 precharge pointed out that nothing made the tester pass through code 11. We simulated the sequences in a new bench (`testseq`) on that logic: code 10 held through power-up, 01 straight to 10, and 01 to 00 to 10 each closed the tap onto a bus at 0 V or at VOUT, and VOUT moved by 150.6 mV at tt.

We then tried a set-reset latch of two nor2 cells, set in code 11 and cleared by tm_fb or bias_ok low. A glitch of 200 ns through code 11 set it, and VOUT dipped by 22.5 mV at tt. With a 37 us delay in front of its set input, the solver, in the kit's compatibility mode, left the held latch on its metastable point (both outputs near 0.79 V) after power-up at tt, and flipped it at an unrelated pin edge at ss_cold. An operating point has no history either, so the stability and test-bus benches could not put the latch in its state after code 11.

Fix: the logic is combinational again. Selecting code 10 starts an RC delay in the test block (fb_done, 5.5 MOhm into 39 pF), during which the bus is precharged, and the feedback tap closes only when fb_done rises. The delay is discharged at once when code 10 is left, so a glitch closes nothing.

## A short tap delay let power-up kick VOUT

With a 37 us delay and tm_fb held high through power-up, the tap closed just after VOUT came into regulation, onto a bus that had been precharged from a VOUT still rising. VOUT rose by 98.9 mV at tt (bench `testseq`).

Fix: the delay is 110 to 200 us over the corners (row test_tap_delay), so VOUT has settled before the tap closes, and the tester reads 500 us after selecting code 10. Over every sequence the bench runs, VOUT now moves by at most 11.1 mV (ff_hot, the tail of the start-up overshoot) and the reading is within 0.13 mV of vfb. These figures come from the benches `function`, `testseq` and `testblk` run at the five corners, schematic.

## The tester's load-regulation reading was still settling

The first tester sequence read VOUT 200 us after the internal load was switched on. A longer copy of the function bench, run at tt, ss_cold and ss_hot, read 15.2, 30.2 and 42.8 mV/A there, against 2.7, 3.5 and 3.2 mV/A once settled. The Rz-Cz lead-lag leaves a tail of about 50 to 65 us, and the loop's true error is only some 60 uV, so the tail dominates for several hundred us.

Fix: the tester reads 1 ms after tm_load changes, where the same run is within 0.1 mV/A of the settled figure. The function bench now reads the load regulation as the tester does (row test_read_load_reg, 2.3 to 3.7 mV/A over the five corners).

## The gain stage lost its gain with the bias block's own current

The bench `ea` first fed the gain stage from an ideal 2 uA source. Fed from `ldo_bias` itself, the stage gets 2.09 uA at tt, 2.15 to 2.37 uA at ss_hot and 2.90 to 3.19 uA at ff_hot over the 20 samples. The pfet cascode's resistive level shift and the nfet cascode diode both move with that current, so both ends of the ea_out range over which the stage keeps 62 dB moved. At ss_hot and 50 mA, 4 of the 20 samples fell below 62 dB, the least at 58.1 dB.

Three changes were tried and dropped. Three buffer transconductors in parallel lowered the ea_out that 50 mA needs and mended ss_hot, but left ff_hot at 1 mA with 58.5 dB, because ea_out then sits too low. A shorter level shift (l = 90 um) made ss_hot worse. A 40/10 um mirror with the level shift at l = 115 um gave 61.8 dB at fs, 1.62 V, 125 C and high resistors.

Fix: a 40/10 um lvt mirror (was 20/10), its degeneration cut from 92 to 69 kOhm (two res_high_po_1p41 of l = 150 um), and the level shift cut to 400 kOhm (four res_high_po_0p35 of l = 100 um). The mirror's lower Vsg and the smaller shift leave the reference cascode out of its triode region at hot, fast pfet corners. The bench now takes its bias from `ldo_bias`. Over 20 samples at ss_hot, ea_out at 50 mA reaches 1.065 V against a 62 dB range top of 1.10 to 1.15 V, and at ff_hot ea_out at 1 mA falls to 0.424 V, where the least gain is 63.1 dB (`signoff sim signoff/ldo.toml ea --corner ss_hot,ff_hot` on commit 4a2dc37).

## The tap delay was read at the wrong node

The bench `testblk` took the tap delay where the RC node fb_done crossed half of VIN. The tap closes where the and2 cell that gates it switches, and that threshold lies between 0.36 and 0.54 of VIN over the corners and crossings. At ff_cold the tap closed 89 us after code 10 while the row read 112 us, inside its 100 us floor.

Fix: the bench drives a second copy of the test logic from the delay and reads where it closes the tap. The delay was lengthened from 27 to 35 resistor units, which gives 115 us at ff_cold and 218 us at ss_hot (row test_tap_delay).

## The drawn core drooped at ff_hot

With the 24 x 24 um Cff, the drawn core's |vfb/vsense| fell 7.9 % below its DC value at 1 MHz at ff_hot, against 7.1 % on the schematic, with only 0.1 % left to the row. The extracted wiring adds about 140 fF from vfb to the tail, the substrate and the pair's drains, against only 51 fF from vfb to vsense, so the lower leg gained more than Cff.

Fix: Cff of 25 x 25 um. The drawn core now reads 0.19 % at tt, 6.42 % at ss_cold and 6.50 % at ff_hot against 8 % (`signoff run signoff/core.toml` on commit 4a2dc37).

## The drawn core against the schematic

The table compares the regulator with the extracted core and with the core's schematic, at tt and ss_cold, on commit 4a2dc37. The schematic column was run with `signoff sim signoff/ldo.toml dc stb --corner tt,ss_cold --schematic` and `signoff sim signoff/core.toml core --corner tt,ss_cold,ff_hot --schematic`, the extracted one by the same commands without `--schematic` and by `signoff run signoff/core.toml`. The schematic column carries no wire loads on the core's nets, because the estimates (20 fF on vfb, 10 fF on dref, dfb and tail) left ldo_reg with this commit.

| figure | tt, schematic | tt, extracted | ss_cold, schematic | ss_cold, extracted | limit |
|---|---|---|---|---|---|
| total_error, worst of 20 samples | 0.248 % | 0.229 % | 0.242 % | 0.240 % | at most 1.5 % |
| total_error, nominal sample | 0.0074 % | 0.0074 % | 0.0070 % | 0.0070 % | |
| phase_margin | 70.20 deg | 70.17 deg | 73.26 deg | 73.23 deg | at least 50 deg |
| core_flatness | 0.69 % | 0.19 % | 7.58 % | 6.42 % | at most 8 % |

At ff_hot the core row reads 5.79 % on the schematic and 6.50 % extracted. The extracted wiring capacitance is 194 fF on vfb (51 fF of it to vsense), 77 fF on dref, 74 fF on dfb and 519 fF on tail, of which about 320 fF is the pair's well to the substrate (`ldo_core.spice` in `build/signoff/core/netlists`).

The total error moves by less than a tenth of its margin. Its samples differ only because the extracted netlist names the core's devices differently, so the mismatch run draws them afresh; the nominal sample gives the same DC error to five digits. The core row moves by more than a tenth of its margin at ss_cold and ff_hot. The wiring adds more capacitance from vfb to the tail, the drains and the substrate than from vfb to vsense, which lowers the feedback factor at high frequency. That trims the lead that Cff gives at ss_cold and deepens the droop at ff_hot, and the Cff was sized on the extracted core for that reason.

## A meter connected after the tap closed kicked VOUT

The precharge holds the bus at half of VOUT only until the feedback tap closes, 92 to 220 us after code 10 is set. A tester that closes its meter relay later connects 100 pF of bus and cable at whatever level they were left at. In the bench `function`, with the relay closing 300 us into code 10 onto a cable at 0 V, the tap drew the cable's charge out of vfb through the 200 kOhm isolation, and VOUT rose by 234 to 262 mV over the five corners. 500 us after the relay closed, the reading was still 1.96 to 2.70 mV off vfb. From a cable at 1.2 V, VOUT fell by 16.9 to 27.6 mV. The rise is the larger because only the load pulls VOUT back down.

We found no clean mend in the circuit. Keeping the precharge on with the tap closed pulls the reading towards the precharge level, which is held only within a few mV. A larger isolation resistor slows the reading and raises its leakage error, and a detector that reopens the tap would need a comparator of its own and would still pass charge before it acts.

Fix: the tester's sequence closes the meter relay no later than 50 us after code 10 is set, or before VIN is raised where tm_fb is held through power-up. The precharge then brings the cable to half of VOUT at least 42 us before the tap can close, since the shortest delay is 92 us (sf with 1.98 V, -40 C and low resistors). With the relay at 50 us, VOUT moves by at most 0.38 mV (ss_hot) and the reading is within 0.13 mV of vfb (ss_cold) over the five corners and both cable levels (rows test_meter_vout and test_meter_read, `signoff sim signoff/ldo.toml function` at each corner on commit 10341f9). At that sf crossing a relay at 70 us already gave 1.3 mV and one at 90 us gave 166 mV (scratch copies of the bench, not kept). The bench keeps the 300 us figures printed (late_dev_mv, late_read_mv).

## The tester's sequence ran the regulator at no load

The tester's sequence first put nothing on VOUT but the capacitor and the meter, while every bench that reads the bus carries the 1 mA least load. A copy of the bench `testseq` without its load resistor, run once at ff_cold and ff_hot on commit 4a2dc37, read the offset (V(atb) minus VREF) as +0.85 to +7.34 mV at ff_cold and +14.2 to +34.4 mV at ff_hot, against -0.04 and +0.04 mV with the load. At ff_hot and no load the pass leakage lifts VOUT at about 20 mV/ms, from 1.229 V at 600 us to 1.270 V at 2.6 ms, so the reading depends on when it is taken. At ff_cold nothing sinks the start-up overshoot, and VOUT drifts down by only about 1.4 mV/ms.

Fix: the tester's sequence loads VOUT with 1 mA (1.2 kOhm to ground) throughout, as the benches do.

## The output tap's pfet was below threshold at sf and -40 C

At sf, 1.98 V, -40 C the output tap measured 11253 Ohm against the row's 5000 Ohm (test_tap_ron, `make crossings` on 10341f9). The pfet of the transmission gate had its well at VIN, 0.79 V above its 1.2 V source, and the body effect put its threshold 65 mV above its Vsg. The nfet had only 0.79 V of Vgs, so both devices were below threshold.

Fix: the pfet has a well of its own, switched to vsense by a 1/1 um pfet while the tap is on and to VIN by another while it is off. The tap now measures 1638 Ohm at that crossing and 725 Ohm at tt, and its off leakage is unchanged (`make crossings` on 472993e, and `signoff sim signoff/ldo.toml testblk` at tt on the same circuit).

## The tap delay followed the and2 threshold

The feedback tap's delay was one RC section read by the and2 cell that closes the tap. That cell switches anywhere from 0.36 to 0.54 of VIN over the process crossings, which spread the delay 3.1 to 1, from 92.3 us at sf, 1.98 V, -40 C and low resistors to 286 us at fs, 1.62 V, 125 C and high resistors (`make crossings` on 10341f9). The row allows 100 to 300 us.

Fix: two equal sections in series. The first charges until an inverter trips at k of VIN, and the second, reset to VIN, discharges until an equal inverter trips. Their sum, tau ln(1/(k(1-k))), is flat in k near one half, so the threshold drops out. The delay now runs from 113 to 259 us over the eight crossings, a spread of 2.29 to 1 set by the resistor corners (`make crossings` on 472993e). A meter relay closed 50 us into code 10 now has at least 63 us of precharge before the tap closes.

## The model's load drop from two load points

The model first took the closed-loop output resistance at 1 and 50 mA alone and joined them by a power law. The gain stage's gain peaks inside the ea_out swing between those loads, so the model put the load regulation at 4.19 mV/A at ss_hot against about 2.0 mV/A from the transistors. The light-load error from the mid-range point had the same fault on a smaller scale, 15 uV off at ff_hot.

Fix: the block deck reads the stage's gain, the buffer's gain and the pass device's transconductance at nine load points from 1 to 50 mA, and the swing from mid-range at five, and the model integrates over them. It now agrees with the whole regulator within 0.0006 % of 2 x VREF at every corner (row model_agreement, sign-off run on commit 3c5a490).

## The start-up figure measured nothing

The bench `startup` flagged VOUT outside its band with `let outside = abs(v(vout) - target) > band`. Inside an ngspice `let`, `>` redirects the output to a file, so the vector held the deviation itself and each run folder gained a file named `band`. The figure was the latest product of time and deviation less 100 us, which is not a time, and the row startup was met on it.

Cause: a comparison written with `>` inside a `let`. Only `if` and `while` conditions compare with the symbols.

Fix: the bench takes the last crossing of VOUT into the 1.5 % band (`meas ... when ... cross=last` on the deviation less the band) and requires VOUT inside the band at the end of the run. Each result is preset to a sentinel, and the deck quits if it is still there, because a failed `meas` keeps an earlier value. The same lines run again after a 2 ms VIN ramp, and the bench prints the peak of VOUT over each run and the larger of the two as peak_v (row startup_peak).

The measurement is checked by a unit test that takes its lines out of the deck between their section comments and runs them in plain ngspice on PWL waveforms kept with the tests:

| case | answer | printed |
|---|---|---|
| 100 us ramp, VOUT enters the band from below at 152 us, peak 1.215 V | settle_us 52, peak_fast_v 1.215 | 52, 1.215 |
| 2 ms ramp, VOUT peaks at 1.224 V and falls back into the band at 2.1 ms | settle_slow_us 100, peak_v 1.224 | 100, 1.224 |
| 100 us ramp, VOUT peaks at 1.23 V and falls back at 190 us; 2 ms ramp inside the band at 1.53 ms | settle_us 90, settle_slow_us 0, peak_v 1.23 | 90, 0, 1.23 |
| VOUT never reaches the band, or leaves it before the end | deck fails | quits with status 1 |

The old lines printed -67.3 us on the first waveform, which the deck then clipped to 0.

On the circuit of this commit the bench gives the figures below (`signoff sim signoff/ldo.toml startup --corner tt,ss_cold,ff_hot` on commit 23db10c). At ff_hot VOUT is in the band 3.4 us before VIN reaches 1.98 V, so the settling time is 0.

| corner | settle_us | settle_slow_us | peak_fast_v | peak_slow_v |
|---|---|---|---|---|
| tt | 13.2 | 0 | 1.2032 | 1.2222 |
| ss_cold | 42.4 | 0 | 1.2003 | 1.2241 |
| ff_hot | 0 | 0 | 1.2159 | 1.2172 |

The 2 ms ramp missed row startup_peak at tt and ss_cold on that circuit. VOUT peaked while VIN passed 1.27 V (tt) to 1.35 V (ss_cold). The mend is the supply monitor below.

## Three measurements read a little off

- The bench `ea` hung its 1 GOhm hold resistor on ea_out itself, so the 1 mHz ac runs loaded the stage with 1 GOhm beside the buffer and read its gain low. The filter now hangs on a unity-gain controlled source, as in the model's block deck. A scratch deck with the bench's hold loop around a known stage (0.1 mS into 1 GOhm, 100 dB) read 93.98 dB with the resistor on the output and 100.00 dB with the buffer. At tt the least ea_gain over the 20 samples is now 77.47 dB, against 76.2 dB in the sign-off run on commit 3c5a490.
- The bench `function` took out_read_mv and load_reg_read_mv_per_a as differences of absolute `meas` results, which ngspice keeps to seven digits, about 1 uV at 1.2 V, so out_read_mv read exactly 0.001 mV. It now measures the bus minus VOUT as one vector, and the bus's deviation from 2 x vref before and after the load step, with sentinels of -1e30 that a reading of either sign cannot meet. A scratch deck of PWL sources, with the bus 0.9 uV above VOUT and then 52.1 uV lower after a 20 mA step, printed 0.0009 mV and 2.605 mV/A, where the old lines printed 0.001 mV and 2.6 mV/A. At tt the bench now reads 0.00085 mV and 2.53 mV/A.
- The bench `testblk` looked for a glitch closing the feedback tap only from 1 to 9 us, while a closing through the delay would come 100 to 300 us later. The glitch is now watched up to 399 us, and code 10 is held from 400 to 800 us for the delay. A scratch deck of PWL sources, with the tap closing 150 us into code 10 and opening 0.5 us after it, printed tap_delay_us 150, tap_release_us 0.5 and delay_glitch_frac 0.2, and a tap pulse 149 us after the glitch made the deck quit. At tt the bench reads 151.1 us, 0.0071 us and 0.00081.

These figures come from `signoff sim signoff/ldo.toml BENCH --corner tt` for the three benches on commit f230055. The scratch decks were not kept.

## The line bench

The bench `line` steps VIN between the row's 1.62 and 1.98 V, so the corner's supply is not used. At both load ends the line transient is slightly larger with esr_lo than with esr_hi (7.35 against 7.06 mV at ff_hot and 50 mA), so both ends are run. The dropout is taken on a downward DC sweep at iload_hi, where VOUT has fallen 1.5 % below its level at 1.98 V.

| corner | line_reg_mv_per_v | line_tran_mv | dropout_v | dropout_mv |
|---|---|---|---|---|
| tt | 0.229 | 6.10 | 1.351 | 169 |
| ss_cold | 0.273 | 4.66 | 1.362 | 180 |
| ff_hot | 0.229 | 7.35 | 1.368 | 186 |

The figures come from `signoff sim signoff/ldo.toml line --corner tt,ss_cold,ff_hot` on commit 23db10c. The bench's measurement lines are checked in the same way as the start-up bench's, on known line steps, slopes and dropout points.

## The pass leaked at 125 C

At ff, 125 C and 1.98 V the 8 mm pass at L = 0.15 um leaked about 110 uA with its gate at VIN, twenty times the divider current, so at no load VOUT climbed to 1.962 V (iq.vout_noload_v, sign-off run on commit 3c5a490).

Fix: the pass is 2400 fingers of 5/0.25 um (12 mm) and its replica 6 fingers at the same length, so the ratio stays 400. The headroom run came first (`signoff sim signoff/ldo.toml headroom --corner ss_cold`): at 1.62 V, -40 C and 0.42 V across the pass, 8, 10, 12 and 14 mm carry 50 mA with the gate at 0.370, 0.394, 0.411 and 0.425 V, each with ea_out near 1.00 V. We took 12 mm, which keeps the transconductor's drain 0.41 V above vss. At no load VOUT now sits at 1.2002 V at ff_hot (bench `iq`, commit c15da65).

## The loop at no load

With the longer pass the no-load margin was 22.2 deg at tt (crossover 1.37 kHz) once a gate floor of about 75 kOhm (res_high_po_0p69, l = 150) was placed from VIN to the gate beside the replica. The crossover still falls below the lag zero at 3.3 kHz.

Fix: Cz's bottom plate returns to vss through an nfet whose gate sits on a diode fed by a 1/2400 copy of the pass current, so the series resistance of the lag network, and with it the gain above the zero, rises as the load falls. The copy is taken from the pass gate rather than from the transconductor, because with the gate floor the transconductor carries 6 to 16 uA whatever the load. A poly string of 10 MOhm bounds the resistance while the pass is off. The least margin of the light cases (0 and 0.1 mA at every ESR) went as follows (`signoff sim signoff/ldo.toml stb`, at the corners named):

| nfet and diode | string | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 3/4 against 1/4 | 3 MOhm | 60.4 | 50.1 | 63.0 | 43.7 |
| 3/4 against 1/4 | 10 MOhm | | 62.0 | 71.5 | 56.4 |
| 1/4 against 1/4 | 4 MOhm | | 70.6 | | 62.8 |
| 1/4 against 1/4 | 6 MOhm | | 76.7 | | 70.6 |
| 1/4 against 1/4 | 10 MOhm | 79.1 | 79.4 | 78.4 | 77.0 |

The last line is the circuit (commit c15da65). From 1 mA up the least margin is 78.8 deg (ff_cold), against 63.7 deg in the sign-off run on commit 3c5a490, and the gain margin is at least 21.3 dB.

## VOUT followed VIN on a slow ramp

On the 2 ms ramp VOUT rose to 1.2222 V (tt), 1.2266 V (ss_cold) and 1.2287 V (ff_cold) with the new pass. The bias block starts at VIN of 1.1 to 1.3 V, but below about 1.36 V (ss_cold) the gain stage has too little headroom to pull ea_out down once VIN passes 1.2 V plus the dropout, so VOUT follows VIN up, and at ff_cold the stage pulls ea_out down too slowly from its top.

- A hold from a replica of the tail device, released once the replica carried 80 % of its current, released at VIN of 1.1 V at ff_cold and left the peak at 1.2286 V.
- A supply monitor in `ldo_bias` weighs VIN over 2.5 against vref with an lvt pair on one core unit, and holds bias_ok low below 1.5 V rising and 1.45 V falling. As first built it pulled ea_out low on its own, but bias_ok still rose at 1.1 to 1.3 V, so in the sequence bench the feedback tap's delay ran out while VOUT was still held at 0 V and the tap closed during the start: VOUT moved 36 mV at tt and 77 mV at ss_hot.
- The monitor's output now enters bias_ok through a nor gate, and the inverted bias_ok (net hold) drives a 0.42/1 nfet from ea_out to vss in `ldo_ea`, so the pass, the test logic and the tap's delay all wait for the same level. When the monitor first cleared the bias_ok comparator's own node instead, the operating points of `testbus` fell back to a transient start and found a wrong state at 39 of 100 samples (sign-off run on commit 3de8b5c).

The dropout bench now finds the monitor, not the pass: VOUT falls out of its band at VIN of about 1.5 V at 50 mA, where the pass alone held it down to 1.351 to 1.368 V.

## A level hysteresis broke the operating point

The monitor first had a level hysteresis: a 100 kOhm resistor at the divider's bottom, shorted while hold was high, for 1.5 V rising and 1.40 V falling. ngspice's dynamic gmin stepping then failed at about half the points of the `dc` sweep at ss_hot, where true gmin stepping still converged, and the model bench rejected the run. With the hold device on ea_out at 0.42/1 the same sweep converged to a wrong point at ss_cold and ss_hot (error_pct 175 %). Removing either the hysteresis switch or the hold device cleared it, and a hysteresis from a second mirror device instead of the divider failed in the same way, so the fault is any latch whose state acts on the loop.

Fix: the hysteresis is in time only. The monitor reads vref through 4 MOhm and 9.8 pF, and a 0.29 pF MIM from hold kicks that filtered reference by about 40 mV against each edge of hold, decaying over some 40 us. At DC there is no latch, and every bench converges with no failed stepping at the five corners (commit f0ab9f0). Over 30 samples at tt, ss_cold and ff_hot bias_ok rises at 1.487 to 1.517 V and falls at 1.487 to 1.513 V on a slow ramp up and down, with a sigma of 6.4 mV (a scratch deck of the bias block alone, `signoff sim` with 30 samples, not kept), after the pair went from 10/2 to 20/4 um.

## bias_ok toggled at power-up

With the level hysteresis as first drawn (its switch on the comparator's output node) bias_ok toggled 35 times in 11 us at ff_hot on the 2 ms ramp (review run on commit c15da65). Each release turns the pass fully on, and the in-rush of 100 to 170 mA drops VIN through the supply's resistance while the pair's kick moves vref, by more than the 17 to 39 mV of hysteresis.

Fix: the timed hysteresis above, and the filter on the monitor's vref. A scratch start-up deck with a 2 ms ramp, 1 mA and 0.05, 0.2 and 1 Ohm of supply (`signoff sim` at the five corners, commit f0ab9f0, not kept) shows one rise of bias_ok at every corner with 0.05 and 0.2 Ohm, and 2 to 40 with 1 Ohm, where 110 to 150 mA of in-rush drops VIN by more than the kick. That case waits for the current limit.

## A soft start on ea_out

A soft start was tried against the in-rush: a pfet_01v8_lvt in a well of its own clamped ea_out to an lvt threshold above a ramp, charged by 0.1 uA into 9.8 pF once hold fell. At ff_hot the ramp source gave 37 mV/us rather than 10, and because the pass current grows exponentially with ea_out, a clamp that rises steadily still lets the current grow by e in every 90 mV. The 2 ms peak rose from 1.2170 to 1.2182 V at ff_hot (`signoff sim signoff/ldo.toml startup` at the five corners). We dropped it. The in-rush is left to the current limit.

## The line bench's dropout check met the supply monitor

The line bench checked that bias_ok was still high where VOUT leaves its band on the downward sweep, a check written for a dropout set by the pass. With the supply monitor that point is the monitor's own threshold, and at fs, 1.62 V, 125 C and high resistors bias_ok sagged over some 25 mV of supply before the hold took the pass off, so the deck quit there and the crossing run lost its line figures at that crossing (`make crossings` on commit 6eae691, see Process crossings).

Fix: the bench keeps its bias check at the top of the sweep and prints bias_ok at the dropout point as a share of VIN (dropout_bias_ok_frac), failing only where that reading is missing. At that crossing it printed 0.73, which is the 1.087 V over 1.4875 V read from the failed run's log, and 0.96 to 0.99 at the other seven (commit 02f55fc).

## The model's bisection ran out of resolution

In the sign-off run on commit f0ab9f0 the model bench failed at tt sample 10, and under the planted model fault at ss_cold, with "pass current does not reach 1 mA within the ea_out range". The block deck finds each load end by 16 steps of bisection on its loop level, which left 20 uV of level. With the gate floor the replica carries only some 2.5 of the transconductor's 10 uA at 1 mA, so 20 uV of level moved the pass current by up to 0.2 %, over the deck's 0.1 % check.

Fix: 20 steps (1.2 uV). The check is unchanged. The model rows then held at all 40 samples at tt and ss_cold (`signoff sim signoff/ldo.toml model --corner tt,ss_cold --samples 20`) and in the CI runs on f6673d2 and 73b2251.

## The tester's sequence without its load

With the light-load fixes, `testseq` holds without its 1 mA load: seq_dev_mv 0.5 to 9.3 mV and seq_read_mv at most 0.13 mV at the five corners. The bench `function` does not: after the 50 mA load is released nothing but the divider pulls VOUT down, so it stays 15 to 19 mV high for milliseconds, vout_err_pct reads 1.58 % at ss_hot and load_reg_read_mv_per_a reads 477 to 1110 mV/A (copies of the two benches without their load, `signoff sim` at the five corners, commit c15da65). The sequence keeps its 1 mA load until VOUT is pulled down after a release.

## PSRR

The stretch row psrr read 34.6 dB at ff_cold with the 0.15 um pass. With the 0.25 um pass and the gate floor it reads 46.1 dB at ss_cold and 49.7 to 55.9 dB at the other corners (`signoff sim signoff/ldo.toml psrr --corner` at the five corners, commit c15da65). That first attempt met the 45 dB aim, so the row psrr_target holds it there.

## Bench lessons

- The supply in a deck must have a DC value as well as its ramp, because a supply written as a PWL alone is 0 V at the operating point.
- Corner parameters such as `{vdd}` are not visible inside `.control`, so the decks copy them into vectors with `.csparam`.
- A vector created inside a loop after an analysis lives in that analysis's plot and is gone after the next one, so loop vectors are created before the first analysis.
- The stability script first treated every case alike. At no load and 125 C the pass leakage of the 0.15 um pass (about 110 uA at ff_hot) exceeded what the divider draws, the loop sat against its limit and its gain never reached one, so the script failed the whole bench, and the no-load case was then only reported. With the 0.25 um pass every light case has a crossover, and the script judges them again and fails where one has none.
- signoff runs every deck in the kit's compatibility mode (hsa), which a deck run by hand does not get without the kit's spinit. A bench failure is reproduced by hand with that spinit copied to `.spiceinit` in the run folder.
- The 1 GOhm filter that holds the block deck's operating point loaded ea_out in the ac runs and read the stage's gain about 20 % low. It now hangs on a unity-gain controlled source in the bench.
- ngspice draws each device's mismatch in netlist order, so a block deck sees the same draws as the whole regulator only when it instantiates the same blocks in the same order, with no kit device ahead of them.
- OpenROAD's detailed router leaves its DRC report empty both when the routing is clean and when it stops early, so the flow script also reads the router's last count of violations from its log.
- Inside a `let`, `>` and `<` redirect the output to a file. Comparisons there are written with `gt`, `lt`, `ge` and `le`.
- A `meas` result keeps seven significant digits, so a small difference of two large readings is measured on a vector of the difference.
- The gain-stage bench and the model's block decks first named the bias block's new hold output `hold`, the name of their own 1 GOhm filter node, which tied the stage's hold device to the filtered ea_out and railed ea_out at 1.8 V. The decks name it bias_hold.

## Level hysteresis in the supply monitor

The monitor now has a level hysteresis in place of the timed kick. The divider's lower leg ends in a third of a unit (res_high_po_0p35, l = 125, some 115 kOhm) that a 2/0.5 nfet shorts while hold is high. While bias_ok is low the divider gives VIN over about 2.48, so bias_ok rises at about 1.49 V. Once it is high the short opens, the ratio rises to about 0.438, and VIN must fall to about 1.37 V before bias_ok drops. The vref filter stays, and bias_ok and hold keep their meaning. The 120 mV between the thresholds is what a restart's in-rush may take out of VIN through the supply's resistance: at tt the pass draws up to 126 mA from the supply, which drops VIN by 63 mV across 0.5 Ohm.

The thresholds are judged on the bias block alone (bench `monitor`), on a ramp from vdd down to 1.2 V, up to 1.98 V and back, at 1 mV/us or less, with 20 mismatch samples at each corner. The sag and the brown-out run on the whole regulator (bench `brownout`), each from its operating point at 1.62 V, at 0.05, 0.5 and 1 Ohm of supply with 24 Ohm and 1.2 kOhm of load. bias_ok counts as high above half of VIN, and the bench counts its edges from the waveform.

| row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| monitor_rise (V) | 1.473 to 1.505 | 1.474 to 1.507 | 1.472 to 1.503 | 1.474 to 1.506 | 1.471 to 1.503 |
| monitor_fall (V) | 1.356 to 1.386 | 1.356 to 1.386 | 1.356 to 1.385 | 1.356 to 1.387 | 1.356 to 1.386 |
| monitor_hysteresis (V) | 0.116 to 0.119 | 0.118 to 0.120 | 0.116 to 0.119 | 0.115 to 0.120 | 0.113 to 0.118 |

These are the ranges over the 20 samples (`signoff sim signoff/ldo.toml monitor --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`, commit 650900c). A ramp four times slower moves the thresholds by less than 1 mV at tt and ss_cold (a scratch copy of the bench, `--samples 0`, commit a54de75), so they are static. The sag gives no edge and the brown-out one fall and one rise at every corner, supply and load, 1 Ohm included (bench `brownout` at the five corners, commit a54de75). The 1 Ohm case is thin, though: at tt with 24 Ohm the restart pulls VIN down to 1.387 V, some 15 mV above the falling threshold, where 0.5 Ohm leaves it at 1.426 V (scratch copies of the bench with a 0.2 us step, commit 0374170).

With the lower falling threshold the line bench's dropout point belongs to the pass again: VOUT leaves its band at VIN of 1.462 V (tt) to 1.492 V (ff_cold) at 50 mA, with bias_ok at 0.995 of VIN there (commit cdceccb). The 2 ms start-up peak at ff_hot stays at 1.2141 V. The tester's sequence moves VOUT by 10.26 mV at ss_cold, against 9.89 mV without the hysteresis (commits cdceccb and ac7a103).

The operating point needed no help this time. The dc bench at the five corners with 20 samples each and the model bench at the five corners (20 samples each) converged with every row met (commit 0374170), and the dc deck at ss_hot ran dynamic gmin stepping 62 times both with and without the hysteresis (commits ac7a103 and 0374170, `--samples 0`). At the operating point of every bench VIN is at least 1.6 V, above the rising threshold whichever state the short is in, so the latch has one solution there. Its two states meet only in transients and in the line bench's dropout sweep, which comes down from 1.98 V. We did not reproduce the failure of the first level hysteresis, whose surroundings have changed since. No shared nodeset include was added, because nothing needed it and a `.nodeset` names nodes by a hierarchy that differs between the decks (xdut.xreg.xbias, xdut, xbias), while ngspice only warns about a nodeset on a missing node. Should a later change break the operating point, a nodeset of hold at 0 V and bias_ok at VIN in each deck's own hierarchy is the first thing to try.

## The rising threshold's spread reached 1.518 V

With all lower strips at l = 400 and the shorted piece at l = 130 the monitor rose at 1.4998 V and fell at 1.375 V at tt, but over 20 samples the rising threshold reached 1.5178 V at ss_cold against the limit of 1.52 V, with a sigma of 9 mV (`signoff sim signoff/ldo.toml monitor --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 20 -j 2` on the working tree over ac7a103).

Fix: the two lower strips at l = 405 and the shorted piece at l = 125, which move both thresholds down by about 10 mV. The rise now reaches at most 1.507 V and the fall lies at 1.356 to 1.387 V.

## A false restart in the brown-out bench

The first brown-out bench used the trapezoidal rule with a 5 us step and counted two falls and two rises at tt with 0.5 Ohm and 24 Ohm. Between time points VIN rang by some 4 mV after the restart, and bias_ok dropped for less than one step while VIN stood at 1.43 to 1.48 V, far above the falling threshold. The same case with a 0.2 us step showed one clean rise (scratch copies of the bench, `signoff sim` at tt, commit 0374170).

Fix: Gear integration and a 1 us step in the bench. It now takes about 80 s at a corner.

## The reverse-current guard

The guard lives in `ldo_buf`. A common-gate pfet pair compares VIN with vout (the pass drain). The vout side is a diode of four 4/2 um devices, the VIN side one 1/2 um device with its gate on that diode, and each sits in a well at its own source. Matched 2/8 um sinks draw equal currents from both, so the VIN side's drain (rev_sense) falls once VIN is less than about n Vt ln 16 above vout, some 0.1 V at 27 C. An inverter on vout turns that into rev. While rev is high the bias block's unit (ibn_rev) joins the VIN side's sink through a 0.42/1 switch, which raises the release threshold by some 50 mV. rev pulls ea_out to vss through a 1/0.5 nfet, and rev or hold pulls the pass gate to VIN through a 40/0.25 um pfet. That pfet gives 0.16 mA at ss_cold and 1.06 mA at ff_hot with VIN at 1.2 V and its drain 0.7 V lower, and leaks 0.14 nA at ff_hot (a scratch deck of the device alone).

The comparator is biased from vout through 2.5 MOhm of poly into an nfet diode, not from the bias block, because the bias core stops below about 1.2 V of VIN while vout still holds on its capacitor. It draws 0.60 to 0.84 uA over the corners (comparator_ua, 0.71 uA at tt). When VIN falls to 0 V the pull-up follows VIN down and the pass's drain-to-well diode conducts anyway, so that case is printed only.

The bench `reverse` reads the current at the vin pin, where the regulator's own supply current counts as forward. The load is a resistor, and every case must end with VOUT back within 1.5 %. On commit c00907e (`signoff sim signoff/ldo.toml reverse --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`) it gave:

| corner | reverse_ma | trip_min_mv | trip_max_mv | comparator_ua | loss_reverse_ma | loss_vout_v |
|---|---|---|---|---|---|---|
| tt | 0.020 | 74 | 82 | 0.71 | 1808 | 0.62 |
| ss_cold | 0.024 | 26 | 41 | 0.60 | 1326 | 0.72 |
| ss_hot | 0.031 | 100 | 115 | 0.65 | 2441 | 0.47 |
| ff_cold | 0.018 | 41 | 55 | 0.79 | 1354 | 0.69 |
| ff_hot | 0.030 | 110 | 122 | 0.84 | 2536 | 0.45 |

The trip is read where rev rises on the 1 us fall, so it includes the comparator's delay. The supply monitor's hold still acts first, at about 1.45 V, so the printed delays from VIN passing vout plus 0.1 V to the pass being off are negative. rev stays below 12 uV from 1.98 V down to 1.62 V at 50 mA (rev_quiet_v).

A scratch copy of the same commit with hold tied to vss at the gain stage, the buffer and the catch shows the comparator alone:

| corner | reverse_ma | off delays (ns, lo and hi from 1.62 V, lo and hi from 1.98 V) |
|---|---|---|
| tt | 0.020 | 40, 30, -226, 28 |
| ss_cold | 0.024 | -20, 102, -236, 78 |
| ss_hot | 0.031 | -19, -23, -131, -2 |
| ff_cold | 0.018 | 8, 77, -293, 64 |
| ff_hot | 0.029 | -35, -41, -179, -11 |

At 1 mA the pass current already falls under a tenth of its level before the trip, because the gate lags VIN on the fall, which is why those delays can be negative. Every case ended with VOUT back within 0.012 %.

- The bench's first version let ngspice take steps of up to 0.2 us, and at tt it read the trip at anything from 40 to 192 mV above vout (`signoff sim signoff/ldo.toml reverse --corner tt`, on the bench as first written, before commit 0b05dbd). The dip now runs with a 10 ns limit on the step.
- A supply sweep added after the fall to 0 V made the known-waveform test print the comparator current as loss_reverse_ma, because vectors first made after one analysis had gone with the next, and the failed `let` left the old value in place. Every figure is now a vector made before the first analysis and preset to a sentinel. A vector of length one is a scalar in ngspice and cannot be indexed.
- `signoff sim` rejected a reverse_ma of 0.029 mA as "not printed in mA" (a planted-fault trial at ff_hot). The bench lists its reverse figures in as_printed.
- The bench first read the current in the pass drain's 20 mOhm strap, with trapezoidal integration. It gave 0.044 to 0.22 mA over the corners on commit 6e97e43, which was ringing from one time step to the next, +-0.2 mA about a mean near zero while the gate followed VIN down at ff_hot (a scratch copy of the run deck with the waveforms written out). Read at the vin pin, the peak was still 0.20 mA at ff_hot. With `.option method=gear` the peak is 0.018 to 0.031 mA. A pull-up of 4 um in place of 40 um, tried as a planted fault on the strap reading, did not fail the row, since hold takes the pass off near 1.45 V and the replica and the gate floor then lift the gate.

The planted fault swaps the pull-up's drain and gate, so nothing pulls the pass gate to VIN in a dip. With the patch applied to a copy of commit c00907e the row read 0.86 mA at tt, 0.42 mA at ss_cold, 3.57 mA at ss_hot, 0.11 mA at ff_cold and 2.20 mA at ff_hot, each on the dip from 1.98 V at 50 mA, and failed at ss_hot and ff_hot (`signoff sim` at the five corners in that copy).

## The overshoot catch broke the operating point

The catch was built as a leaf of its own (`ldo_catch`): a 2/1 nfet on ea_out, a quarter of the buffer's transconductor, against about 0.2 uA from a copy of the bias unit, then an inverter and a nor with hold and rev driving a 40/0.5 nfet sink from VOUT. It met its rows at the five corners: overshoot_release 13.1 to 19.7 mV, restep_undershoot 16.6 to 27.2 mV, and at most 0.9 nA through the sink at no load over 20 samples (`signoff sim` of the benches release and catch, commit 30243fb). With it merged, ngspice's operating point failed at ss_cold. The stability bench's ops failed gmin and source stepping and its feedback-tap case ended on a false state, 13 of 20 test-bus samples ended on a false point after the tap was closed (VOUT at -0.31 V with 152 mA in the pass, the sink itself off), the line sweep stalled, and the model's regulator deck failed at most samples (`signoff sim` of testbus and model at the five corners, commit 1dfb30c). With the sink's gate tied to vss every bench converged. No bench option mended it: noopiter, itl1 of 1000, more gmin or source steps, rshunt, gshunt, the KLU solver, tighter pivoting and a nodeset on the catch's nodes were each tried on test-bus sample 2. The catch closes a second loop around VOUT whose gain (a current comparator, two logic stages and a 40 um sink) is far beyond the main loop's, and Newton cannot cross it while stepping.

Fix: the catch is held out of the build, and the re-step row is listed as missed (56.9 to 70.0 mV, commit 2dde338). The tracking zero's clamp and the release bench stay.

A second attempt drives the sink smoothly (commit f7d5e0d, kept in the history but not in the build). The reference's excess over the copy flows into a small diode and three mirrors multiply it, 15 times in a 7.5/1 nfet, up to some 10 times in a 50/0.5 pfet run from VOUT, and 160 times into an 80/0.5 sink. hold and rev pull the sense node and the sink's gate to ground. Because the sink current now rises smoothly and the pfet mirror has no supply while VOUT is low, where Newton starts, every operating point converged: testbus, stb, line and model at ss_cold and testbus and line at the other corners met every row, and at the five corners phase_margin was at least 78.3 deg, phase_margin_noload at least 72.1 deg, overshoot_release at most 19.7 mV, restep_undershoot 16.9 to 27.2 mV and the sink's idle current at most 0.002 uA over 20 samples. The release crossed VOUT's band 2 to 6 times, against 28 to 38 with the comparator drive. A first version with the pfet mirror on VIN (commit 390c62f) still failed one stability case at ss_cold. The catch goes into the build once the whole sign-off has run with it.

## The least phase below crossover

The loop's phase dips between 0.1 and 1 mA well below its crossover. With a case at 0.3 mA the least phase over every case is 9.36 deg at 186 Hz at tt and 9.34 to 10.1 deg over the five corners, the least at 250 Hz at ff_cold, each at 0.3 mA, where the loop gain is still some 60 dB (.ci/run on commit 96941c6). The loop is stable, since the gain never falls to one there. A large signal that cut the gain by 60 dB would ring near 200 Hz. The release runs do not show it: without a catch VOUT crosses its final band 2 to 4 times after a release (bench `release`, commit 2dde338).

## A second edge on a brown-out at ss_cold

With the guard merged and no catch, the brown-out to 1.25 V at ss_cold with 0.5 and 1 Ohm of supply and 24 Ohm gave two falls and two rises of bias_ok (row monitor_brownout_edges, .ci/run on commit 8d14f69). bias_ok fell at 1.371 V, rose again 0.6 us later for some 2 us, and fell for good. As hold rose, the gate charge of the hysteresis switch (2/0.5) kicked the divider's high-impedance nodes, so the pair flipped back before the switch had settled. A 0.42/0.5 switch cured the glitch but its on-resistance at low VIN took the rising threshold down to 1.449 V and the hysteresis under 100 mV.

Fix: 0.5 pF of MIM on the sense node swamps the kick. The brown-out then gives one fall at 1.371 V and one rise at 1.490 V in that case, and at the five corners every monitor and brownout row holds, with startup, bias and reverse unchanged (`signoff sim signoff/ldo.toml brownout monitor startup reverse bias` at the five corners, commit 0ac5f01).
