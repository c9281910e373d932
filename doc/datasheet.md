# coupled-divider-ldo: 1.2 V, 50 mA low-dropout regulator

The regulator supplies the 1.2 V core of a SKY130 microcontroller from its 1.62 to 1.98 V input rail. It delivers 1 to 50 mA into an external 4.7 uF capacitor with 10 to 200 mOhm of ESR and holds VOUT within 1.5 % of twice its 0.6 V reference over -40 to 125 C without trim. Three pins put it in a test mode in which the production tester reads the loop's offset and load regulation on an analog test bus.

The untrimmed accuracy comes from the coupled divider. The feedback divider's eight units and the large lvt input pair are drawn as one common-centroid array, so the pair's offset and the divider's ratio error see the same gradients. A MIM capacitor across the divider's upper leg, matched to the pair's input capacitance, keeps the divider's ratio flat in frequency. The IP is built from the kit's 1.8 V devices only, as transistor-level SPICE with the input pair, divider and Cff drawn and extracted.

## Pins

| pin | direction | range | function |
|---|---|---|---|
| vin | supply | 1.62 to 1.98 V | input supply, also the logic supply |
| vss | ground | 0 V | quiet ground of the divider, gain stage, bias, buffer and logic |
| vss_load | ground | 0 V | return of the internal 20 mA test load alone |
| vout | output | 1.2 V, 1 to 50 mA | to the external 4.7 uF capacitor; also the sense point |
| vref | input | 0.6 V | reference from the bench through 10 kOhm |
| atb | analog | 0 to vin | analog test bus, read by a 1 GOhm tester input with up to 100 pF of bus and cable |
| tm_fb, tm_out, tm_load | input | VIN logic, pulled down | test-mode pins |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VIN | 1.62 | 1.8 | 1.98 | V |
| junction temperature | -40 | 27 | 125 | C |
| load current | 1 | | 50 | mA |
| output capacitor | | 4.7 | | uF |
| its ESR | 10 | | 200 | mOhm |
| VREF | | 0.6 | | V |
| VREF source impedance | | 10 | | kOhm |
| test-bus capacitance | | | 100 | pF |

The load must never fall below 1 mA. At no load and 125 C the pass device's leakage exceeds what the divider draws, and VOUT rises towards VIN: 1.962 V at ff_hot (`signoff sim signoff/ldo.toml iq --corner ff_hot`, commit b64946d, extracted core) and up to 1.610 V at the process crossings with 1.62 V (`make crossings`, commit 472993e). Cold, the loop still holds 1.200 V at no load, but with a phase margin of only -3.7 degrees at ff_cold (sign-off run on commit b64946d) and -1.8 to 6.1 degrees at the cold crossings (`make crossings`, commit 472993e). From 1 mA up every corner and crossing holds VOUT within its limit with at least 50 degrees of margin, as the table below shows.

The stability rows hold with the capacitor straight on the pin and again behind 2 nH and 50 mOhm of bond and trace, with 0, 200 pF or 2 nF of capacitance on the die side (row package_phase_margin). Every unity-gain crossing up to 100 MHz is judged, and in every case the only one is the loop's own, between 9 and 270 kHz.

## Test mode

| tm_fb | tm_out | tm_load | on the bus | internal load |
|---|---|---|---|---|
| 0 | 0 | x | nothing | tm_load |
| 1 | 0 | x | precharged to half of VOUT, then vfb through 200 kOhm | tm_load |
| 0 | 1 | x | vout (sense) | tm_load |
| 1 | 1 | x | precharged to half of VOUT | tm_load |

Every output of the test logic is held at 0 while bias_ok is low. The feedback tap reaches the bus through 200 kOhm, so the bus capacitance stays out of the loop. Code 11 never joins vfb to vout. The internal load draws 15 to 25 mA from VOUT into vss_load.

Closing the feedback tap onto a bus at 0 V would move VOUT by about 250 mV for some 2 ms (bench `function` at tt on an earlier build without the precharge, schematic). When code 10 is selected, the bus is therefore first driven to about 0.6 V, and the tap closes only @DELAY@ later (row test_tap_delay), when a delay in the test block has run out. Leaving code 10 resets the delay at once, so a glitch through code 10 closes nothing. Because the selection waits for bias_ok, a tester that holds tm_fb high through power-up is served in the same way, and VOUT has settled before the tap closes.

The tester loads VOUT with 1 mA (1.2 kOhm) throughout, and its meter reaches ATB through a relay. The sequence is:

1. Code 10. The meter relay closes within 50 us of it, or before VIN rises where tm_fb is held through power-up, and stays closed until the reading. Read 500 us after code 10 is set, or 500 us after VIN reaches 1.62 V where tm_fb is held through power-up. The offset is V(atb) minus VREF.
2. Code 01, and read VOUT 200 us later with tm_load off.
3. tm_load on, and read VOUT again 1 ms later. The load current is the change in supply current. The lead-lag network leaves a tail of some 50 us in VOUT, so a reading 200 us after the load change overstates the load regulation several times over.
4. Code 00 to leave the test mode.

A reading taken before the feedback tap has closed returns the precharge level, which lies within a few mV of the true reading, so the wait in step 1 must never be shortened. The precharge serves only a meter that is on the bus before the tap closes. A relay closing 300 us into code 10 onto a cable left at 0 V lifts VOUT by 234 to 262 mV and leaves the reading 2 to 2.7 mV off 500 us later (bench `function` at the five corners on commit 10341f9), while one closing at 50 us moves VOUT by at most 0.38 mV (rows test_meter_vout and test_meter_read). Without the 1 mA load, the offset reads up to 34 mV high at ff_hot, where the pass leakage lifts VOUT, and up to 7 mV high at ff_cold (a copy of the bench `testseq` without its load, run once at each corner on commit 4a2dc37).

## Electrical characteristics

<!-- electrical table: written by doc/write_tables.py from the sign-off run; do not edit by hand -->
<!-- end of electrical table -->

The table gives every row of the sign-off over the five corners (tt, ss_cold, ss_hot, ff_cold and ff_hot) and, where the row has them, the 20 mismatch samples at each. Typical is tt at the nominal sample. The source column says what was simulated: the extracted core is the drawn input pair, divider and Cff extracted by Magic with the other blocks from their schematics; schematic means that the bench holds no core; model means the Python model of the error and noise budget, fed by block simulations at the same corner and sample; the logic rows come from Icarus simulations of the RTL and of the routed netlist.

## Typical curves

Every curve comes from `make datasheet`, which runs `sweeps/datasheet.toml` at the five corners with the extracted core and plots what the benches write. Each picture names its run in small print.

![Loop gain and phase at 1 and 50 mA](curves/loop_gain.png)

![1 to 50 mA load step](curves/load_step.png)

![VOUT against load at the five corners](curves/load_regulation.png)

![Supply rejection against frequency at 50 mA](curves/psrr.png)

![Output noise density at 1 and 50 mA](curves/noise.png)
