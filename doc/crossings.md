# Process crossings

The regulator is signed off at tt, ss_cold, ss_hot, ff_cold and ff_hot, where resistors and capacitors move with the transistors. The specification's ranges also allow the crossings, in which supply, temperature, transistor corner and resistor corner move apart. We run each block's bench once at eight such crossings, outside CI, before counting the corners as closed. The core (input pair, divider and Cff) is the drawn core, extracted by Magic, in every bench. The gain stage's other devices, the buffer, the pass device, the bias block and the test block are still simulated from their schematics, which is why `signoff sim` reports every row "on the schematic".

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

This record is of one run on commit 6eae691, in the project's checkout. The circuit and the run differ from those of the previous record (commit 472993e) as follows.

- The pass device is 12 mm at L = 0.25 um, with a 75 kOhm floor from VIN to its gate.
- The bottom plate of Cz returns to vss through an nfet that follows the load, so the lag network's zero tracks the load current.
- A supply monitor in `ldo_bias` holds bias_ok low, and ea_out at vss, until VIN passes about 1.5 V.
- The benches `line` and `bias` join the run, and `dc`, `stb`, `step`, `iq` and `startup` print the figures of the rows from no load and of the start-up peak.

The command is

```
make crossings
```

which draws the core (`make layout`) and runs

```
signoff sim sweeps/crossings.toml dc stb stbpkg step iq startup line testbus ea bias testblk \
  --corner xff_lv_hot_rlo,xff_lv_hot_rhi,xss_cold_rlo,xff_hv_cold_rhi,xsf_hv_hot,xfs_lv_cold,xsf_hv_cold_rlo,xfs_lv_hot_rhi \
  --samples 0 --out build/crossings -j 3
```

The benches `line` and `bias` were in the target's list in the working tree but not yet in the committed Makefile. The circuits, benches and configurations are those of commit 6eae691.

The run took 477 s (8.0 minutes) on 3 cores, drawing included, while another simulation run shared the machine. It did not pass. `signoff sim` exited with 1 and `make` with 2, because the bench `line` failed at xfs_lv_hot_rhi on a check of its own at the dropout point. Every other row that `signoff sim` judges was met at every crossing, and the other 87 runs completed. The bench was then mended on commit 02f55fc and run again alone at the eight crossings (`signoff sim sweeps/crossings.toml line --corner` with the eight crossings, `--samples 0`), which exited with 0 and met line_regulation and line_transient at every crossing. The section on the line bench at xfs_lv_hot_rhi below gives the cause and the mend. The line figures in the tables come from that second run and equal those of the first at the seven crossings where it completed.

With `--samples 0`, `signoff sim` leaves the rows that have mismatch samples out of its judgement, but every bench still runs once at the nominal sample, without mismatch. Those rows (total_error, noload_error, testbus_fb, testbus_out, testbus_load, ea_gain and ea_offset_sigma) are compared with their limits below by hand, at the nominal sample only. ea_offset_sigma is a sigma over samples and has no nominal figure, so only the nominal offset is printed. The rows iq and package_phase_margin are judged by `signoff sim` at every crossing, although the specification names iq at 1.8 V and 27 C alone and package_phase_margin at the five sign-off corners. iq_corners judges the same figure as iq at every corner.

Every bench that holds the bias block checks that it is alive and fails its run otherwise. The bench `testblk` drives bias_ok as an input of the test logic and has no bias block.

| row | figure | limit |
|---|---|---|
| total_error | dc.error_pct | at most 1.5 % |
| noload_error | dc.error_noload_pct | at most 1.5 % |
| VOUT at 1 and 50 mA | dc.vout_lo_v, dc.vout_hi_v | none, printed |
| VOUT at no load | dc.vout_noload_v (iq.vout_noload_v reads the same) | none, printed |
| load_reg | dc.load_reg_mv_per_a | within 20 mV/A |
| phase_margin | stb.pm_deg | at least 50 deg |
| phase_margin_noload | stb.pm_light_deg | at least 50 deg |
| phase margin at no load | stb.pm_noload_deg | none, printed |
| gain margin | stb.gm_db | none, printed |
| phase_margin_fb_tap | stb.pm_fbtap_deg | at least 50 deg |
| package_phase_margin | stbpkg.pm_deg | at least 50 deg |
| least phase below crossover | stb.phase_low_min_deg, stb.phase_low_min_hz | none, printed |
| undershoot | step.undershoot_mv | at most 40 mV |
| undershoot_noload | step.undershoot_noload_mv | at most 40 mV |
| testbus_fb | testbus.fb_err_mv | at most 0.3 mV |
| testbus_out | testbus.out_err_mv | at most 0.3 mV |
| testbus_load | testbus.load_ma | 15 to 25 mA |
| testbus_load_reg | testbus.load_reg_mv_per_a | within 20 mV/A |
| iq and iq_corners | iq.iq_ua | at most 80 uA |
| startup | startup.settle_us | at most 1000 us |
| startup on the 2 ms ramp | startup.settle_slow_us | none, printed |
| startup_peak | startup.peak_v, the larger of peak_fast_v and peak_slow_v | at most 1.218 V |
| line_regulation | line.line_reg_mv_per_v | at most 5 mV/V |
| line_transient | line.line_tran_mv | at most 18 mV |
| dropout | line.dropout_v, line.dropout_mv | none, printed |
| bias_ok_low_before_start | bias.ok_pre_v | at most 0.2 V |
| bias_ok_holds | bias.ok_hold | at least 0.9 |
| ea_gain | ea.gain_db | at least 62 dB |
| ea offset, nominal | ea.offset_mv | none, printed |
| test_tap_ron | testblk.ron_ohm | at most 5000 Ohm |
| test_tap_leak | testblk.leak_na | at most 1 nA |
| test_bus_leak | testblk.leak_bus_na | at most 0.3 nA |
| test_logic_table | testblk.logic_errors | 0 |
| test_logic_levels | testblk.logic_bad_levels | 0 |
| test_precharge_level | testblk.pre_level_err_mv | within 10 mV |
| test_tap_delay | testblk.tap_delay_us | 100 to 300 us |

The least phase below crossover is the least phase of the loop gain below its first unity-gain crossing, over the loaded cases of the bench `stb` (1 to 50 mA). It is printed and not judged. The line bench sets VIN itself, from 1.62 to 1.98 V, so its figures do not follow the crossing's supply. The dropout is the VIN at which VOUT falls 1.5 % below its level at 1.98 V on a downward sweep at 50 mA, and dropout_mv is VIN minus VOUT there.

## Results at each crossing

Every figure in these tables comes from the `make crossings` run on 6eae691 above, apart from the line bench's, which come from its second run on 02f55fc.

### xff_lv_hot_rlo

| row | figure | limit | result |
|---|---|---|---|
| total_error | 0.00902 % | at most 1.5 % | met at the nominal sample |
| noload_error | 0.0105 % | at most 1.5 % | met at the nominal sample |
| VOUT at 1 and 50 mA | 1.2001 and 1.2000 V | none | printed |
| VOUT at no load | 1.2001 V | none | printed |
| load_reg | 1.73 mV/A | within 20 mV/A | met |
| phase_margin | 78.9 deg at 1 mA | at least 50 deg | met |
| phase_margin_noload | 76.7 deg at 0.1 mA | at least 50 deg | met |
| phase margin at no load | 76.8 deg | none | printed |
| gain margin | 23.4 dB | none | printed |
| phase_margin_fb_tap | 73.6 deg | at least 50 deg | met |
| package_phase_margin | 81.1 deg | at least 50 deg | met |
| least phase below crossover | 11.2 deg at 308 Hz | none | printed |
| undershoot | 21.2 mV | at most 40 mV | met |
| undershoot_noload | 25.5 mV | at most 40 mV | met |
| testbus_fb | 0.0620 mV | at most 0.3 mV | met at the nominal sample |
| testbus_out | 0.000785 mV | at most 0.3 mV | met at the nominal sample |
| testbus_load | 21.3 mA | 15 to 25 mA | met at the nominal sample |
| testbus_load_reg | 2.15 mV/A | within 20 mV/A | met |
| iq and iq_corners | 38.3 uA | at most 80 uA | met |
| startup | 28.9 us | at most 1000 us | met |
| startup on the 2 ms ramp | 0 us (in band before the ramp ends) | none | printed |
| startup_peak | 1.2139 V (100 us ramp 1.2099 V, 2 ms ramp 1.2139 V) | at most 1.218 V | met |
| line_regulation | 0.175 mV/V | at most 5 mV/V | met |
| line_transient | 2.05 mV | at most 18 mV | met |
| dropout | 1.5025 V, 320 mV above VOUT | none | printed |
| bias_ok_low_before_start | 0.0130 V | at most 0.2 V | met |
| bias_ok_holds | 0.998 | at least 0.9 | met |
| ea_gain | 74.5 dB | at least 62 dB | met at the nominal sample |
| ea offset | 0.0587 mV | none | printed |
| test_tap_ron | 1247 Ohm | at most 5000 Ohm | met |
| test_tap_leak | 0.169 nA | at most 1 nA | met |
| test_bus_leak | 0.177 nA | at most 0.3 nA | met |
| test_logic_table | 0 | 0 | met |
| test_logic_levels | 0 | 0 | met |
| test_precharge_level | 2.65 mV | within 10 mV | met |
| test_tap_delay | 144 us | 100 to 300 us | met |

### xff_lv_hot_rhi

| row | figure | limit | result |
|---|---|---|---|
| total_error | 0.0100 % | at most 1.5 % | met at the nominal sample |
| noload_error | 0.0116 % | at most 1.5 % | met at the nominal sample |
| VOUT at 1 and 50 mA | 1.2001 and 1.2000 V | none | printed |
| VOUT at no load | 1.2001 V | none | printed |
| load_reg | 1.68 mV/A | within 20 mV/A | met |
| phase_margin | 79.2 deg at 50 mA | at least 50 deg | met |
| phase_margin_noload | 78.5 deg at 0.1 mA | at least 50 deg | met |
| phase margin at no load | 78.8 deg | none | printed |
| gain margin | 23.3 dB | none | printed |
| phase_margin_fb_tap | 76.6 deg | at least 50 deg | met |
| package_phase_margin | 82.7 deg | at least 50 deg | met |
| least phase below crossover | 12.9 deg at 225 Hz | none | printed |
| undershoot | 22.3 mV | at most 40 mV | met |
| undershoot_noload | 27.0 mV | at most 40 mV | met |
| testbus_fb | 0.0826 mV | at most 0.3 mV | met at the nominal sample |
| testbus_out | 0.000812 mV | at most 0.3 mV | met at the nominal sample |
| testbus_load | 16.2 mA | 15 to 25 mA | met at the nominal sample |
| testbus_load_reg | 2.54 mV/A | within 20 mV/A | met |
| iq and iq_corners | 27.7 uA | at most 80 uA | met |
| startup | 30.6 us | at most 1000 us | met |
| startup on the 2 ms ramp | 0 us (in band before the ramp ends) | none | printed |
| startup_peak | 1.2030 V (100 us ramp 1.2001 V, 2 ms ramp 1.2030 V) | at most 1.218 V | met |
| line_regulation | 0.162 mV/V | at most 5 mV/V | met |
| line_transient | 2.34 mV | at most 18 mV | met |
| dropout | 1.5025 V, 320 mV above VOUT | none | printed |
| bias_ok_low_before_start | 0.0130 V | at most 0.2 V | met |
| bias_ok_holds | 0.997 | at least 0.9 | met |
| ea_gain | 77.9 dB | at least 62 dB | met at the nominal sample |
| ea offset | 0.0653 mV | none | printed |
| test_tap_ron | 1249 Ohm | at most 5000 Ohm | met |
| test_tap_leak | 0.169 nA | at most 1 nA | met |
| test_bus_leak | 0.177 nA | at most 0.3 nA | met |
| test_logic_table | 0 | 0 | met |
| test_logic_levels | 0 | 0 | met |
| test_precharge_level | 2.03 mV | within 10 mV | met |
| test_tap_delay | 259 us | 100 to 300 us | met |

### xss_cold_rlo

| row | figure | limit | result |
|---|---|---|---|
| total_error | 0.00579 % | at most 1.5 % | met at the nominal sample |
| noload_error | 0.00579 % | at most 1.5 % | met at the nominal sample |
| VOUT at 1 and 50 mA | 1.2000 and 1.1999 V | none | printed |
| VOUT at no load | 1.2000 V | none | printed |
| load_reg | 1.33 mV/A | within 20 mV/A | met |
| phase_margin | 80.0 deg at 1 mA | at least 50 deg | met |
| phase_margin_noload | 78.7 deg at 0.1 mA | at least 50 deg | met |
| phase margin at no load | 82.4 deg | none | printed |
| gain margin | 22.9 dB | none | printed |
| phase_margin_fb_tap | 76.2 deg | at least 50 deg | met |
| package_phase_margin | 83.5 deg | at least 50 deg | met |
| least phase below crossover | 11.1 deg at 369 Hz | none | printed |
| undershoot | 16.4 mV | at most 40 mV | met |
| undershoot_noload | 18.3 mV | at most 40 mV | met |
| testbus_fb | 0.0971 mV | at most 0.3 mV | met at the nominal sample |
| testbus_out | 0.00165 mV | at most 0.3 mV | met at the nominal sample |
| testbus_load | 23.7 mA | 15 to 25 mA | met at the nominal sample |
| testbus_load_reg | 1.83 mV/A | within 20 mV/A | met |
| iq and iq_corners | 39.6 uA | at most 80 uA | met |
| startup | 37.8 us | at most 1000 us | met |
| startup on the 2 ms ramp | 0 us (in band before the ramp ends) | none | printed |
| startup_peak | 1.2149 V (100 us ramp 1.2099 V, 2 ms ramp 1.2149 V) | at most 1.218 V | met |
| line_regulation | 0.214 mV/V | at most 5 mV/V | met |
| line_transient | 1.92 mV | at most 18 mV | met |
| dropout | 1.5025 V, 320 mV above VOUT | none | printed |
| bias_ok_low_before_start | 0.0905 V | at most 0.2 V | met |
| bias_ok_holds | 0.997 | at least 0.9 | met |
| ea_gain | 79.1 dB | at least 62 dB | met at the nominal sample |
| ea offset | 0.0136 mV | none | printed |
| test_tap_ron | 1296 Ohm | at most 5000 Ohm | met |
| test_tap_leak | 0.000420 nA | at most 1 nA | met |
| test_bus_leak | 0.00276 nA | at most 0.3 nA | met |
| test_logic_table | 0 | 0 | met |
| test_logic_levels | 0 | 0 | met |
| test_precharge_level | 4.12 mV | within 10 mV | met |
| test_tap_delay | 115 us | 100 to 300 us | met |

### xff_hv_cold_rhi

| row | figure | limit | result |
|---|---|---|---|
| total_error | 0.0103 % | at most 1.5 % | met at the nominal sample |
| noload_error | 0.0109 % | at most 1.5 % | met at the nominal sample |
| VOUT at 1 and 50 mA | 1.2001 and 1.2001 V | none | printed |
| VOUT at no load | 1.2001 V | none | printed |
| load_reg | 1.29 mV/A | within 20 mV/A | met |
| phase_margin | 77.3 deg at 50 mA | at least 50 deg | met |
| phase_margin_noload | 79.4 deg at 0.1 mA | at least 50 deg | met |
| phase margin at no load | 83.0 deg | none | printed |
| gain margin | 21.9 dB | none | printed |
| phase_margin_fb_tap | 78.8 deg | at least 50 deg | met |
| package_phase_margin | 84.0 deg | at least 50 deg | met |
| least phase below crossover | 13.0 deg at 259 Hz | none | printed |
| undershoot | 15.6 mV | at most 40 mV | met |
| undershoot_noload | 17.6 mV | at most 40 mV | met |
| testbus_fb | 0.138 mV | at most 0.3 mV | met at the nominal sample |
| testbus_out | 0.00138 mV | at most 0.3 mV | met at the nominal sample |
| testbus_load | 17.9 mA | 15 to 25 mA | met at the nominal sample |
| testbus_load_reg | 1.97 mV/A | within 20 mV/A | met |
| iq and iq_corners | 27.7 uA | at most 80 uA | met |
| startup | 23.6 us | at most 1000 us | met |
| startup on the 2 ms ramp | 0 us (in band before the ramp ends) | none | printed |
| startup_peak | 1.2002 V (100 us ramp 1.2001 V, 2 ms ramp 1.2002 V) | at most 1.218 V | met |
| line_regulation | 0.230 mV/V | at most 5 mV/V | met |
| line_transient | 2.55 mV | at most 18 mV | met |
| dropout | 1.5025 V, 320 mV above VOUT | none | printed |
| bias_ok_low_before_start | 0.0744 V | at most 0.2 V | met |
| bias_ok_holds | 0.996 | at least 0.9 | met |
| ea_gain | 78.8 dB | at least 62 dB | met at the nominal sample |
| ea offset | 0.0728 mV | none | printed |
| test_tap_ron | 887 Ohm | at most 5000 Ohm | met |
| test_tap_leak | 0.000781 nA | at most 1 nA | met |
| test_bus_leak | 0.00204 nA | at most 0.3 nA | met |
| test_logic_table | 0 | 0 | met |
| test_logic_levels | 0 | 0 | met |
| test_precharge_level | 0.814 mV | within 10 mV | met |
| test_tap_delay | 193 us | 100 to 300 us | met |

### xsf_hv_hot

| row | figure | limit | result |
|---|---|---|---|
| total_error | 0.00595 % | at most 1.5 % | met at the nominal sample |
| noload_error | 0.00701 % | at most 1.5 % | met at the nominal sample |
| VOUT at 1 and 50 mA | 1.2001 and 1.2000 V | none | printed |
| VOUT at no load | 1.2001 V | none | printed |
| load_reg | 1.16 mV/A | within 20 mV/A | met |
| phase_margin | 79.7 deg at 50 mA | at least 50 deg | met |
| phase_margin_noload | 79.0 deg at 0.1 mA | at least 50 deg | met |
| phase margin at no load | 80.8 deg | none | printed |
| gain margin | 22.1 dB | none | printed |
| phase_margin_fb_tap | 76.4 deg | at least 50 deg | met |
| package_phase_margin | 82.6 deg | at least 50 deg | met |
| least phase below crossover | 11.1 deg at 244 Hz | none | printed |
| undershoot | 19.1 mV | at most 40 mV | met |
| undershoot_noload | 22.5 mV | at most 40 mV | met |
| testbus_fb | 0.0698 mV | at most 0.3 mV | met at the nominal sample |
| testbus_out | 0.000985 mV | at most 0.3 mV | met at the nominal sample |
| testbus_load | 18.4 mA | 15 to 25 mA | met at the nominal sample |
| testbus_load_reg | 1.82 mV/A | within 20 mV/A | met |
| iq and iq_corners | 34.1 uA | at most 80 uA | met |
| startup | 5.59 us | at most 1000 us | met |
| startup on the 2 ms ramp | 0 us (in band before the ramp ends) | none | printed |
| startup_peak | 1.2099 V (100 us ramp 1.2022 V, 2 ms ramp 1.2099 V) | at most 1.218 V | met |
| line_regulation | 0.148 mV/V | at most 5 mV/V | met |
| line_transient | 1.98 mV | at most 18 mV | met |
| dropout | 1.5025 V, 320 mV above VOUT | none | printed |
| bias_ok_low_before_start | 0.0126 V | at most 0.2 V | met |
| bias_ok_holds | 0.996 | at least 0.9 | met |
| ea_gain | 81.4 dB | at least 62 dB | met at the nominal sample |
| ea offset | 0.0399 mV | none | printed |
| test_tap_ron | 639 Ohm | at most 5000 Ohm | met |
| test_tap_leak | 0.114 nA | at most 1 nA | met |
| test_bus_leak | 0.178 nA | at most 0.3 nA | met |
| test_logic_table | 0 | 0 | met |
| test_logic_levels | 0 | 0 | met |
| test_precharge_level | 1.49 mV | within 10 mV | met |
| test_tap_delay | 161 us | 100 to 300 us | met |

### xfs_lv_cold

| row | figure | limit | result |
|---|---|---|---|
| total_error | 0.00415 % | at most 1.5 % | met at the nominal sample |
| noload_error | 0.00488 % | at most 1.5 % | met at the nominal sample |
| VOUT at 1 and 50 mA | 1.2001 and 1.2000 V | none | printed |
| VOUT at no load | 1.2001 V | none | printed |
| load_reg | 1.52 mV/A | within 20 mV/A | met |
| phase_margin | 79.0 deg at 50 mA | at least 50 deg | met |
| phase_margin_noload | 78.9 deg at 0.1 mA | at least 50 deg | met |
| phase margin at no load | 82.5 deg | none | printed |
| gain margin | 22.9 dB | none | printed |
| phase_margin_fb_tap | 77.0 deg | at least 50 deg | met |
| package_phase_margin | 83.5 deg | at least 50 deg | met |
| least phase below crossover | 12.4 deg at 314 Hz | none | printed |
| undershoot | 17.5 mV | at most 40 mV | met |
| undershoot_noload | 19.8 mV | at most 40 mV | met |
| testbus_fb | 0.118 mV | at most 0.3 mV | met at the nominal sample |
| testbus_out | 0.00107 mV | at most 0.3 mV | met at the nominal sample |
| testbus_load | 20.3 mA | 15 to 25 mA | met at the nominal sample |
| testbus_load_reg | 2.19 mV/A | within 20 mV/A | met |
| iq and iq_corners | 31.3 uA | at most 80 uA | met |
| startup | 34.1 us | at most 1000 us | met |
| startup on the 2 ms ramp | 0 us (in band before the ramp ends) | none | printed |
| startup_peak | 1.2010 V (100 us ramp 1.2001 V, 2 ms ramp 1.2010 V) | at most 1.218 V | met |
| line_regulation | 0.218 mV/V | at most 5 mV/V | met |
| line_transient | 2.42 mV | at most 18 mV | met |
| dropout | 1.5025 V, 320 mV above VOUT | none | printed |
| bias_ok_low_before_start | 0.0943 V | at most 0.2 V | met |
| bias_ok_holds | 0.998 | at least 0.9 | met |
| ea_gain | 77.8 dB | at least 62 dB | met at the nominal sample |
| ea offset | 0.0436 mV | none | printed |
| test_tap_ron | 1226 Ohm | at most 5000 Ohm | met |
| test_tap_leak | 0.000420 nA | at most 1 nA | met |
| test_bus_leak | 0.00276 nA | at most 0.3 nA | met |
| test_logic_table | 0 | 0 | met |
| test_logic_levels | 0 | 0 | met |
| test_precharge_level | 3.91 mV | within 10 mV | met |
| test_tap_delay | 153 us | 100 to 300 us | met |

### xsf_hv_cold_rlo

| row | figure | limit | result |
|---|---|---|---|
| total_error | 0.00491 % | at most 1.5 % | met at the nominal sample |
| noload_error | 0.00538 % | at most 1.5 % | met at the nominal sample |
| VOUT at 1 and 50 mA | 1.2001 and 1.2000 V | none | printed |
| VOUT at no load | 1.2001 V | none | printed |
| load_reg | 1.03 mV/A | within 20 mV/A | met |
| phase_margin | 79.6 deg at 1 mA | at least 50 deg | met |
| phase_margin_noload | 78.7 deg at 0.1 mA | at least 50 deg | met |
| phase margin at no load | 82.6 deg | none | printed |
| gain margin | 21.3 dB | none | printed |
| phase_margin_fb_tap | 77.1 deg | at least 50 deg | met |
| package_phase_margin | 83.8 deg | at least 50 deg | met |
| least phase below crossover | 10.7 deg at 350 Hz | none | printed |
| undershoot | 14.1 mV | at most 40 mV | met |
| undershoot_noload | 15.8 mV | at most 40 mV | met |
| testbus_fb | 0.0998 mV | at most 0.3 mV | met at the nominal sample |
| testbus_out | 0.00222 mV | at most 0.3 mV | met at the nominal sample |
| testbus_load | 23.8 mA | 15 to 25 mA | met at the nominal sample |
| testbus_load_reg | 1.47 mV/A | within 20 mV/A | met |
| iq and iq_corners | 40.2 uA | at most 80 uA | met |
| startup | 9.65 us | at most 1000 us | met |
| startup on the 2 ms ramp | 0 us (in band before the ramp ends) | none | printed |
| startup_peak | 1.2171 V (100 us ramp 1.2001 V, 2 ms ramp 1.2171 V) | at most 1.218 V | met |
| line_regulation | 0.222 mV/V | at most 5 mV/V | met |
| line_transient | 2.00 mV | at most 18 mV | met |
| dropout | 1.5074 V, 325 mV above VOUT | none | printed |
| bias_ok_low_before_start | 0.0712 V | at most 0.2 V | met |
| bias_ok_holds | 0.996 | at least 0.9 | met |
| ea_gain | 80.9 dB | at least 62 dB | met at the nominal sample |
| ea offset | 0.0385 mV | none | printed |
| test_tap_ron | 1638 Ohm | at most 5000 Ohm | met |
| test_tap_leak | 0.000781 nA | at most 1 nA | met |
| test_bus_leak | 0.00204 nA | at most 0.3 nA | met |
| test_logic_table | 0 | 0 | met |
| test_logic_levels | 0 | 0 | met |
| test_precharge_level | 1.18 mV | within 10 mV | met |
| test_tap_delay | 113 us | 100 to 300 us | met |

### xfs_lv_hot_rhi

| row | figure | limit | result |
|---|---|---|---|
| total_error | 0.0175 % | at most 1.5 % | met at the nominal sample |
| noload_error | 0.0191 % | at most 1.5 % | met at the nominal sample |
| VOUT at 1 and 50 mA | 1.2002 and 1.2001 V | none | printed |
| VOUT at no load | 1.2002 V | none | printed |
| load_reg | 1.95 mV/A | within 20 mV/A | met |
| phase_margin | 79.2 deg at 50 mA | at least 50 deg | met |
| phase_margin_noload | 77.9 deg at 0 mA | at least 50 deg | met |
| phase margin at no load | 77.9 deg | none | printed |
| gain margin | 23.5 dB | none | printed |
| phase_margin_fb_tap | 76.1 deg | at least 50 deg | met |
| package_phase_margin | 82.5 deg | at least 50 deg | met |
| least phase below crossover | 12.4 deg at 220 Hz | none | printed |
| undershoot | 22.6 mV | at most 40 mV | met |
| undershoot_noload | 27.7 mV | at most 40 mV | met |
| testbus_fb | 0.0800 mV | at most 0.3 mV | met at the nominal sample |
| testbus_out | 0.000705 mV | at most 0.3 mV | met at the nominal sample |
| testbus_load | 16.1 mA | 15 to 25 mA | met at the nominal sample |
| testbus_load_reg | 2.49 mV/A | within 20 mV/A | met |
| iq and iq_corners | 28.0 uA | at most 80 uA | met |
| startup | 32.3 us | at most 1000 us | met |
| startup on the 2 ms ramp | 0 us (in band before the ramp ends) | none | printed |
| startup_peak | 1.2042 V (100 us ramp 1.2002 V, 2 ms ramp 1.2042 V) | at most 1.218 V | met |
| line_regulation | 0.189 mV/V | at most 5 mV/V | met |
| line_transient | 2.36 mV | at most 18 mV | met |
| dropout | 1.4875 V, 305 mV above VOUT | none | printed |
| bias_ok_low_before_start | 0.0360 V | at most 0.2 V | met |
| bias_ok_holds | 0.998 | at least 0.9 | met |
| ea_gain | 72.1 dB | at least 62 dB | met at the nominal sample |
| ea offset | 0.114 mV | none | printed |
| test_tap_ron | 1546 Ohm | at most 5000 Ohm | met |
| test_tap_leak | 0.215 nA | at most 1 nA | met |
| test_bus_leak | 0.177 nA | at most 0.3 nA | met |
| test_logic_table | 0 | 0 | met |
| test_logic_levels | 0 | 0 | met |
| test_precharge_level | 2.92 mV | within 10 mV | met |
| test_tap_delay | 221 us | 100 to 300 us | met |

## Worst crossing for each row

| row | worst crossing | figure | limit |
|---|---|---|---|
| total_error, nominal | xfs_lv_hot_rhi | 0.0175 % | at most 1.5 % |
| noload_error, nominal | xfs_lv_hot_rhi | 0.0191 % | at most 1.5 % |
| load_reg | xfs_lv_hot_rhi | 1.95 mV/A | within 20 mV/A |
| phase_margin | xff_hv_cold_rhi | 77.3 deg, at 50 mA and 10 mOhm | at least 50 deg |
| phase_margin_noload | xff_lv_hot_rlo | 76.7 deg, at 0.1 mA and 10 mOhm | at least 50 deg |
| phase margin at no load | xff_lv_hot_rlo | 76.8 deg | printed |
| gain margin | xsf_hv_cold_rlo | 21.3 dB | printed |
| phase_margin_fb_tap | xff_lv_hot_rlo | 73.6 deg | at least 50 deg |
| package_phase_margin | xff_lv_hot_rlo | 81.1 deg, at 1 mA, 10 mOhm and 2 nF on the die | at least 50 deg |
| least phase below crossover | xsf_hv_cold_rlo | 10.7 deg at 350 Hz, at 1 mA | printed |
| undershoot | xfs_lv_hot_rhi | 22.6 mV | at most 40 mV |
| undershoot_noload | xfs_lv_hot_rhi | 27.7 mV | at most 40 mV |
| testbus_fb, nominal | xff_hv_cold_rhi | 0.138 mV | at most 0.3 mV |
| testbus_out, nominal | xsf_hv_cold_rlo | 0.00222 mV | at most 0.3 mV |
| testbus_load, nominal | xfs_lv_hot_rhi and xsf_hv_cold_rlo | 16.1 and 23.8 mA | 15 to 25 mA |
| testbus_load_reg | xff_lv_hot_rhi | 2.54 mV/A | within 20 mV/A |
| iq and iq_corners | xsf_hv_cold_rlo | 40.2 uA | at most 80 uA |
| startup | xss_cold_rlo | 37.8 us | at most 1000 us |
| startup_peak | xsf_hv_cold_rlo | 1.2171 V, on the 2 ms ramp | at most 1.218 V |
| line_regulation | xff_hv_cold_rhi | 0.230 mV/V | at most 5 mV/V |
| line_transient | xff_hv_cold_rhi | 2.55 mV | at most 18 mV |
| bias_ok_low_before_start | xfs_lv_cold | 0.0943 V | at most 0.2 V |
| bias_ok_holds | xff_hv_cold_rhi | 0.996 | at least 0.9 |
| ea_gain, nominal | xfs_lv_hot_rhi | 72.1 dB | at least 62 dB |
| test_tap_ron | xsf_hv_cold_rlo | 1638 Ohm | at most 5000 Ohm |
| test_tap_leak | xfs_lv_hot_rhi | 0.215 nA | at most 1 nA |
| test_bus_leak | xsf_hv_hot | 0.178 nA | at most 0.3 nA |
| test_precharge_level | xss_cold_rlo | 4.12 mV | within 10 mV |
| test_tap_delay | xsf_hv_cold_rlo and xff_lv_hot_rhi | 113 and 259 us | 100 to 300 us |

The closest row to its limit is startup_peak, whose worst figure at xsf_hv_cold_rlo is 0.9 mV under 1.218 V. At every crossing the 2 ms ramp gives the higher peak. Every other judged row keeps a wide margin.

The least loaded phase margin falls at 10 mOhm at every crossing, at 1 mA at xff_lv_hot_rlo, xss_cold_rlo and xsf_hv_cold_rlo and at 50 mA at the other five, and stays between 77.3 and 80.0 deg. The bench `stbpkg` finds its least margin at 1 mA, 10 mOhm and 2 nF on the die at every crossing, and every one of its cases has a single unity-gain crossing up to 100 MHz. The least phase below crossover falls at 1 mA at every crossing, from 10.7 to 13.0 deg between 220 and 369 Hz, and `stbpkg` prints the same within 0.1 deg. The light cases at 0.1 mA dip lower, to 9.5 to 10.8 deg between 112 and 200 Hz, as the bench's case list shows, but that figure is not part of the printed one.

## The line bench at xfs_lv_hot_rhi

In the first run the deck ended its dropout sweep by checking that bias_ok was still at least 0.9 of VIN where VOUT leaves its band. At xfs_lv_hot_rhi VOUT left the band at VIN of 1.4875 V, 305 mV above VOUT, and bias_ok read 1.087 V there. The deck quit with "line: bias_ok low at the dropout point", ngspice exited with 1, and `signoff sim` voided the run. Its earlier sweeps had echoed line regulation of 0.102 and 0.189 mV/V at 1 and 50 mA and line transients of 0.317 to 2.36 mV, all well inside the rows, but a voided run is not judged, so line_regulation and line_transient were not measured at this crossing in that run. Both DC sweeps and all four transients of that run passed the deck's own bias checks.

To see how bias_ok falls, we ran a scratch copy of that run's deck with the dropout sweep alone (ngspice on the run's own netlist, not kept) at xfs_lv_hot_rhi and, for comparison, at xss_cold_rlo.

| supply source | VOUT, xfs_lv_hot_rhi | bias_ok, xfs_lv_hot_rhi | VOUT, xss_cold_rlo | bias_ok, xss_cold_rlo |
|---|---|---|---|---|
| 1.520 V | 1.2000 V | 1.517 V | 1.1999 V | 1.517 V |
| 1.510 V | 1.1999 V | 1.496 V | 1.1999 V | 1.507 V |
| 1.505 V | 1.1999 V | 1.461 V | 1.1999 V | 1.477 V |
| 1.500 V | 1.1999 V | 1.414 V | off | 0 V |
| 1.495 V | 1.1999 V | 1.343 V | off | 0 V |
| 1.490 V | 1.1998 V | 1.089 V | off | 0 V |
| 1.485 V | off | 0.756 V | off | 0 V |

The supply source sits 2.5 mV above VIN at 50 mA, through the bench's 0.05 Ohm. Once the pass is off, the bench's ideal 50 mA sink drives VOUT negative, which the table shows as off.

At xss_cold_rlo bias_ok dips 26 mV below VIN and then falls to 0 V together with VOUT in the next 5 mV step. At fs and 125 C bias_ok leaves VIN near 1.515 V and sags over some 25 mV of supply before the hold takes the pass off, so the deck finds bias_ok at 0.73 of VIN where VOUT leaves its band. The monitor's hysteresis acts in time only (Design notes, section "A level hysteresis broke the operating point"), so on a DC sweep only the comparator's own gain sharpens the edge. The check had been written for a dropout set by the pass, where bias_ok must still be high. With the monitor the dropout point is where bias_ok falls by design, so the bench now keeps its check at the top of the sweep, prints bias_ok at the dropout point as dropout_bias_ok_frac, and fails only if that reading is missing. The second run printed 0.73 at xfs_lv_hot_rhi, the same as the 1.087 V over 1.4875 V of the first, and 0.96 to 0.99 at the other crossings.

At xsf_hv_cold_rlo one point of the same dropout sweep needed true gmin stepping after dynamic gmin stepping had failed ("Warning: Dynamic gmin stepping failed" in its log). The sweep converged and gave 1.5074 V, 5 mV above the other crossings. No other run of this record logs a failed stepping.

## The crossings at 1.62 V and the supply monitor

Five crossings run at 1.62 V, only 0.12 V above the supply monitor's threshold of about 1.5 V. The benches show the following there.

- The bench `bias` ramps VIN from 0 to the crossing's supply in 100 us. At the five 1.62 V crossings bias_ok passes half of VIN at 95.7 to 97.2 us, when the source has reached 1.55 to 1.57 V, only 3 to 4 us before the ramp ends. At the 1.98 V crossings it does so at 80.0 to 80.9 us and 1.58 to 1.60 V. Once high, bias_ok holds at 0.997 to 0.998 of VIN at 1.62 V, and before the core runs it stays at 0.094 V or less.
- The bench `startup` settles 28.9 to 37.8 us after its 100 us ramp ends at the 1.62 V crossings, against 5.6 to 23.6 us at 1.98 V. The pass is released only as the ramp nears 1.62 V and then charges the output capacitor. On the 2 ms ramp VOUT enters its band for good while the source passes 1.52 to 1.55 V at every crossing, before the ramp ends, so settle_slow_us reads 0 throughout.
- The bench `line` starts and ends its sweeps and transients at 1.62 V and checks bias_ok over each of them. bias_ok stayed high in all of them at every crossing, and the line transient through 0.05 Ohm of supply moved VOUT by at most 2.55 mV.
- On the downward sweep at 50 mA, VOUT leaves its band at 1.5025 V at six crossings, at 1.5074 V at xsf_hv_cold_rlo and at 1.4875 V at xfs_lv_hot_rhi. VIN is then 305 to 325 mV above VOUT, so the monitor and not the pass ends regulation. At the 1.62 V crossings the output therefore turns off once VIN falls 118 mV below the supply's lower end, or 133 mV at xfs_lv_hot_rhi, on the nominal sample.

The monitor's mismatch was not sampled at the crossings. The Datasheet, section "Operating conditions", gives its switching level as 1.487 to 1.517 V over 30 samples at tt, ss_cold and ff_hot, and asks for a supply impedance under 0.2 Ohm during the in-rush after release.

## No load at every crossing

| corner | VOUT at no load | phase_margin_noload | phase margin at no load | least light crossover | undershoot_noload | noload_error, nominal |
|---|---|---|---|---|---|---|
| xff_lv_hot_rlo | 1.2001 V | 76.7 deg at 0.1 mA | 76.8 deg | 1.96 kHz | 25.5 mV | 0.0105 % |
| xff_lv_hot_rhi | 1.2001 V | 78.5 deg at 0.1 mA | 78.8 deg | 1.43 kHz | 27.0 mV | 0.0116 % |
| xss_cold_rlo | 1.2000 V | 78.7 deg at 0.1 mA | 82.4 deg | 6.56 kHz | 18.3 mV | 0.00579 % |
| xff_hv_cold_rhi | 1.2001 V | 79.4 deg at 0.1 mA | 83.0 deg | 5.05 kHz | 17.6 mV | 0.0109 % |
| xsf_hv_hot | 1.2001 V | 79.0 deg at 0.1 mA | 80.8 deg | 2.45 kHz | 22.5 mV | 0.00701 % |
| xfs_lv_cold | 1.2001 V | 78.9 deg at 0.1 mA | 82.5 deg | 5.04 kHz | 19.8 mV | 0.00488 % |
| xsf_hv_cold_rlo | 1.2001 V | 78.7 deg at 0.1 mA | 82.6 deg | 7.22 kHz | 15.8 mV | 0.00538 % |
| xfs_lv_hot_rhi | 1.2002 V | 77.9 deg at 0 mA | 77.9 deg | 1.30 kHz | 27.7 mV | 0.0191 % |

VOUT at no load is dc.vout_noload_v, and iq.vout_noload_v reads the same at every crossing, with no ripple in the bench `iq`. phase_margin_noload is the least margin over 0 and 0.1 mA at 10 mOhm, 50 mOhm and 200 mOhm, and the phase margin at no load is the least over the 0 mA cases alone. The least light crossover is the lowest unity-gain frequency of those cases (stb.fc_light_min_khz). undershoot_noload steps from 0 to 50 mA, and noload_error covers the specified sweep and a second one from 0 to 1 mA.

The regulator now holds 1.2000 to 1.2002 V at no load at every crossing, with at least 76.7 deg of margin. The hot crossings give the lowest light crossovers, the least margins at 0 mA and the largest undershoots from no load. In the record of commit 472993e, before the longer pass and the tracking zero, VOUT at no load rose to 1.61 V at the three hot crossings at 1.62 V and to 1.34 V at xsf_hv_hot, and the loop at no load had no crossover there and at most 6.1 deg at the cold crossings.

## Output tap resistance at sf and -40 C

On commit 10341f9 row test_tap_ron was missed at xsf_hv_cold_rlo, where the output tap measured 11253 Ohm against 5000 Ohm. Both devices of its gate were below threshold there. The pfet's well sat at VIN, and at 1.98 V the body effect lifted its threshold to 1.255 V, above its 1.19 V of Vsg (a diagnostic deck on 28d2d19, not kept). The pfet now sits in a well of its own, switched to vsense while the tap is on and to VIN while it is off (Design notes, section "The output tap's pfet was below threshold at sf and -40 C").

In this run the output tap measures 1638 Ohm at xsf_hv_cold_rlo and 495 to 1296 Ohm at the other crossings (testblk.ron_out_ohm), and testbus_out is at most 0.00222 mV.

## Gain-stage gain at fs, 125 C, 1.62 V and high resistors

On commit 28d2d19 row ea_gain was missed at xfs_lv_hot_rhi, with 5 of 20 samples under 62 dB, because the gain stage's output cascode sat at the edge of saturation with ea_out near 1.03 V at 50 mA. After the mend, a 20-sample run of the bench `ea` at that crossing on 10341f9 met the row with 66.9 dB at its least sample. That run has not been repeated on this commit.

In this run the nominal sample at xfs_lv_hot_rhi gives 72.1 dB at 50 mA, with ea_out at 1.031 V, and 80.4 dB at 1 mA. Its 72.1 dB is the least gain of the crossings. On the bench's 50 mV grid the gain stays above 62 dB up to ea_out of 1.10 V there. At xff_lv_hot_rlo it does so only up to 1.05 V, 63 mV above ea_out at 50 mA, which is the narrowest room of the crossings for a sample whose offset pushes ea_out up.

## Feedback tap delay

On commit 10341f9 row test_tap_delay was missed at xsf_hv_cold_rlo, where the tap closed 92.3 us after code 10 was selected, against the row's floor of 100 us. The delay was then one RC section read by an and2 cell, whose threshold set most of the 3.1 to 1 spread. It is now two equal sections, one charging and one discharging, each read by an equal inverter. The sum of their delays is flat in the inverters' threshold near half of VIN, so what remains is the spread of the poly and the MIM (Design notes, section "The tap delay followed the and2 threshold").

| corner | tap_delay_us, this run | tap_delay_us, 10341f9 | result |
|---|---|---|---|
| xff_lv_hot_rlo | 144 us | 140 us | met |
| xff_lv_hot_rhi | 259 us | 236 us | met |
| xss_cold_rlo | 115 us | 110 us | met |
| xff_hv_cold_rhi | 193 us | 194 us | met |
| xsf_hv_hot | 161 us | 138 us | met |
| xfs_lv_cold | 153 us | 194 us | met |
| xsf_hv_cold_rlo | 113 us | **92.3 us** | met (missed on 10341f9) |
| xfs_lv_hot_rhi | 221 us | 286 us | met |

The longest and shortest delays stand 2.29 to 1 apart, and the ends are the resistor corners, low at xsf_hv_cold_rlo and high at xff_lv_hot_rhi. The benches `function` and `testseq` met every row at both ends on commit 472993e and have not been run at the crossings since.

## What was not run

The benches function, testseq, headroom, psrr and noise were not run at the crossings, and the five sign-off corners were not part of this run. No mismatch samples were run, so total_error, noload_error, testbus_fb, testbus_out, testbus_load, ea_gain and ea_offset_sigma stand here on their nominal samples alone, and the supply monitor's spread at the crossings is unknown. The diagnostic decks of earlier runs (the output tap's operating points, the and2 threshold and the gain stage's operating point) were not rerun.

## The supply guard at the crossings

The benches of the supply guard ran once more at the eight crossings, on commit 48a7a34 (the monitor's level hysteresis, the reverse comparator with the gate pull-up, the tracking zero's clamp, no overshoot catch). The command was the guard's part of `make crossings`:

```
signoff sim sweeps/crossings.toml monitor brownout reverse release \
  --corner xff_lv_hot_rlo,xff_lv_hot_rhi,xss_cold_rlo,xff_hv_cold_rhi,xsf_hv_hot,xfs_lv_cold,xsf_hv_cold_rlo,xfs_lv_hot_rhi \
  --samples 0 --out build/crossings_guard -j 4
```

It took some 11 minutes on 4 cores while other simulations shared the machine, and exited with 1 on one row, restep_undershoot, which is listed as missed at the sign-off corners too. The monitor's threshold rows are rows with samples, so with `--samples 0` they are printed at the nominal sample and compared with their limits here.

| crossing | rise (V) | fall (V) | hysteresis (mV) | sag, brown-out edges off | reverse_current (mA) | trip above VOUT (mV) | overshoot_release (mV) | restep_undershoot (mV) | least czb (V) |
|---|---|---|---|---|---|---|---|---|---|
| xff_lv_hot_rlo | 1.487 | 1.371 | 115.7 | 0, 0 | 0.029 | 116 to 125 | 18.7 | 61.7 | -0.210 |
| xff_lv_hot_rhi | 1.486 | 1.370 | 115.8 | 0, 0 | 0.037 | 107 to 112 | 20.1 | 64.7 | -0.203 |
| xss_cold_rlo | 1.490 | 1.371 | 118.8 | 0, 0 | 0.020 | 39 to 51 | 14.6 | 67.1 | -0.288 |
| xff_hv_cold_rhi | 1.490 | 1.371 | 119.0 | 0, 0 | 0.022 | 31 to 43 | 14.3 | 60.4 | -0.276 |
| xsf_hv_hot | 1.488 | 1.371 | 117.0 | 0, 0 | 0.028 | 116 to 125 | 17.0 | 56.3 | -0.197 |
| xfs_lv_cold | 1.490 | 1.371 | 118.6 | 0, 0 | 0.019 | 29 to 39 | 15.8 | 70.5 | -0.287 |
| xsf_hv_cold_rlo | 1.491 | 1.371 | 119.5 | 0, 0 | 0.020 | 49 to 60 | 12.7 | 57.6 | -0.275 |
| xfs_lv_hot_rhi | 1.471 | 1.368 | 103.0 | 0, 0 | 0.044 | 97 to 112 | 20.3 | 66.3 | -0.244 |

Every row of the guard holds at every crossing but restep_undershoot, which waits for the overshoot catch. The 1 Ohm cases of the sag and the brown-out gave no extra edge anywhere. At fs, 1.62 V, 125 C and high resistors the hysteresis is 103 mV, the least of the run and thin against the 100 mV row, because the rising threshold falls there (1.471 V) while the falling one barely moves. Every dip returned VOUT to within 0.017 % of its target.
