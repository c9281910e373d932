# coupled-divider-ldo

A 1.2 V, 50 mA low-dropout regulator for the core supply of a SKY130 microcontroller. It is hand-written SPICE on the kit's 1.8 V devices and runs from 1.62 to 1.98 V over -40 to 125 C with a 4.7 uF output capacitor of 10 to 200 mOhm ESR. The output is held to 2 x VREF (0.6 V from the bench through 10 kOhm) without trim, and three pins put the regulator in a test mode in which the production tester reads its offset and load regulation on an analog bus.

The design's own technique is the coupled divider. The divider units and the large lvt input pair are drawn as one common-centroid array, so the two random terms that set the untrimmed error see the same gradients. A MIM capacitor across the upper leg, equal to the pair's input capacitance, keeps the divider flat in frequency.

## Block diagram

```
 VIN ──┬───────────────┬─────────────────────────────┬──────────────┐
       │               │                             │              │
   ldo_bias ──ibn_ea─► ldo_ea ──ea_out──► ldo_buf ──gate──► ldo_pass
   (beta multiplier,   (folded cascode,   (NMOS gm into a     │ (pfet_01v8, 12 mm
    start-up, supply    Rz-Cz lead-lag,    pass replica,      │  at 0.25 um)
    monitor, bias_ok)   tracking zero) ◄─track── load copy)   ▼
       │ hold ──────────►  ▲    ▲                         VOUT pin ──► 4.7 uF + ESR, load
       │               dref  dfb                              │  (Kelvin point)
       │              ┌──┴────┴──────────────────────┐        │
 VREF ─(rref)────────►│ ldo_core: lvt pair, 8 x      │◄─sense─┘
       │              │ res_high_po_1p41, Cff        │──vfb──┐
       │              └──────────────────────────────┘       │
   bias_ok ──► ldo_test_ctrl ──► ldo_test (taps vfb / vout ──► ATB, 20 mA load)
 tm_fb, tm_out, tm_load ──┘
```
| cell | file | contents |
|---|---|---|
| ldo_core | spice/ldo_core.spice | pfet_01v8_lvt input pair as separate fingers, 8 divider units, Cff |
| ldo_ea | spice/ldo_ea.spice | tail, folded cascode with long folding sinks and degenerated lvt mirror, Rz-Cz lead-lag whose return to vss follows the load (tracking zero) with an lvt clamp on its node, the hold on ea_out |
| ldo_buf | spice/ldo_buf.spice | nfet_01v8 transconductor into a diode-connected replica of the pass finger, a 75 kOhm gate floor, a 1/2400 copy of the pass current for the tracking zero, and the reverse guard: a common-gate comparator of VIN against vout, run from vout, whose output rev pulls ea_out to vss and, like hold, pulls the pass gate to VIN |
| ldo_pass | spice/ldo_pass.spice | pfet_01v8 pass device, 2400 x 5/0.25 um |
| ldo_bias | spice/ldo_bias.spice | self-biased beta multiplier, start-up, mirrors, supply monitor (VIN against vref, 1.49 V rising and 1.37 V falling), bias_ok comparator |
| ldo_test | spice/ldo_test.spice | two transmission-gate taps onto ATB, their drivers, the bus precharge and the feedback tap's delay, the switchable 20 mA load, pin pull-downs |
| ldo_test_ctrl | spice/ldo_test_ctrl.spice | combinational test-mode logic from sky130_fd_sc_hd cells on VIN |
| ldo_reg | spice/ldo_reg.spice | the blocks joined, with the named force, sense and ground-return wire loads; the sense input is a port of its own |
| ldo_top | spice/ldo_top.spice | ldo_reg with its sense input tied to the vout pin |

The core is drawn by `layout/ldo_core.py`, which places the kit's own device cells (written by Magic's generators) with klayout.db and wires them. The pair's 32 fingers stand in two rows of ABBA inside their own n-well, with a shorted dummy at each row end. The eight divider units lie in two groups above and below the pair, and Cff sits on the right. The vref and vfb fingers, the upper and lower legs, and the pair and the divider share one centroid, which the script prints and a unit test holds at zero. The drawn core passes DRC (KLayout and Magic) and LVS in its own configuration, `signoff/core.toml`, and its extracted netlist stands in for `spice/ldo_core.spice` in every row of `signoff/ldo.toml`.

![The drawn core](doc/ldo_core.png)

## Datasheet

The pins, the test modes with the tester's sequence, the operating conditions, the electrical characteristics over the corners and the main curves are in the [datasheet](doc/datasheet.md).

## Results

Every figure below comes from one run of `.ci/run` on a fresh clone of commit 96941c6, which ran `signoff run` on `signoff/core.toml` and then on `signoff/ldo.toml`. The commits after it change documents, the generated tables, `make sim`'s list of benches, and the corners of the monitor's three threshold rows, which that run judged at tt alone (their 20 samples at the five corners were run by `signoff sim` on commit 0ac5f01, all met). In every bench that holds the core (input pair, divider and Cff), the core is the drawn one, extracted by Magic with its wiring capacitance, and every other block is simulated from its schematic; the column netlist says which. The rows of the benches `bias`, `monitor` and `testblk` hold no core. The model rows come from the model's command bench, the logic rows from Icarus simulations of the RTL and of the routed netlist. The typical corner is tt (1.8 V, 27 C). The worst case is taken over tt, ss_cold, ss_hot, ff_cold and ff_hot, and over the 20 mismatch samples where the row has them. For such rows the tt column gives the worst tt sample. The verdict was SIGNOFF PASS for the core and SIGNOFF OPEN for the regulator: every row is met but restep_undershoot, and four of the five planted faults were caught (the core's pair finger moved to its row end, the precharge gate wired to vss, fb_sel without its tm_out term, and the gate pull-up's drain and gate swapped). Both misses are listed in `signoff/pending`.

<!-- results table: written by doc/write_tables.py from the sign-off run; do not edit by hand -->
| row | limit | tt | worst case | netlist | status |
|---|---|---|---|---|---|
| function_typ | at most 1.5 % | 0.0257 % | (tt only) | extracted core | met |
| function | at most 1.5 % | 0.0257 % | 0.0670 % (ss_hot) | extracted core | met |
| total_error | at most 1.5 % | 0.226 % | 0.236 % (ss_cold) | extracted core | met |
| load_reg | within 20 mV/A | 1.26 mV/A | 1.59 mV/A (ss_hot) | extracted core | met |
| phase_margin | at least 50 deg | 79.7 deg | 78.8 deg (ff_cold) | extracted core | met |
| undershoot | at most 40 mV | 18.5 mV | 21.9 mV (ss_hot) | extracted core | met |
| testbus_fb | at most 0.3 mV | 0.121 mV | 0.130 mV (ss_cold) | extracted core | met |
| testbus_out | at most 0.3 mV | 0.00109 mV | 0.00175 mV (ss_cold) | extracted core | met |
| iq | at most 80 uA | 33.4 uA | (tt only) | extracted core | met |
| startup | at most 1000 us | 15.1 us | 48.0 us (ss_cold) | extracted core | met |
| model_agreement | at most 0.2 % | 0.000429 % | 0.000506 % (ss_cold) | model | met |
| rtl_bench | 0 | 0 | (tt only) | logic simulation | met |
| rtl_reset | 0 | 0 | (tt only) | logic simulation | met |
| flow_slack_slow | at least 0 ns | 1.08 ns | (tt only) | routed logic | met |
| flow_slack_fast | at least 0 ns | 0.360 ns | (tt only) | routed logic | met |
| flow_route | 0 | 0 | (tt only) | routed logic | met |
| psrr (stretch) | at least 40 dB | 54.1 dB | 46.0 dB (ss_cold) | extracted core | met |
| noise (stretch) | at most 80 uVrms | 32.8 uVrms | 38.5 uVrms (ss_hot) | extracted core | met |
| ea_offset_sigma | at most 0.7 mV | 0.505 mV | (tt only) | extracted core | met |
| ea_gain | at least 62 dB | 79.9 dB | 73.3 dB (ss_hot) | extracted core | met |
| bias_ok_low_before_start | at most 0.2 V | 0.0630 V | 0.102 V (ss_cold) | schematic, no core | met |
| bias_ok_holds | at least 0.9 | 0.997 | 0.997 (tt) | schematic, no core | met |
| phase_margin_fb_tap | at least 50 deg | 76.7 deg | 74.2 deg (ff_hot) | extracted core | met |
| package_phase_margin | at least 50 deg | 83.0 deg | 81.2 deg (ff_hot) | extracted core | met |
| testbus_load | 15 to 25 mA | 19.6 mA | 16.1 mA and 23.8 mA (ss_hot, ff_cold) | extracted core | met |
| testbus_load_reg | within 20 mV/A | 1.86 mV/A | 2.27 mV/A (ss_cold) | extracted core | met |
| test_tap_ron | at most 5000 Ohm | 725 Ohm | 1519 Ohm (ss_hot) | schematic, no core | met |
| test_tap_leak | at most 1 nA | 0.000611 nA | 0.183 nA (ff_hot) | schematic, no core | met |
| test_logic_table | 0 | 0 | 0 | schematic, no core | met |
| test_logic_levels | 0 | 0 | 0 | schematic, no core | met |
| test_precharge_level | within 10 mV | 1.61 mV | 3.23 mV (ss_cold) | schematic, no core | met |
| test_tap_vout | at most 18 mV | 0.375 mV | 0.571 mV (ss_hot) | extracted core | met |
| test_read_fb | at most 0.3 mV | 0.121 mV | 0.129 mV (ss_cold) | extracted core | met |
| test_read_out | at most 0.3 mV | 0.000847 mV | 0.00151 mV (ss_cold) | extracted core | met |
| test_read_load_reg | within 20 mV/A | 1.66 mV/A | 2.03 mV/A (ss_cold) | extracted core | met |
| test_bus_leak | at most 0.3 nA | 0.00239 nA | 0.178 nA (ff_hot) | schematic, no core | met |
| test_tap_delay | 100 to 300 us | 151 us | 115 us and 197 us (ff_cold, ss_hot) | schematic, no core | met |
| test_meter_vout | at most 18 mV | 0.375 mV | 0.549 mV (ss_hot) | extracted core | met |
| test_meter_read | at most 0.3 mV | 0.121 mV | 0.129 mV (ss_cold) | extracted core | met |
| test_sequence_read | at most 0.3 mV | 0.121 mV | 0.130 mV (ss_cold) | extracted core | met |
| test_sequence_vout | at most 18 mV | 0.470 mV | 10.4 mV (ss_cold) | extracted core | met |
| startup_peak | at most 1.218 V | 1.207 V | 1.214 V (ff_hot) | extracted core | met |
| line_regulation | at most 5 mV/V | 0.180 mV/V | 0.236 mV/V (ss_cold) | extracted core | met |
| line_transient | at most 18 mV | 2.19 mV | 2.33 mV (ss_cold) | extracted core | met |
| noload_error | at most 1.5 % | 0.226 % | 0.236 % (ss_cold) | extracted core | met |
| phase_margin_noload | at least 50 deg | 79.0 deg | 72.1 deg (ff_hot) | extracted core | met |
| undershoot_noload | at most 40 mV | 21.0 mV | 25.9 mV (ss_hot) | extracted core | met |
| iq_corners | at most 80 uA | 33.4 uA | 40.9 uA (ff_hot) | extracted core | met |
| psrr_target | at least 45 dB | 54.1 dB | 46.0 dB (ss_cold) | extracted core | met |
| model_total_error | at most 1.5 % | 0.00559 % | 0.0118 % (ff_hot) | model | met |
| model_agreement_samples | at most 0.2 % | 0.000575 % | (tt only) | model | met |
| flow_routed_bench | 0 | 0 | (tt only) | routed logic | met |
| flow_routed_reset | 0 | 0 | (tt only) | routed logic | met |
| monitor_hysteresis | at least 0.1 V | 0.117 V | (tt only) | schematic, no core | met |
| monitor_rise | 1.3 to 1.52 V | 1.50 V | (tt only) | schematic, no core | met |
| monitor_fall | 1.3 to 1.4 V | 1.39 V | (tt only) | schematic, no core | met |
| monitor_sag_edges | 0 | 0 | 0 | extracted core | met |
| monitor_brownout_edges | 0 | 0 | 0 | extracted core | met |
| reverse_current | at most 1 mA | 0.0199 mA | 0.0310 mA (ss_hot) | extracted core | met |
| overshoot_release | at most 40 mV | 16.6 mV | 19.7 mV (ss_hot) | extracted core | met |
| restep_undershoot | at most 40 mV | 62.7 mV | 70.0 mV (ss_cold) | extracted core | missed, listed |
| core_flatness (`signoff/core.toml`) | at most 8 % | 0.191 % | 6.50 % (ff_hot) | drawn core, extracted | met |
<!-- end of results table -->

The rows from ea_offset_sigma down are the project's own. The rows from no load carry the specified error, margin, undershoot and quiescent current down to no load at every corner, and the stretch row psrr is met, with the project's row psrr_target at 45 dB. The supply guard's rows hold the monitor's thresholds and hysteresis, one clean edge each way through a sag and a brown-out, the reverse current on a VIN dip and the overshoot on a release. Outside the table, the same run prints the least phase of the loop gain below its crossover over every stability case (stb.phase_low_min_deg, 9.34 degrees at 250 Hz at ff_cold, at 0.3 mA), so a conditionally stable loop would show.

The items in `signoff/pending` are these. The re-step after a release (restep_undershoot, 70.0 mV at ss_cold) waits for an overshoot catch: a first catch met the row but broke ngspice's operating point at ss_cold, and a second, with a smooth drive, has met it in the benches run with it but not yet in a whole sign-off (design notes). The model's planted fault is caught at three corners, but under it the faulty regulator's operating point fails at ss_cold and ss_hot, which counts as not caught. The current limit is not built yet, and the reverse guard holds for VIN falls of 1 us or slower.

## Commands

The tools needed besides the kit under `$PDK_ROOT` are ngspice, Magic, the klayout Python module, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`, the project's sign-off command. `signoff` runs every bench at the corners and mismatch samples that `signoff/ldo.limits.toml` sets and judges each figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the list of rows not yet met and parts not yet built.

- `make layout` draws the core into `build/gds/ldo_core.gds` (Magic writes the device cells, `$PYTHON_EXE` or python3 with klayout places and wires them).
- `make sim` runs every bench of the regulator once at the typical corner and prints its figures.
- `make test` runs what CI runs: the layout, the unit tests, `signoff run` on `signoff/core.toml` and `signoff/ldo.toml` whole, and then prints `signoff/pending`.
- `make crossings` runs the shorter benches once at eight process crossings outside CI (`sweeps/crossings.toml`), and the note Process crossings (`doc/crossings.md`) records the run.
- `make montecarlo` runs the error model over 200 mismatch samples at tt outside CI and writes `build/montecarlo/errors.csv`; the datasheet records its run.
- `make datasheet RUN=... CORE_RUN=... COMMIT=...` remakes the datasheet's curves and writes the two generated tables, this README's and the datasheet's, from a copy of a whole sign-off run's folders.

They stop with a message when a tool or `PDK_ROOT` or `FLOW_HOME` is missing. The whole of `.ci/run` took 23.0 minutes on 8 cores in the run named above, of which 869 s went to the regulator's rows (the OpenROAD flow, the model bench and the reverse bench among them) and 487 s to its four planted faults.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the two levels above them |
| benches/ | ngspice decks, one a bench, and the stability benches' loop-gain scripts (`stb_margins.py`, `stbpkg_margins.py`) |
| model/ | the Python model of the error and noise budget, its command bench with its block decks, and the Monte Carlo script |
| rtl/ | the test-mode logic in SystemVerilog |
| tb/ | its Icarus testbench and reset test, and the script that runs them (`run_rtl.py`) |
| flow/ | the stock OpenROAD flow's configuration, constraints and timing script, and the script that runs it |
| signoff/ | the locked limits, the regulator's and the drawn core's configurations, and the pending list |
| layout/ | the core's drawing script, the Magic script for its device cells, and the script for its picture |
| sweeps/ | the process crossings, the datasheet's curve benches and the Monte Carlo bench, run outside CI |
| tests/ | unit tests of the project's own measurement code, the model, the logic table, the flow's figures and the core's centroids; the planted faults |
| doc/ | datasheet with its curves, design review, design notes, the crossing run, the core's picture, and the scripts that write the curves and tables |
