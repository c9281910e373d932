# Process crossings

The regulator is signed off at tt, ss_cold, ss_hot, ff_cold and ff_hot, where resistors and capacitors move with the transistors. The specification's ranges also allow the crossings, in which supply, temperature, transistor corner and resistor corner move apart. We ran each block's shortest bench once at eight such crossings, outside CI, before counting the corners as closed. The core (input pair, divider and Cff) is the drawn core, extracted by Magic, in every bench. The gain stage's other devices, the buffer, the pass device, the bias block and the test block are still simulated from their schematics, which is why `signoff sim` reports every row "on the schematic".

The crossings live in `sweeps/crossings.toml`, which includes `signoff/ldo.toml` and adds eight corners with the same bench conditions as the locked ones. CI runs only the configurations in `signoff/`, so it never sees them.

| corner | process | VIN | temperature | resistors and capacitors |
|---|---|---|---|---|
| xff_lv_hot_rlo | ff | 1.62 V | 125 C | low |
| xff_lv_hot_rhi | ff | 1.62 V | 125 C | high |
| xss_cold_rlo | ss | 1.62 V | -40 C | low |
| xff_hv_cold_rhi | ff | 1.98 V | -40 C | high |
| xsf_hv_hot | sf | 1.98 V | 125 C | typical |
| xfs_lv_cold | fs | 1.62 V | -40 C | typical |
| xsf_hv_cold_rlo | sf | 1.98 V | -40 C | low |
| xfs_lv_hot_rhi | fs | 1.62 V | 125 C | high |

The kit moves resistors and capacitors together, both low or both high. A corner that names neither, as tt does, gets the kit's typical resistors and capacitors, so the two single crossings at sf and fs run with typical ones.

## The run

The main run of this note was made on commit 472993e, in the project's checkout, with the circuits, benches, layout script and configurations of the crossing benches as in that commit. It is

```
make crossings
```

which draws the core (`make layout`) and runs

```
signoff sim sweeps/crossings.toml dc stb stbpkg step iq startup testbus ea testblk \
  --corner xff_lv_hot_rlo,xff_lv_hot_rhi,xss_cold_rlo,xff_hv_cold_rhi,xsf_hv_hot,xfs_lv_cold,xsf_hv_cold_rlo,xfs_lv_hot_rhi \
  --samples 0 --out build/crossings -j 3
```

It took 174 s (2.9 minutes) on 3 cores, drawing included, and exited with 0: every row that `signoff sim` judges was met at every crossing. The target fails when any run fails or any row that `signoff sim` judges is missed. Every bench ran at every crossing and checked that the bias block was alive.

The same command on commit 10341f9, before the test block's output tap and feedback tap delay were mended, exited non-zero, because rows test_tap_ron and test_tap_delay were missed at xsf_hv_cold_rlo. The two sections on those rows below give its figures. Between the two runs only the test block changed, and every other figure of the tables moved by less than its last printed digit, apart from testbus_out, which follows the output tap's resistance, and the startup time at four crossings, which moved by 0.03 to 0.25 us.

With `--samples 0`, `signoff sim` leaves the rows that have mismatch samples out of its judgement, but every bench still runs once at the nominal sample, without mismatch. Those rows (total_error, testbus_fb, testbus_out, testbus_load, ea_gain and ea_offset_sigma) are compared with their limits below by hand, at the nominal sample only. The rows iq and package_phase_margin are judged by `signoff sim` at every crossing, although the limit of iq is set at 1.8 V and 27 C alone.

| row | figure | limit |
|---|---|---|
| total_error | dc.error_pct | at most 1.5 % |
| load_reg | dc.load_reg_mv_per_a | within 20 mV/A |
| phase_margin | stb.pm_deg | at least 50 deg |
| gain margin | stb.gm_db | none, printed |
| phase_margin_fb_tap | stb.pm_fbtap_deg | at least 50 deg |
| package_phase_margin | stbpkg.pm_deg | at least 50 deg |
| least phase below crossover | stb.phase_low_min_deg, stb.phase_low_min_hz | none, printed |
| undershoot | step.undershoot_mv | at most 40 mV |
| testbus_fb | testbus.fb_err_mv | at most 0.3 mV |
| testbus_out | testbus.out_err_mv | at most 0.3 mV |
| testbus_load | testbus.load_ma | 15 to 25 mA |
| testbus_load_reg | testbus.load_reg_mv_per_a | within 20 mV/A |
| iq | iq.iq_ua | at most 80 uA, at tt |
| startup | startup.settle_us | at most 1000 us |
| ea_gain | ea.gain_db | at least 62 dB |
| ea offset, nominal | ea.offset_mv | none, the row ea_offset_sigma is a sigma over samples |
| test_tap_ron | testblk.ron_ohm | at most 5000 Ohm |
| test_tap_leak | testblk.leak_na | at most 1 nA |
| test_bus_leak | testblk.leak_bus_na | at most 0.3 nA |
| test_logic_table | testblk.logic_errors | 0 |
| test_logic_levels | testblk.logic_bad_levels | 0 |
| test_precharge_level | testblk.pre_level_err_mv | within 10 mV |
| test_tap_delay | testblk.tap_delay_us | 100 to 300 us |
| no-load VOUT | iq.vout_noload_v | none, printed |
| no-load phase margin | stb.pm_noload_deg | none, printed |

The least phase below crossover is the least phase of the loop gain below its first unity-gain crossing, over the loaded cases of the bench `stb`. It is printed and not judged. The bias rows come from the bench `bias`, which is not among the nine benches, so no bias row was printed.

## Results at each crossing

Every figure in these tables comes from the `make crossings` run above, except the two rows marked "20 samples" at xfs_lv_hot_rhi, which come from the run of the bench `ea` given under the gain stage below.

### xff_lv_hot_rlo

| row | figure | result |
|---|---|---|
| total_error | 0.0116 % | met at the nominal sample |
| load_reg | 2.42 mV/A | met |
| phase_margin | 63.7 deg | met |
| gain margin | 25.4 dB | printed |
| phase_margin_fb_tap | 54.2 deg | met |
| package_phase_margin | 64.4 deg | met |
| least phase below crossover | 17.0 deg at 616 Hz | printed |
| undershoot | 28.7 mV | met |
| testbus_fb | 0.062 mV | met at the nominal sample |
| testbus_out | 0.000784 mV | met at the nominal sample |
| testbus_load | 21.3 mA | met at the nominal sample |
| testbus_load_reg | 3.34 mV/A | met |
| iq | 29.7 uA | met (limit set at tt) |
| startup | 1.16 us | met |
| ea_gain | 72.8 dB | met at the nominal sample |
| ea offset, nominal | 0.0591 mV | printed |
| test_tap_ron | 1247 Ohm | met |
| test_tap_leak | 0.169 nA | met |
| test_bus_leak | 0.177 nA | met |
| test_logic_table | 0 | met |
| test_logic_levels | 0 | met |
| test_precharge_level | 2.65 mV | met |
| test_tap_delay | 144 us | met |
| no-load VOUT | 1.6056 V | printed |
| no-load phase margin | no crossover at no load | printed |

### xff_lv_hot_rhi

| row | figure | result |
|---|---|---|
| total_error | 0.0122 % | met at the nominal sample |
| load_reg | 2.28 mV/A | met |
| phase_margin | 72.5 deg | met |
| gain margin | 25.6 dB | printed |
| phase_margin_fb_tap | 63.5 deg | met |
| package_phase_margin | 73.2 deg | met |
| least phase below crossover | 20.6 deg at 443 Hz | printed |
| undershoot | 29.3 mV | met |
| testbus_fb | 0.0827 mV | met at the nominal sample |
| testbus_out | 0.000812 mV | met at the nominal sample |
| testbus_load | 16.2 mA | met at the nominal sample |
| testbus_load_reg | 3.8 mV/A | met |
| iq | 21.7 uA | met (limit set at tt) |
| startup | 5.92 us | met |
| ea_gain | 75.6 dB | met at the nominal sample |
| ea offset, nominal | 0.0659 mV | printed |
| test_tap_ron | 1249 Ohm | met |
| test_tap_leak | 0.169 nA | met |
| test_bus_leak | 0.177 nA | met |
| test_logic_table | 0 | met |
| test_logic_levels | 0 | met |
| test_precharge_level | 2.03 mV | met |
| test_tap_delay | 259 us | met |
| no-load VOUT | 1.6095 V | printed |
| no-load phase margin | no crossover at no load | printed |

### xss_cold_rlo

| row | figure | result |
|---|---|---|
| total_error | 0.00668 % | met at the nominal sample |
| load_reg | 1.89 mV/A | met |
| phase_margin | 65.1 deg | met |
| gain margin | 25.5 dB | printed |
| phase_margin_fb_tap | 55.1 deg | met |
| package_phase_margin | 66 deg | met |
| least phase below crossover | 14.1 deg at 588 Hz | printed |
| undershoot | 24.1 mV | met |
| testbus_fb | 0.0971 mV | met at the nominal sample |
| testbus_out | 0.00165 mV | met at the nominal sample |
| testbus_load | 23.7 mA | met at the nominal sample |
| testbus_load_reg | 2.85 mV/A | met |
| iq | 24.9 uA | met (limit set at tt) |
| startup | 23.6 us | met |
| ea_gain | 77.5 dB | met at the nominal sample |
| ea offset, nominal | 0.0136 mV | printed |
| test_tap_ron | 1296 Ohm | met |
| test_tap_leak | 0.00042 nA | met |
| test_bus_leak | 0.00276 nA | met |
| test_logic_table | 0 | met |
| test_logic_levels | 0 | met |
| test_precharge_level | 4.12 mV | met |
| test_tap_delay | 115 us | met |
| no-load VOUT | 1.2001 V | printed |
| no-load phase margin | 6.08 deg | printed |

### xff_hv_cold_rhi

| row | figure | result |
|---|---|---|
| total_error | 0.0123 % | met at the nominal sample |
| load_reg | 1.8 mV/A | met |
| phase_margin | 75.6 deg | met |
| gain margin | 25.2 dB | printed |
| phase_margin_fb_tap | 67 deg | met |
| package_phase_margin | 76.5 deg | met |
| least phase below crossover | 24.6 deg at 578 Hz | printed |
| undershoot | 22.2 mV | met |
| testbus_fb | 0.138 mV | met at the nominal sample |
| testbus_out | 0.00138 mV | met at the nominal sample |
| testbus_load | 17.9 mA | met at the nominal sample |
| testbus_load_reg | 3.03 mV/A | met |
| iq | 18 uA | met (limit set at tt) |
| startup | 14.9 us | met |
| ea_gain | 76.9 dB | met at the nominal sample |
| ea offset, nominal | 0.0729 mV | printed |
| test_tap_ron | 887 Ohm | met |
| test_tap_leak | 0.000781 nA | met |
| test_bus_leak | 0.00204 nA | met |
| test_logic_table | 0 | met |
| test_logic_levels | 0 | met |
| test_precharge_level | 0.814 mV | met |
| test_tap_delay | 193 us | met |
| no-load VOUT | 1.2002 V | printed |
| no-load phase margin | -1.82 deg | printed |

### xsf_hv_hot

| row | figure | result |
|---|---|---|
| total_error | 0.00857 % | met at the nominal sample |
| load_reg | 1.63 mV/A | met |
| phase_margin | 69.7 deg | met |
| gain margin | 23.6 dB | printed |
| phase_margin_fb_tap | 60.2 deg | met |
| package_phase_margin | 70.5 deg | met |
| least phase below crossover | 16.3 deg at 460 Hz | printed |
| undershoot | 24.3 mV | met |
| testbus_fb | 0.0698 mV | met at the nominal sample |
| testbus_out | 0.000985 mV | met at the nominal sample |
| testbus_load | 18.4 mA | met at the nominal sample |
| testbus_load_reg | 2.94 mV/A | met |
| iq | 25 uA | met (limit set at tt) |
| startup | 0 us (in band before VIN reached 1.98 V) | met |
| ea_gain | 73.9 dB | met at the nominal sample |
| ea offset, nominal | 0.0405 mV | printed |
| test_tap_ron | 639 Ohm | met |
| test_tap_leak | 0.114 nA | met |
| test_bus_leak | 0.178 nA | met |
| test_logic_table | 0 | met |
| test_logic_levels | 0 | met |
| test_precharge_level | 1.49 mV | met |
| test_tap_delay | 161 us | met |
| no-load VOUT | 1.3363 V | printed |
| no-load phase margin | no crossover at no load | printed |

### xfs_lv_cold

| row | figure | result |
|---|---|---|
| total_error | 0.00547 % | met at the nominal sample |
| load_reg | 2.23 mV/A | met |
| phase_margin | 69.4 deg | met |
| gain margin | 25.7 dB | printed |
| phase_margin_fb_tap | 59.8 deg | met |
| package_phase_margin | 70.2 deg | met |
| least phase below crossover | 18.5 deg at 568 Hz | printed |
| undershoot | 25.7 mV | met |
| testbus_fb | 0.118 mV | met at the nominal sample |
| testbus_out | 0.00107 mV | met at the nominal sample |
| testbus_load | 20.3 mA | met at the nominal sample |
| testbus_load_reg | 3.55 mV/A | met |
| iq | 20.5 uA | met (limit set at tt) |
| startup | 25.4 us | met |
| ea_gain | 75.8 dB | met at the nominal sample |
| ea offset, nominal | 0.0436 mV | printed |
| test_tap_ron | 1226 Ohm | met |
| test_tap_leak | 0.00042 nA | met |
| test_bus_leak | 0.00276 nA | met |
| test_logic_table | 0 | met |
| test_logic_levels | 0 | met |
| test_precharge_level | 3.91 mV | met |
| test_tap_delay | 153 us | met |
| no-load VOUT | 1.2001 V | printed |
| no-load phase margin | 6.08 deg | printed |

### xsf_hv_cold_rlo

| row | figure | result |
|---|---|---|
| total_error | 0.00655 % | met at the nominal sample |
| load_reg | 1.5 mV/A | met |
| phase_margin | 67.7 deg | met |
| gain margin | 24.5 dB | printed |
| phase_margin_fb_tap | 57.9 deg | met |
| package_phase_margin | 68.7 deg | met |
| least phase below crossover | 16.1 deg at 650 Hz | printed |
| undershoot | 21.3 mV | met |
| testbus_fb | 0.0998 mV | met at the nominal sample |
| testbus_out | 0.00222 mV | met at the nominal sample |
| testbus_load | 23.8 mA | met at the nominal sample |
| testbus_load_reg | 2.3 mV/A | met |
| iq | 25.1 uA | met (limit set at tt) |
| startup | 8.12 us | met |
| ea_gain | 79.1 dB | met at the nominal sample |
| ea offset, nominal | 0.0385 mV | printed |
| test_tap_ron | 1638 Ohm | met |
| test_tap_leak | 0.000781 nA | met |
| test_bus_leak | 0.00204 nA | met |
| test_logic_table | 0 | met |
| test_logic_levels | 0 | met |
| test_precharge_level | 1.18 mV | met |
| test_tap_delay | 113 us | met |
| no-load VOUT | 1.2001 V | printed |
| no-load phase margin | 2.93 deg | printed |

### xfs_lv_hot_rhi

| row | figure | result |
|---|---|---|
| total_error | 0.0192 % | met at the nominal sample |
| load_reg | 2.37 mV/A | met |
| phase_margin | 72.3 deg | met |
| gain margin | 25.2 dB | printed |
| phase_margin_fb_tap | 63 deg | met |
| package_phase_margin | 73 deg | met |
| least phase below crossover | 17.2 deg at 380 Hz | printed |
| undershoot | 28.6 mV | met |
| testbus_fb | 0.08 mV | met at the nominal sample |
| testbus_out | 0.000706 mV | met at the nominal sample |
| testbus_load | 16.1 mA | met at the nominal sample |
| testbus_load_reg | 3.4 mV/A | met |
| iq | 22.1 uA | met (limit set at tt) |
| startup | 3.90 us | met |
| ea_gain | 71 dB | met at the nominal sample |
| ea_gain, 20 samples | 66.9 dB, none under 62 dB | met |
| ea_offset_sigma, 20 samples | 0.515 mV | met |
| ea offset, nominal | 0.115 mV | printed |
| test_tap_ron | 1546 Ohm | met |
| test_tap_leak | 0.215 nA | met |
| test_bus_leak | 0.177 nA | met |
| test_logic_table | 0 | met |
| test_logic_levels | 0 | met |
| test_precharge_level | 2.92 mV | met |
| test_tap_delay | 221 us | met |
| no-load VOUT | 1.6082 V | printed |
| no-load phase margin | no crossover at no load | printed |

## Worst crossing for each row

| row | worst crossing | figure |
|---|---|---|
| total_error, nominal | xfs_lv_hot_rhi | 0.0192 % |
| load_reg | xff_lv_hot_rlo | 2.42 mV/A |
| phase_margin | xff_lv_hot_rlo | 63.7 deg, at 1 mA and 10 mOhm |
| gain margin | xsf_hv_hot | 23.6 dB |
| phase_margin_fb_tap | xff_lv_hot_rlo | 54.2 deg |
| package_phase_margin | xff_lv_hot_rlo | 64.4 deg, at 1 mA, 10 mOhm and 2 nF on the die |
| least phase below crossover | xss_cold_rlo | 14.1 deg at 588 Hz, at 1 mA |
| undershoot | xff_lv_hot_rhi | 29.3 mV |
| testbus_fb, nominal | xff_hv_cold_rhi | 0.138 mV |
| testbus_out, nominal | xsf_hv_cold_rlo | 0.00222 mV |
| testbus_load, nominal | xfs_lv_hot_rhi and xsf_hv_cold_rlo | 16.1 and 23.8 mA |
| testbus_load_reg | xff_lv_hot_rhi | 3.80 mV/A |
| iq | xff_lv_hot_rlo | 29.7 uA |
| startup | xfs_lv_cold | 25.4 us |
| ea_gain, nominal | xfs_lv_hot_rhi | 71.0 dB (66.9 dB over 20 samples) |
| test_tap_ron | xsf_hv_cold_rlo | 1638 Ohm |
| test_tap_leak | xfs_lv_hot_rhi | 0.215 nA |
| test_bus_leak | xsf_hv_hot | 0.178 nA |
| test_precharge_level | xss_cold_rlo | 4.12 mV |
| test_tap_delay | xsf_hv_cold_rlo and xff_lv_hot_rhi | 113 us and 259 us |

At every crossing the least phase margin falls at 1 mA with 10 mOhm of ESR. The bench `stbpkg` finds its least margin in the same case with 2 nF on the die, and every one of its cases has a single unity-gain crossing up to 100 MHz. The least phase below crossover also falls at 1 mA at every crossing, from 14.1 to 24.6 deg between 380 and 650 Hz, and `stbpkg` prints the same within 0.1 deg.

## Output tap resistance at sf and -40 C

On 10341f9 row test_tap_ron was missed at xsf_hv_cold_rlo. The output tap measured 11253 Ohm there, against 5000 Ohm, while the feedback tap was 350 Ohm. The resistor corner plays no part, because the output tap has no resistor, so the miss belonged to sf at -40 C and 1.98 V.

Both devices of the gate were below threshold. In an earlier run on 28d2d19 we printed their operating points with a diagnostic deck (the tap alone, closed, bus at 1.19 V), run by `signoff sim --schematic` from a scratch configuration that includes `sweeps/crossings.toml`. The deck is not kept in the project and was not rerun, so the table below is from that earlier run.

| corner | VIN | pfet Vsg | pfet \|Vth\| | nfet Vgs | nfet Vth | on-resistance |
|---|---|---|---|---|---|---|
| xsf_hv_cold_rlo | 1.98 V | 1.19 V | 1.255 V | 0.79 V | 0.885 V | 11250 Ohm |
| ff_cold | 1.98 V | 1.19 V | 1.164 V | 0.79 V | 0.902 V | 2960 Ohm |
| ss_cold | 1.62 V | 1.19 V | 1.160 V | 0.43 V | 0.935 V | 3080 Ohm |
| xfs_lv_cold | 1.62 V | 1.19 V | 1.072 V | 0.43 V | 0.951 V | 1280 Ohm |

The pfet's well sat at VIN. At 1.98 V the well was 0.79 V above the source, and the body effect lifted the threshold above the 1.19 V of Vsg. The kit's sf parameters make the pfet_01v8 the slowest of the four process corners (vth0 moved by 37 mV and mobility cut by 10 %, against 10 mV and 5 % at ss), so sf at -40 C with a high supply is the worst case for this gate.

The pfet now sits in a well of its own. Two small pfets switch that well to vsense while the tap is on, which removes the body effect, and back to VIN while it is off, so the bus may sit at either rail without forward-biasing the well. In the main run the output tap measures 1638 Ohm at xsf_hv_cold_rlo and 639 to 1296 Ohm at the other crossings where it sets the row, and testbus_out falls from 0.0132 to 0.00222 mV there. The off leakage is unchanged within 0.01 nA at every crossing (test_tap_leak 0.215 nA and test_bus_leak 0.178 nA at worst). The note Design notes records the cause and the fix.

## Gain-stage gain at fs, 125 C, 1.62 V and high resistors

On 28d2d19 row ea_gain was missed at xfs_lv_hot_rhi. Five of 20 samples fell below 62 dB, the least being 58.5 dB, because the output cascode of the gain stage sat at the edge of saturation with ea_out near 1.03 V at 50 mA. The gain stage has since been mended: its bench takes its bias from the bias block, and the mirror is wider with less degeneration.

On 10341f9 the nominal sample at this crossing gives 71.0 dB at 50 mA and 77.2 dB at 1 mA. We ran the row's 20 samples again at this crossing alone.

```
signoff sim sweeps/crossings.toml ea --corner xfs_lv_hot_rhi --samples 20 --out build/xprobe/ea20 -j 3
```

It took 33 s and exited with 0. Every sample meets ea_gain, from 66.9 dB (sample 9) to 75.3 dB, so the least sample keeps 4.9 dB above the row. ea_offset_sigma is met at 0.515 mV (0.602 mV on 28d2d19). Every sample has its least gain at 50 mA, where ea_out spreads from 0.991 to 1.055 V. The gain still falls as ea_out rises, and sample 9 has both the highest ea_out and the least gain.

## Feedback tap delay

On 10341f9 row test_tap_delay was missed at xsf_hv_cold_rlo, where the tap closed 92.3 us after code 10 was selected, against the row's floor of 100 us, and the longest delay was 286 us at xfs_lv_hot_rhi. The delay was one RC section of 35 poly units into four 9.8 pF MIM units, read by the and2 cell that closes the tap. A diagnostic deck on 28d2d19 put most of the 3.1 to 1 spread in that cell's threshold, 0.36 of VIN at xsf_hv_cold_rlo and 0.54 of VIN at xfs_lv_hot_rhi. A longer section alone could not meet both ends, because 100 us at xsf_hv_cold_rlo needed 1.083 times the length, which would have put xfs_lv_hot_rhi at 310 us.

The delay is now two equal sections, each of 26 poly units into two MIM units. The first charges until an inverter trips at a fraction k of VIN, after tau ln(1/(1-k)), and the second discharges from VIN until an equal inverter trips, after tau ln(1/k). Their sum, tau ln(1/(k(1-k))), is flat in k near one half, so the threshold drops out to first order and what remains is the spread of the poly and the MIM.

| corner | tap_delay_us, 472993e | tap_delay_us, 10341f9 | result |
|---|---|---|---|
| xff_lv_hot_rlo | 144 us | 140 us | met |
| xff_lv_hot_rhi | 259 us | 236 us | met |
| xss_cold_rlo | 115 us | 110 us | met |
| xff_hv_cold_rhi | 193 us | 194 us | met |
| xsf_hv_hot | 161 us | 138 us | met |
| xfs_lv_cold | 153 us | 194 us | met |
| xsf_hv_cold_rlo | 113 us | **92.3 us** | met (missed on 10341f9) |
| xfs_lv_hot_rhi | 221 us | 286 us | met |

The longest and shortest delays now stand 2.29 to 1 apart, against 3.1 to 1 before, and the ends are the resistor corners, low at xsf_hv_cold_rlo and high at xff_lv_hot_rhi.

At both ends the benches `function` and `testseq` were run once more on 472993e, on the nominal sample:

```
signoff sim sweeps/crossings.toml testseq function --corner xsf_hv_cold_rlo,xff_lv_hot_rhi --samples 0 --out build/xprobe/delay_ends -j 2
```

It took 22 s and exited with 0, and every row of the two benches is met at both crossings.

| row | xsf_hv_cold_rlo | xff_lv_hot_rhi |
|---|---|---|
| test_sequence_vout | 2.72 mV | 5.10 mV |
| test_sequence_read | 0.0998 mV | 0.0826 mV |
| test_tap_vout | 0.18 mV | 0.54 mV |
| test_read_fb | 0.0997 mV | 0.0799 mV |
| test_read_out | 0.001 mV | 0.001 mV |
| test_meter_vout, relay at 50 us | 0.18 mV | 0.554 mV |
| test_meter_read, relay at 50 us | 0.0998 mV | 0.0797 mV |

## No load and the least load of 1 mA

| corner | no-load VOUT | no-load phase margin | VOUT at 1 mA | phase margin, 1 mA |
|---|---|---|---|---|
| xff_lv_hot_rlo | 1.6056 V | no crossover | 1.2001 V | 63.7 deg |
| xff_lv_hot_rhi | 1.6095 V | no crossover | 1.2002 V | 72.5 deg |
| xss_cold_rlo | 1.2001 V | 6.1 deg | 1.2000 V | 65.1 deg |
| xff_hv_cold_rhi | 1.2002 V | -1.8 deg | 1.2002 V | 75.6 deg |
| xsf_hv_hot | 1.3363 V | no crossover | 1.2001 V | 69.7 deg |
| xfs_lv_cold | 1.2001 V | 6.1 deg | 1.2001 V | 69.4 deg |
| xsf_hv_cold_rlo | 1.2001 V | 2.9 deg | 1.2001 V | 67.7 deg |
| xfs_lv_hot_rhi | 1.6082 V | no crossover | 1.2002 V | 72.3 deg |

The no-load VOUT is iq.vout_noload_v, VOUT at 1 mA is dc.vout_lo_v, and the phase margin at 1 mA is stb.pm_deg, whose worst case is 1 mA at every crossing. At 125 C and no load the pass device's leakage exceeds the divider current. VOUT then rises to within 15 mV of a 1.62 V supply (1.34 V at sf and 1.98 V), and the loop sits against its limit with its gain below one from the lowest frequency of the sweep, so it has no crossover. Cold, the loop holds 1.200 V at no load with 6.1 degrees of margin or less, and with -1.8 degrees at xff_hv_cold_rhi. From 1 to 50 mA every crossing holds 1.1999 to 1.2002 V with at least 63.7 degrees, so the datasheet states 1 mA as the least load.

## What was not run

The benches bias, headroom, psrr and noise were not run at the crossings, and function and testseq only at xsf_hv_cold_rlo and xff_lv_hot_rhi. The five sign-off corners were not part of these runs. No mismatch samples were run, apart from the bench `ea` at xfs_lv_hot_rhi on 10341f9, so total_error, testbus_fb, testbus_out and testbus_load stand here on their nominal samples alone. The diagnostic decks of the earlier run (the tap's operating points, its on-resistance over VIN, the and2 threshold and the gain stage's operating point) were not rerun.
