# coupled-divider-ldo: 1.2 V, 50 mA low-dropout regulator

The regulator supplies the 1.2 V core of a SKY130 microcontroller from its 1.62 to 1.98 V input rail. It delivers 0 to 50 mA into an external 4.7 uF capacitor with 10 to 200 mOhm of ESR and holds VOUT within 1.5 % of twice its 0.6 V reference over -40 to 125 C without trim. Three pins put it in a test mode in which the production tester reads the loop's offset and load regulation on an analog test bus.

The untrimmed accuracy comes from the coupled divider. The feedback divider's eight units and the large lvt input pair are drawn as one common-centroid array, so the pair's offset and the divider's ratio error see the same gradients. A MIM capacitor across the divider's upper leg, matched to the pair's input capacitance, keeps the divider's ratio flat in frequency. The IP is built from the kit's 1.8 V devices only, as transistor-level SPICE with the input pair, divider and Cff drawn and extracted.

## Pins

| pin | direction | range | function |
|---|---|---|---|
| vin | supply | 1.62 to 1.98 V | input supply, also the logic supply |
| vss | ground | 0 V | quiet ground of the divider, gain stage, bias, buffer and logic |
| vss_load | ground | 0 V | return of the internal 20 mA test load alone |
| vout | output | 1.2 V, 0 to 50 mA | to the external 4.7 uF capacitor; also the sense point |
| vref | input | 0.6 V | reference from the bench through 10 kOhm |
| atb | analog | 0 to vin | analog test bus, read by a 1 GOhm tester input with up to 100 pF of bus and cable |
| tm_fb, tm_out, tm_load | input | VIN logic, pulled down | test-mode pins |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VIN | 1.62 | 1.8 | 1.98 | V |
| junction temperature | -40 | 27 | 125 | C |
| load current | 0 | | 50 | mA |
| output capacitor | | 4.7 | | uF |
| its ESR | 10 | | 200 | mOhm |
| VREF | | 0.6 | | V |
| VREF source impedance | | 10 | | kOhm |
| test-bus capacitance | | | 100 | pF |

The regulator holds VOUT from no load to 50 mA. The pass device is 12 mm at 0.25 um, whose leakage at 125 C stays well under the divider's 5 uA, so VOUT sits at 1.2000 to 1.2002 V at no load over the five corners. A 75 kOhm floor from VIN to the pass gate keeps the gate pole high when the pass carries only the divider's current, and the lag network's return to ground follows the load, so the loop keeps at least 77 degrees of phase margin at 0 and 0.1 mA (`signoff sim signoff/ldo.toml iq stb --corner` at the five corners, commit f0ab9f0, extracted core). The rows from no load are in the table below.

The stability rows hold with the capacitor straight on the pin and again behind 2 nH and 50 mOhm of bond and trace, with 0, 200 pF or 2 nF of capacitance on the die side (row package_phase_margin). Every unity-gain crossing up to 100 MHz is judged, and in every case the only one is the loop's own, between 25 and 555 kHz (sign-off run on commit f6673d2).

## Supply guard

The guard keeps the regulator from harming the core it supplies when VIN sags, browns out or falls away. It has two parts: a supply monitor with a level hysteresis in the bias block, and a comparator of VIN against VOUT with a pull-up of the pass gate in the buffer.

A supply monitor holds the regulator off until VIN passes about 1.49 V, and turns it off again when VIN falls below about 1.37 V. It weighs VIN over about 2.48 against VREF, so it needs the reference to be present before VIN rises. While bias_ok is low, the test logic is held off and the gain stage's output is held at ground, so the pass is off. Over 20 mismatch samples at each of the five corners bias_ok rises at 1.471 to 1.507 V and falls at 1.356 to 1.387 V, with at least 113 mV between the two (bench `monitor`, commit 650900c). At 50 mA VOUT leaves its 1.5 % band at VIN of 1.462 to 1.492 V over the corners, where bias_ok is still high (dropout_v in the line bench, commit cdceccb). When the monitor releases, the pass charges the output capacitor for some 40 us at well over 100 mA (126 mA at tt with 0.5 Ohm of supply), which pulls VIN down through the supply's resistance. The hysteresis holds one clean edge through that: a VIN sag from 1.62 to 1.45 V and back with 10 mV of 10 kHz ripple gives no edge of bias_ok, and a brown-out to 1.25 V exactly one fall and one rise, at 0.05, 0.5 and 1 Ohm of supply with 24 Ohm and 1.2 kOhm of load at the five corners (bench `brownout`, commit cdceccb).

The monitor's figures over the corners are these (`signoff sim signoff/ldo.toml monitor brownout` at the five corners, commit 0ac5f01).

| figure | min | max | unit | condition |
|---|---|---|---|---|
| bias_ok rising threshold | 1.475 | 1.507 | V | VIN, slow ramp, 20 samples at each of the five corners |
| bias_ok falling threshold | 1.358 | 1.386 | V | the same |
| hysteresis | 0.115 | 0.121 | V | the same |
| bias_ok edges on a sag to 1.45 V | 0 | 0 | | 0.05, 0.5 and 1 Ohm, 24 Ohm and 1.2 kOhm |
| bias_ok edges on a brown-out to 1.25 V | 2 | 2 | | one fall and one rise, the same cases |

![VIN, bias_ok and VOUT over a brown-out to 1.25 V at tt](curves/brownout.png)

The comparator weighs VIN against VOUT with a common-gate pair of 16:1 width ratio, run from VOUT itself, because VOUT holds up on its capacitor while the bias block stops as VIN falls. It trips when VIN is less than some 24 mV (ss_cold) to 125 mV (ff_hot) above VOUT on a 1 us fall. It then pulls the gain stage's output to ground and the pass gate to VIN, and hold does the same whenever bias_ok is low. It draws 0.60 to 0.84 uA from VOUT and stays quiet from 1.98 V down to 1.62 V at 50 mA. When VIN falls from 1.62 V or 1.98 V to 1.0 V in 1 us and stays there for 50 us, at most 0.031 mA flows back into the supply at 1 and 50 mA, and VOUT returns to within 0.012 % once VIN is back (row reverse_current, `signoff sim signoff/ldo.toml reverse` at the five corners, commit d185155). The guard is specified for a fall of 1 us or slower. A fall to 1.0 V in 300 ns lets up to 7.3 mA back at ss_cold and 50 mA, and one in 100 ns up to 61 mA. Below about 0.5 V of VIN the pass's drain-to-well diode conducts whatever its gate does: when VIN falls to 0 V in 1 us at 1 mA, 1.3 A (ss_cold) to 2.5 A (ff_hot) flows back at the peak and VOUT is down to 0.45 to 0.72 V 50 us later (same run).

When a 50 mA load is released in 1 us, VOUT rises by 13.1 to 19.7 mV over the five corners and both ESR ends (row overshoot_release). Afterwards only the divider's 5 uA pulls VOUT down, so VOUT stands some 15 mV high 1 ms later with the loop at its bottom, and a 50 mA load that returns then undershoots by 56.9 to 70.0 mV, against the 40 mV of the load-step row (row restep_undershoot, bench `release` at the five corners, commit 2dde338). That row is listed as missed until an overshoot catch is in the build.

## Test mode

| tm_fb | tm_out | tm_load | on the bus | internal load |
|---|---|---|---|---|
| 0 | 0 | x | nothing | tm_load |
| 1 | 0 | x | precharged to half of VOUT, then vfb through 200 kOhm | tm_load |
| 0 | 1 | x | vout (sense) | tm_load |
| 1 | 1 | x | precharged to half of VOUT | tm_load |

Every output of the test logic is held at 0 while bias_ok is low. The feedback tap reaches the bus through 200 kOhm, so the bus capacitance stays out of the loop. Code 11 never joins vfb to vout. The internal load draws 15 to 25 mA from VOUT into vss_load.

Closing the feedback tap onto a bus at 0 V would move VOUT by about 250 mV for some 2 ms (bench `function` at tt on an earlier build without the precharge, schematic). When code 10 is selected, the bus is therefore first driven to about 0.6 V, and the tap closes only 115 to 197 us later over the five corners (row test_tap_delay, sign-off run on commit f6673d2) and 113 to 259 us at the process crossings (`make crossings`, commit 6eae691), when a delay in the test block has run out. Leaving code 10 resets the delay at once, so a glitch through code 10 closes nothing. Because the selection waits for bias_ok, which now also waits for the supply monitor, a tester that holds tm_fb high through power-up is served in the same way, and VOUT has settled before the tap closes.

The tester loads VOUT with 1 mA (1.2 kOhm) throughout, and its meter reaches ATB through a relay. The sequence is:

1. Code 10. The meter relay closes within 50 us of it, or before VIN rises where tm_fb is held through power-up, and stays closed until the reading. Read 500 us after code 10 is set, or 500 us after VIN reaches 1.62 V where tm_fb is held through power-up. The offset is V(atb) minus VREF.
2. Code 01, and read VOUT 200 us later with tm_load off.
3. tm_load on, and read VOUT again 1 ms later. The load current is the change in supply current. The lead-lag network leaves a tail of some 50 us in VOUT, so a reading 200 us after the load change overstates the load regulation several times over.
4. Code 00 to leave the test mode.

A reading taken before the feedback tap has closed returns the precharge level, which lies within a few mV of the true reading, so the wait in step 1 must never be shortened. The precharge serves only a meter that is on the bus before the tap closes. A relay closing 300 us into code 10 onto a cable left at 0 V lifts VOUT by 234 to 262 mV and leaves the reading 2 to 2.7 mV off 500 us later (bench `function` at the five corners on commit 10341f9), while one closing at 50 us moves VOUT by at most 0.38 mV (rows test_meter_vout and test_meter_read). The 1 mA load is kept because nothing but the load pulls VOUT down after a load is released. Without it, the sequence bench still reads within 0.13 mV, but after a 50 mA release VOUT stays 15 to 19 mV high for milliseconds, and the bench `function` then reads the load regulation as 477 to 1110 mV/A (copies of the benches `testseq` and `function` without their load, at the five corners on commit c15da65).

## Electrical characteristics

<!-- electrical table: written by doc/write_tables.py from the sign-off run; do not edit by hand -->
Figures from `signoff run signoff/ldo.toml` on commit 96941c6 (signoff 1.6c, verdict OPEN) and `signoff run signoff/core.toml` (verdict PASS). Minimum and maximum are taken over tt, ss_cold, ss_hot, ff_cold, ff_hot and the mismatch samples, and typical is tt without mismatch.

| parameter | min | typ | max | unit | limit | source | status |
|---|---|---|---|---|---|---|---|
| function_typ | 0.0257 | 0.0257 | 0.0257 | % | at most 1.5 | extracted core | met |
| function | 0.0134 | 0.0257 | 0.0670 | % | at most 1.5 | extracted core | met |
| total_error | 0.00302 | 0.00584 | 0.236 | % | at most 1.5 | extracted core | met |
| load_reg | 1.10 | 1.26 | 1.59 | mV/A | within 20 | extracted core | met |
| phase_margin | 78.8 | 79.7 | 80.1 | deg | at least 50 | extracted core | met |
| undershoot | 14.5 | 18.5 | 21.9 | mV | at most 40 | extracted core | met |
| testbus_fb | 0.0613 | 0.121 | 0.130 | mV | at most 0.3 | extracted core | met |
| testbus_out | 0.000820 | 0.00107 | 0.00175 | mV | at most 0.3 | extracted core | met |
| iq | 33.4 | 33.4 | 33.4 | uA | at most 80 | extracted core | met |
| startup | 2.16 | 15.1 | 48.0 | us | at most 1000 | extracted core | met |
| model_agreement | 0.000362 | 0.000429 | 0.000506 | % | at most 0.2 | model | met |
| rtl_bench | 0 | 0 | 0 |  | 0 | logic simulation | met |
| rtl_reset | 0 | 0 | 0 |  | 0 | logic simulation | met |
| flow_slack_slow | 1.08 | 1.08 | 1.08 | ns | at least 0 | routed logic | met |
| flow_slack_fast | 0.360 | 0.360 | 0.360 | ns | at least 0 | routed logic | met |
| flow_route | 0 | 0 | 0 |  | 0 | routed logic | met |
| psrr (stretch) | 46.0 | 54.1 | 56.1 | dB | at least 40 | extracted core | met |
| noise (stretch) | 27.3 | 32.8 | 38.5 | uVrms | at most 80 | extracted core | met |
| ea_offset_sigma | 0.505 | 0.505 | 0.505 | mV | at most 0.7 | extracted core | met |
| ea_gain | 73.3 | 81.0\* | 82.8 | dB | at least 62 | extracted core | met |
| bias_ok_low_before_start | 0.0142 | 0.0630 | 0.102 | V | at most 0.2 | schematic | met |
| bias_ok_holds | 0.997 | 0.997 | 0.999 |  | at least 0.9 | schematic | met |
| phase_margin_fb_tap | 74.2 | 76.7 | 78.3 | deg | at least 50 | extracted core | met |
| package_phase_margin | 81.2 | 83.0 | 84.4 | deg | at least 50 | extracted core | met |
| testbus_load | 16.1 | 19.6 | 23.8 | mA | 15 to 25 | extracted core | met |
| testbus_load_reg | 1.56 | 1.86 | 2.27 | mV/A | within 20 | extracted core | met |
| test_tap_ron | 629 | 725 | 1519 | Ohm | at most 5000 | schematic | met |
| test_tap_leak | 0.000420 | 0.000611 | 0.183 | nA | at most 1 | schematic | met |
| test_logic_table | 0 | 0 | 0 |  | 0 | schematic | met |
| test_logic_levels | 0 | 0 | 0 |  | 0 | schematic | met |
| test_precharge_level | 1.08 | 1.61 | 3.23 | mV | within 10 | schematic | met |
| test_tap_vout | 0.269 | 0.375 | 0.571 | mV | at most 18 | extracted core | met |
| test_read_fb | 0.0616 | 0.121 | 0.129 | mV | at most 0.3 | extracted core | met |
| test_read_out | 0.000550 | 0.000847 | 0.00151 | mV | at most 0.3 | extracted core | met |
| test_read_load_reg | 1.36 | 1.66 | 2.03 | mV/A | within 20 | extracted core | met |
| test_bus_leak | 0.00204 | 0.00239 | 0.178 | nA | at most 0.3 | schematic | met |
| test_tap_delay | 115 | 151 | 197 | us | 100 to 300 | schematic | met |
| test_meter_vout | 0.269 | 0.375 | 0.549 | mV | at most 18 | extracted core | met |
| test_meter_read | 0.0616 | 0.121 | 0.129 | mV | at most 0.3 | extracted core | met |
| test_sequence_read | 0.0616 | 0.121 | 0.130 | mV | at most 0.3 | extracted core | met |
| test_sequence_vout | 0.470 | 0.470 | 10.4 | mV | at most 18 | extracted core | met |
| startup_peak | 1.202 | 1.207 | 1.214 | V | at most 1.218 | extracted core | met |
| line_regulation | 0.164 | 0.180 | 0.236 | mV/V | at most 5 | extracted core | met |
| line_transient | 1.99 | 2.19 | 2.33 | mV | at most 18 | extracted core | met |
| noload_error | 0.00354 | 0.00652 | 0.236 | % | at most 1.5 | extracted core | met |
| phase_margin_noload | 72.1 | 79.0 | 79.8 | deg | at least 50 | extracted core | met |
| undershoot_noload | 16.4 | 21.0 | 25.9 | mV | at most 40 | extracted core | met |
| iq_corners | 29.3 | 33.4 | 40.9 | uA | at most 80 | extracted core | met |
| psrr_target | 46.0 | 54.1 | 56.1 | dB | at least 45 | extracted core | met |
| model_total_error | 0.00323 | 0.00559 | 0.0118 | % | at most 1.5 | model | met |
| model_agreement_samples | 0.000372 | 0.000426\* | 0.000575 | % | at most 0.2 | model | met |
| flow_routed_bench | 0 | 0 | 0 |  | 0 | routed logic | met |
| flow_routed_reset | 0 | 0 | 0 |  | 0 | routed logic | met |
| monitor_hysteresis | 0.117 | 0.118\* | 0.119 | V | at least 0.1 | schematic | met |
| monitor_rise | 1.48 | 1.49\* | 1.50 | V | 1.3 to 1.52 | schematic | met |
| monitor_fall | 1.36 | 1.37\* | 1.39 | V | 1.3 to 1.4 | schematic | met |
| monitor_sag_edges | 0 | 0 | 0 |  | 0 | extracted core | met |
| monitor_brownout_edges | 0 | 0 | 0 |  | 0 | extracted core | met |
| reverse_current | 0.0175 | 0.0199 | 0.0310 | mA | at most 1 | extracted core | met |
| overshoot_release | 13.1 | 16.6 | 19.7 | mV | at most 40 | extracted core | met |
| restep_undershoot | 56.9 | 62.7 | 70.0 | mV | at most 40 | extracted core | missed, listed |
| core_flatness | 0.191 | 0.191 | 6.50 | % | at most 8 | extracted core | met |

\* median of the tt mismatch samples, where the run has no nominal tt point for the bench
<!-- end of electrical table -->

The table gives every row of the sign-off over the five corners (tt, ss_cold, ss_hot, ff_cold and ff_hot) and, where the row has them, the 20 mismatch samples at each. Typical is tt at the nominal sample. The source column says what was simulated: the extracted core is the drawn input pair, divider and Cff extracted by Magic with the other blocks from their schematics; schematic means that the bench holds no core; model means the Python model of the error and noise budget, fed by block simulations at the same corner and sample; the logic rows come from Icarus simulations of the RTL and of the routed netlist.

## Typical curves

Every curve comes from `make datasheet`, which runs `sweeps/datasheet.toml` at the five corners with the extracted core and plots what the benches write. Each picture names its run in small print.

![Loop gain and phase at no load, 1 and 50 mA](curves/loop_gain.png)

![1 to 50 mA load step](curves/load_step.png)

![VOUT against load at the five corners](curves/load_regulation.png)

![Supply rejection against frequency at 50 mA](curves/psrr.png)

![Output noise density at 1 and 50 mA](curves/noise.png)

## Error budget

VOUT is twice the voltage at vfb, scaled by the divider's ratio error. The pair's offset and the gain stage's finite gain move vfb away from VREF, the load drop follows from the pass device's transconductance and the loop gain between 1 and 50 mA, and the test block's leakage into vfb adds a small term through the upper leg. The model (`model/ldo_model.py`) writes these terms out, and its command bench takes each one from block simulations of the extracted core, the gain stage, the buffer and the pass device at the corner and sample it is given. It then runs the whole regulator's DC sweep at the same corner and sample and prints the difference. The table above gives that agreement at every corner (row model_agreement) and over the 20 mismatch samples at tt (row model_agreement_samples), together with the model's own total error (row model_total_error).

The two random terms are the gain stage's offset and the divider's ratio. `make montecarlo` draws both from 200 mismatch samples of the block decks at tt, takes the rest of the budget from the nominal tt sample, and sets the model's error distribution beside the 20 transistor samples of the model bench. Its run on commit ed6bdb7 took 7.2 minutes on 2 cores and exited with 0.

| figure | model, 200 samples | transistors, 20 samples |
|---|---|---|
| offset sigma | 0.514 mV | |
| ratio error sigma | 0.0526 % | |
| mean error | 0.0050 % | -0.038 % |
| sigma | 0.107 % | 0.099 % |
| mean plus 4 sigma | 0.433 % | 0.434 % |
| worst sample | 0.337 % | 0.232 % |
| samples over 1.5 % | 0 | 0 |

The 4-sigma error stands at 0.433 % against the specification's 1.5 %. The record covers tt alone. At the other four corners the model bench's nominal error is at most 0.012 % (ff_hot, sign-off run on commit f6673d2), and row ea_offset_sigma holds the offset's sigma over 20 samples at each corner.

![The model's error distribution beside the transistor samples](curves/montecarlo.png)

The noise budget adds the gain stage's input-referred noise density with both inputs held, and the thermal noise of the divider and of the reference's 10 kOhm source, shapes their sum by the closed loop and integrates it from 10 Hz to 100 kHz. At tt and 50 mA the model gives 32.81 uVrms, against 32.76 uVrms from the bench `noise` on the whole regulator (both from the sign-off run on commit f6673d2).

## Layout

The input pair, the divider and Cff are drawn as one common-centroid array by `layout/ldo_core.py` and extracted by Magic for every row that holds the core. The pair's 32 fingers stand in two rows of ABBA inside their own n-well, with a dummy at each row end. The eight divider units lie in two groups above and below the pair, and Cff sits on the right. The drawn core measures 183 by 65.3 um (`make layout`) and passes DRC and LVS in its own sign-off configuration, `signoff/core.toml`.

![The drawn core](ldo_core.png)

## Limits of this datasheet

- A 50 mA load that returns within milliseconds of a release to no load undershoots by up to 70 mV, as given under the supply guard.
- The reverse-current figure holds for a VIN fall of 1 us or slower, and a fall to 0 V draws amperes back through the pass's drain-to-well diode.
- Nothing limits the output current yet, so a short on VOUT and the charging of the output capacitor at start-up draw several hundred mA (review C2 and N1 in the design review).
- The gain stage, buffer, pass device, bias block, test block and logic are simulated from their schematics with estimated wire loads. Only the core is drawn.
