Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding below is a failing case worked through by hand, with the fix taken and the test or run that covers it. The plan was reviewed again, in the same way, each time the design changed it. The status column says what the covering run showed when the row was last brought up to date. Unless a row names another run, its figures come from the sign-off run made by ``.ci/run`` on commit 1c8e00a, with the core as a schematic. The rows R2, R19, R26 and R31 and the two tables at the end name their own runs, with the core drawn and extracted.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A 40/4 um lvt pair has sigma(dVT) of 1.22 mV; with the folding sinks and mirror unbudgeted and 1 um divider units, the untrimmed error came to 1.56 to 1.64 %, and a 20-sample run would probably hide it.
     - serious
     - Pair of at least 600 um2 per side, long low-gm/I folding sinks and mirror of at least 200 um2 each, res_high_po_1p41 divider units, 4-sigma budget in quadrature (0.97 %).
     - Row total_error (20 samples, five corners); row ea_offset_sigma of the gain-stage bench ``ea``; the model's 4-sigma budget (``make montecarlo``).
     - Met on the schematic: total_error 0.26 % at worst over five corners and 20 samples each; ea_offset_sigma 0.60 to 0.61 mV against the 0.70 mV budget. With the drawn core, total_error is 0.240 % at worst and ea_offset_sigma 0.518 mV (sign-off run on commit 3c5a490). The model's error over 200 mismatch samples at tt has a sigma of 0.103 % and a mean plus 4 sigma of 0.415 %, with none of them over 1.5 % (``make montecarlo``, commit b83e341).
   * - R2
     - 1 um res_high_po units extract as no device, so the drawn core can never match its schematic.
     - serious
     - Divider units of res_high_po_1p41, Rz of res_high_po_0p35.
     - LVS of the core in its own configuration of kind analog.
     - Closed for the core, which is the only block drawn: it matches its schematic in LVS (41 devices and 7 ports) with zero DRC errors in the KLayout deck and in Magic (``signoff run signoff/core.toml``, commit 4a2dc37).
   * - R3
     - Load current through a shared strap ahead of the divider top gives about 200 mV/A of load regulation and 4.6 mV of test-bus error with the internal load on.
     - serious
     - Kelvin sense at the vout pin: pass drain and internal load on their own force wires, divider top and VOUT tap on the sense wires, separate sense and force ports on ``ldo_test``, wire resistances named in ``ldo_reg``.
     - Rows load_reg and testbus_out, with the named wire resistances in the netlist.
     - Met on the schematic: load_reg 1.7 to 3.1 mV/A, testbus_out at most 0.004 mV, and the tester's reading testbus_load_reg 2.5 to 3.8 mV/A (R17).
   * - R4
     - Rz of 2.5 MOhm and the follower's Cgs merged the ea_out and gate poles into a complex pair near 1 to 1.5 MHz; a Cff above the input capacitance raised the feedback factor; phase margin at ff_cold came to 47 to 57 degrees.
     - serious
     - Rz near 1 MOhm of res_high_po_0p35, Cff equal to the pair's input capacitance, target 55 degrees, the worst case checked at ff_cold, 50 mA and 200 mOhm. The follower has since been replaced (R9), which removes the Cgs coupling between the two poles.
     - Row phase_margin (loads 1 to 50 mA, ESR esr_lo to esr_hi, 10 Hz to 100 MHz, five corners) and row undershoot.
     - Met on the schematic: phase_margin 63.9 degrees at worst, at ff_hot, 1 mA and 10 mOhm (the lowest case moved to light load with the replica buffer); gain margin at least 23.7 dB; undershoot at most 28.2 mV.
   * - R5
     - At ss and -40 C the pair's sources sit near 1.27 V and the follower's Vsg rises, so the gate cannot fall below about 0.8 V and the pass device may not carry 50 mA.
     - serious
     - Long tail device with Vdsat at most 0.15 V; the headroom chain simulated first; the plan's fallback taken, an NMOS pull-down from the gain stage (R9).
     - Bench ``headroom`` (first run, recorded in the design notes); rows dc, function and startup at ss_cold.
     - Closed: the headroom run puts the gate at 0.51 V for 50 mA at ss_cold with ea_out at 1.07 V; dc, function and startup are met at ss_cold.
   * - R6
     - At no load the crossover falls below the lag zero and the phase margin is 10 to 25 degrees, with ringing for milliseconds.
     - minor
     - No-load margin printed by the stability bench; the iq bench starts from the operating point and checks the bias is alive; the testbus bench applies iload_lo; the datasheet states 1 mA as the least load for the specified stability.
     - Figure stb.pm_noload_deg; benches iq and testbus.
     - Open: pm_noload_deg is 4.9 (tt), 7.4 (ss_cold), 91 (ss_hot) and -3.6 degrees (ff_cold), and at ff_hot the loop has no crossover (R9). The 30 degree target of the plan is not reached; the datasheet states 1 mA as the least load.
   * - R7
     - With Cz returned to ground behind a follower, PSRR at 100 kHz and 50 mA was about 23 dB against the 40 dB stretch row.
     - minor
     - Planned: Cz and the follower's source to VIN. With the replica buffer (R9) the gate is held one replica Vsg below VIN, so ea_out and Cz are referred to vss instead.
     - Stretch row psrr.
     - Missed (stretch, listed): psrr 34.4 to 39.4 dB over the corners (R14).
   * - R8
     - 1/gm under 4 kOhm at 10 uA is at the weak-inversion ceiling, and a 10/4 pair at 1 uA gives about 58 dB and 12.6 mV/A.
     - minor
     - Gain-stage pair wide enough for weak inversion near 2 uA, output resistance well above 50 MOhm, at least 62 dB at every corner. The follower is gone (R9).
     - Row load_reg at five corners; rows ea_gain and the loop's DC gain printed by stb.
     - Met on the schematic: ea_gain 68.2 dB at worst (ss_hot), loop DC gain at least 71 dB, load_reg at most 3.1 mV/A.

Review of the plan as changed by the first build
------------------------------------------------

The headroom fallback (NMOS transconductor into a pass replica, Cz to vss) was reviewed against the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R9
     - At no load and 125 C the pass leakage (about 110 uA at ff_hot) exceeds the divider current, and the replica diode cannot pull the gate above one replica Vsg below VIN, so VOUT rises towards VIN. At ss_hot the gain stage's output floor gives a smaller rise.
     - serious
     - None in the circuit yet. The datasheet states 1 mA as the least load, over which every row holds. A gate pull-up or a leakage-tracking bleeder is the candidate fix.
     - Figure iq.vout_noload_v at every corner.
     - Open (listed): vout_noload_v reads 1.96 V at ff_hot and 1.205 V at ss_hot, 1.2 V elsewhere.
   * - R10
     - With the lag zero near the light-load crossover, the no-load phase margin is 5 to 23 degrees.
     - serious
     - As R6: the margin is printed and 1 mA is the stated least load.
     - Figure stb.pm_noload_deg.
     - Open, with R6.
   * - R11
     - At ss_hot with the gain above the lag zero at the low end of its range, the gain-stage plateau of the undershoot grows toward the 40 mV limit.
     - serious
     - Gain above the lag zero kept near 29 dB (gm x Rz near 28) at every corner.
     - Row undershoot at five corners; hf_gain_db printed by bench ``ea``.
     - Met on the schematic: 28.2 mV at ss_hot; hf_gain_db 27.4 to 31.1 dB.
   * - R12
     - A pfet_01v8 mirror needs 1.24 V of Vsg at ss_cold and leaves the folded cascode no room.
     - serious
     - lvt mirror with 92 kOhm of degeneration and a shifted cascode bias.
     - Row ea_gain and bench ``dc`` at ss_cold.
     - Met on the schematic: ea_gain 77.7 dB at ss_cold.
   * - R13
     - At ss_hot the gain stage's output resistance falls and load regulation rises.
     - minor
     - At least 62 dB of gain-stage gain at every corner.
     - Row load_reg.
     - Met on the schematic: 3.1 mV/A at ss_hot.
   * - R14
     - The pass device's output conductance at 50 mA sets PSRR at 100 kHz near 33 to 38 dB.
     - minor
     - None yet; the row is a stretch row.
     - Stretch row psrr.
     - Missed (stretch, listed): 34.4 dB at ff_cold.
   * - R15
     - The replica ratio runs from 193 to 1289 over load and corner, and the gate pole falls to about 0.3 MHz at ff_hot and 1 mA, not the plan's 1 MHz.
     - minor
     - Figures of the plan corrected; the gate pole is counted in the stability run.
     - Row phase_margin at ff_hot.
     - Met on the schematic: 63.9 degrees at ff_hot, 1 mA.

Second review of the plan
-------------------------

These cases were worked from the plan and the specification without simulation. Each held when simulated on the first build.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R16
     - With tm_fb set, 100 pF of tester bus on vfb (60 kOhm of divider) makes a pole near 25 kHz inside the loop, and the stability bench ran with the taps off. Simulated: 28.6 degrees at tt, 50 mA and 10 mOhm.
     - serious
     - 200 kOhm in series with the feedback tap on the vfb side; the stability bench also runs with the tap on into 100 pF.
     - Row phase_margin_fb_tap (1 and 50 mA, 10 mOhm, five corners); row testbus_fb for the added error.
     - Met on the schematic: 54.5 degrees at ff_hot, 1 mA; testbus_fb at most 0.13 mV.
   * - R17
     - The internal load and the divider bottom shared vss, so switching the load on moved VOUT by the return drop and the tester read extra load regulation while testbus_out and load_reg both passed. Simulated with 100 mOhm of shared return: 103 mV/A on the bus at tt.
     - serious
     - The internal load returns on a pin of its own (vss_load), the divider and every other block on the quiet vss; both returns are named wires in ``ldo_reg``, with 50 mOhm of bond on each pin in the testbus bench.
     - Row testbus_load_reg (the tester's reading, 20 mV/A).
     - Met on the schematic: 2.5 to 3.8 mV/A.
   * - R18
     - No figure measured the internal load current, so a load that never turned on passed every row and left the tester nothing to read.
     - serious
     - The testbus bench takes the load current as the change in supply current, as the tester does.
     - Row testbus_load (15 to 25 mA, five corners, 20 samples).
     - Met on the schematic: 16.1 to 23.8 mA.

Review of the plan with tap isolation and a separate load return
----------------------------------------------------------------

The plan as changed by the second review's fixes (200 kOhm feedback-tap isolation, internal load on vss_load) was reviewed again from the specification alone. The reviewer worked its cases by hand and on single-block simulations. The gain-stage case was worked on a pfet_01v8 mirror, where the built stage uses an lvt mirror, so its numbers were checked again on the built circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R19
     - At ss_hot and 50 mA, ea_out must sit near 1.04 V, and with the pair's offset a sample needs up to 1.07 V, close to the top of the range over which the gain stage keeps 62 dB. A sample past that top loses gain and load regulation.
     - minor
     - None in the circuit yet. A wider buffer transconductor would lower the ea_out needed for 50 mA. Row ea_gain now judges every mismatch sample at every corner, at 1 and 50 mA.
     - Row ea_gain (20 samples, five corners); figures ea_50ma_v and ea_max_62db_v of bench ``ea``.
     - Met with the gain stage mended under B3: at ss_hot ea_out at 50 mA reaches 1.065 V against a 62 dB range top of 1.10 to 1.15 V, and the least gain at ss_hot and ff_hot is 63.1 dB (ff_hot, 1 mA), with the stage fed from the bias block (``signoff sim signoff/ldo.toml ea --corner ss_hot,ff_hot``, 20 samples, commit 4a2dc37).
   * - R20
     - If the loop gain fell to 62 dB at 50 mA, the tester's chord from load off to load on could read more than 20 mV/A.
     - minor
     - Loop gain at least 71 dB at every corner; the tester's reading is a row of its own.
     - Row testbus_load_reg.
     - Met on the schematic: 2.5 to 3.8 mV/A.
   * - R21
     - The feedback tap closes onto a bus and cable that hold 0 V. The 60 pC drawn from vfb through the isolation resistor lifts VOUT by about 250 mV for about 2 ms, and a tester reading at 200 us is off by about 100 mV. Simulated on the first build: 250 mV, and the function row read 16.8 %.
     - serious
     - The bus is precharged to half of VOUT before the tap closes. This was first done in code 11 ahead of code 10, and is now done in code 10 itself until a delay lets the tap close (R26).
     - Row test_tap_vout (bench ``function`` with 100 pF of bus), row test_precharge_level, and the planted fault with the precharge gate wired to vss.
     - Met on the schematic: VOUT moves 0.19 to 0.39 mV over the tap changes, and the precharge is within 1.1 to 3.3 mV of half VOUT.
   * - R22
     - The plan's undershoot estimate leaves out the ESR drop and the gate slew at 1 mA, so it may be low.
     - minor
     - The step bench measures both ESR ends.
     - Row undershoot.
     - Met on the schematic: 28.2 mV at worst (ss_hot) against 40 mV.
   * - R23
     - With the tap on, the isolation resistor and 100 pF still cost about 10 degrees at 1 mA.
     - minor
     - 200 kOhm of isolation; the stability bench runs with the tap on at 1 and 50 mA.
     - Row phase_margin_fb_tap.
     - Met on the schematic: 54.5 degrees at ff_hot, 1 mA.
   * - R24
     - The iq bench runs at no load, where the loop has only a few degrees of margin, so a ringing loop could spoil the current reading.
     - minor
     - The iq bench starts from the operating point and takes the current from a settled transient; the no-load margin stays open with R6 and R10.
     - Row iq; figure stb.pm_noload_deg.
     - Met on the schematic for iq (32.8 uA at worst, ff_hot); the no-load margin is open with R6.

Review of the plan with the bus precharge
-----------------------------------------

The plan with the code-11 precharge and the replica buffer was reviewed again from the specification alone. The reviewer simulated the buffer, pass device and tap switches on the kit with a behavioural gain stage, so its figures stand for the plan's values and were checked again on the built circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R25
     - The plan's polarity paragraph was written for the source follower. With the replica buffer a higher ea_out lowers the gate, so vfb taken on the side the plan names gives positive feedback, and VOUT runs away from 1.2 V.
     - serious
     - The built gain stage hangs its mirror diode on the reference side, so ea_out falls when vfb rises above vref and the loop is negative.
     - Rows function, dc and load_reg, which a loop of the wrong sign cannot meet.
     - Handled in the circuit: function at most 0.125 %, load_reg at most 3.1 mV/A.
   * - R26
     - Code 10 reached without code 11 (tm_fb held through power-up, 00 to 10, or 01 to 00 to 10) closed the tap onto a bus at 0 V or at VOUT. Simulated on the code-11 logic: VOUT moved by 150.6 mV at tt.
     - serious
     - The logic stays combinational. Selecting code 10 starts a delay in the test block (5.5 MOhm into 39 pF), the bus is precharged until it ends, and only then does the tap close. A latch armed by code 11 was tried first and dropped (design notes).
     - Bench ``testseq`` (every way into code 10, a 200 ns glitch through 11, 10 after only 10 us of 11), rows test_sequence_vout, test_sequence_read, test_tap_delay and test_logic_table.
     - Met with the extracted core (sign-off run on commit b64946d, README): VOUT moves at most 11.1 mV over the sequences, the reading is within 0.131 mV of vfb, and the tap closes 115 to 218 us after code 10.
   * - R27
     - With a precharge a few mV off and the tester reading soon after the tap closes, the reading is still settling, and the plan's 1 nA off leakage per device would give up to 0.2 mV of error each through the 200 kOhm.
     - minor
     - The tester reads 500 us after selecting code 10. The precharge is judged against half of VOUT, and the total off leakage into the bus against 0.3 nA.
     - Rows test_read_fb, test_read_out, test_sequence_read, test_precharge_level and test_bus_leak.
     - Met on the schematic: readings within 0.13 mV (vfb) and 0.004 mV (vout), precharge within 3.3 mV, bus leakage at most 0.18 nA.
   * - R28
     - With the replica buffer ea_out swings 0.39 to 0.51 V from 1 to 50 mA, far more than the plan assumed. At the plan's floor of 27 dB above the lag zero the undershoot reaches the 40 mV limit at ss_hot and 10 mOhm. The buffer current at 50 mA is 218 uA at ss_cold, not 125 uA.
     - serious
     - The gain above the lag zero is kept near 29 dB at ss_hot. The buffer's comment gives its current over the corners.
     - Row undershoot; hf_gain_db of bench ``ea``; ibuf_at_50ma_ua of bench ``headroom``.
     - Met on the schematic: undershoot at most 28.2 mV (ss_hot), where hf_gain_db is 29.3 to 29.6 dB over 20 samples.

Review of the plan with the timed feedback tap
----------------------------------------------

The plan with the combinational logic, the precharge in code 10 and the delay before the feedback tap closes was reviewed again from the specification alone. The reviewer simulated the delay and the logic on kit devices and cells, and the loop on a linear model.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R29
     - The tester read VOUT 200 us after switching the internal load on, while the Rz-Cz tail (50 to 65 us) was still settling. Simulated on the built circuit: 15.2 mV/A at tt, 30.2 at ss_cold and 42.8 at ss_hot, against about 3 mV/A settled.
     - serious
     - The tester reads 1 ms after tm_load changes.
     - Row test_read_load_reg (bench ``function``, the tester's reading in a transient).
     - Met on the schematic: 2.3 to 3.7 mV/A.
   * - R30
     - A reading taken before the feedback tap closes returns the precharge level, which mismatch puts within a few mV of vfb, so a stale reading looks like a real offset. It can happen with tm_fb held through a slow supply ramp, where the delay runs from bias_ok, or after a glitch on fb_sel.
     - serious
     - The tester's read time is set from the later of code 10 and VIN reaching 1.62 V, 500 us, twice the longest delay. A deliberate offset on the precharge, which would make a stale reading stand out, was not taken, because every closing would then move VOUT by several mV.
     - Bench ``testseq``, which reads 500 us after each way into code 10, including tm_fb held through a 100 us and a 1 ms supply ramp; row test_sequence_read.
     - Met on the schematic: every reading within 0.132 mV of vfb. A read taken too early stays indistinguishable, which the datasheet states.
   * - R31
     - The delay spreads wider than the CI corners show. With the and2 threshold moving from 0.58 to 1.0 V, the reviewer found 69 us at sf with low resistors, -40 C and 1.98 V, and 248 us at fs with high resistors, 125 C and 1.62 V.
     - minor
     - The 500 us read leaves about ten time constants of the tap's settling after 248 us. The bench now reads the closing itself (C1), and the delay was lengthened to 35 units.
     - Row test_tap_delay at the five corners; ``make crossings`` at eight crossings, recorded in the note Process crossings, with benches ``function`` and ``testseq`` at the short end.
     - Met at the crossings after the delay was split into two sections (C1): 113 to 259 us (``make crossings``, commit 472993e). On commit 10341f9 the tap closed 92.3 us (sf, 1.98 V, -40 C, low resistors) to 286 us (fs, 1.62 V, 125 C, high resistors).
   * - R32
     - The 0.6 nA drawn by the tester through the 200 kOhm (about 243 kOhm at high resistance and 125 C), the leakage allowance and an early reading with 150 pF of cable together exceed 0.3 mV.
     - minor
     - The datasheet states 100 pF, and the tester reads 500 us after code 10. The bus leakage is judged against 0.3 nA.
     - Rows testbus_fb, test_read_fb, test_sequence_read and test_bus_leak.
     - Met on the schematic: readings within 0.132 mV with 100 pF. The case with 150 pF is outside the datasheet.
   * - R33
     - With the kit's resistor mismatch coefficient of 3.55e-2 the divider ratio sigma is 0.091 %, not 0.055 %, and the error budget grows to 1.05 %.
     - minor
     - None needed. The models that signoff runs give res_high_po a coefficient of 2.06e-2, marked in the kit as taken from data, which matches the budget.
     - Figure ratio_err_pct of bench ``ea`` (20 samples); row total_error.
     - Holds for the models signoff runs: ratio sigma 0.050 % over 20 samples, total_error at most 0.26 %. With the older coefficient the budget would still be inside 1.5 %.

Review of the first build
-------------------------

One reviewer read the netlists, benches and configuration of the first build, with every row met on the schematic at the five corners, and hunted faults that the benches would not catch. Each case was then run here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - B1
     - The bus is precharged only until the feedback tap closes. A tester that closes its meter relay later, onto 100 pF of cable left at 0 V or at 1.2 V, draws the cable's charge through the 200 kOhm isolation. Simulated with the relay at 300 us into code 10: VOUT rose by 234 to 262 mV from a cable at 0 V and fell by 17 to 28 mV from one at 1.2 V, and the reading was still 2.0 to 2.7 mV off 500 us later (bench ``function`` at the five corners, commit 10341f9).
     - serious
     - No clean circuit mend was found (design notes). The tester's sequence closes the relay within 50 us of code 10, or before VIN rises where tm_fb is held through power-up, which leaves at least 63 us of precharge before the shortest delay (113 us at the sf crossing, ``make crossings``, commit 472993e).
     - Rows test_meter_vout and test_meter_read (relay at 50 us, cable at 0 V and 1.2 V, five corners); the 300 us figures stay printed (late_dev_mv, late_read_mv).
     - Met with the stated connection order: VOUT moves at most 0.38 mV and the reading is within 0.13 mV of vfb (same run); 0.19 and 0.10 mV at the sf crossing.
   * - B2
     - The tester's sequence put only the capacitor and the meter on VOUT, while every bench that reads the bus carries 1 mA. Simulated with a copy of bench ``testseq`` without its load (commit 4a2dc37): the offset read +0.85 to +7.3 mV at ff_cold and +14 to +34 mV at ff_hot, where VOUT rose at about 20 mV/ms.
     - serious
     - The tester's sequence loads VOUT with 1 mA throughout, as the benches do.
     - Bench ``testseq`` with its 1 mA load; rows test_sequence_read and test_sequence_vout.
     - Stated in the sequence; with the load the same run reads -0.04 and +0.04 mV of offset at ff_cold and ff_hot.
   * - B3
     - Bench ``ea`` fed the gain stage from an ideal 2 uA, while the bias block gives 2.09 uA at tt and 2.9 to 3.2 uA at ff_hot, so the rows ea_gain and ea_offset_sigma were judged at a bias the regulator never has. Fed from ``ldo_bias``, the first build gave 58.1 dB at ss_hot and 50 mA.
     - serious
     - The bench takes its bias from ``ldo_bias``. Wider lvt mirror (40/10 um), less mirror degeneration (69 kOhm) and a shorter pfet-cascode level shift (400 kOhm); three other changes tried and dropped (design notes).
     - Rows ea_gain and ea_offset_sigma (20 samples, five corners); figures ea_1ma_v, ea_50ma_v, ea_min_62db_v and ea_max_62db_v of bench ``ea``.
     - Met: at ss_hot ea_out at 50 mA reaches 1.065 V against a 62 dB range top of 1.10 to 1.15 V, at ff_hot ea_out at 1 mA falls to 0.424 V with at least 63.1 dB, and ea_offset_sigma is 0.518 mV (``signoff sim signoff/ldo.toml ea --corner ss_hot,ff_hot``, 20 samples, commit 4a2dc37).
   * - B4
     - The loop was judged only with the capacitor straight on the pin. 2 nH and 50 mOhm of bond and trace with 200 pF on the die were estimated to resonate near 8 MHz with a loop gain of about 20. The reviewer's own run did not confirm it (64.6 to 74.2 degrees).
     - checked
     - Stability cases with the package between the pin and the capacitor, 0, 200 pF and 2 nF on the die, 1 and 50 mA, both ESR ends, every crossing up to 100 MHz judged.
     - Bench ``stbpkg``; row package_phase_margin (five corners).
     - Met: package_phase_margin from 64.5 degrees (ff_hot) to 74.1 degrees (ss_cold) over the five corners with the extracted core (sign-off run on commit b64946d, README), the least at 1 mA with 2 nF on the die. Every case has one crossing, and the package resonance peaks 26 to 30 dB below unity, near 79 MHz at tt and ff_hot (bench ``stbpkg`` at the five corners with the core's schematic, before the core was drawn). At the crossings the least is 64.4 degrees (``make crossings``, commit 10341f9).
   * - B5
     - At 1 mA the loop phase dips well below -90 degrees around 1 kHz while the gain is still high, so a conditionally stable loop would not show in the margins.
     - minor
     - The stability benches print, for each case, the least of 180 degrees plus the loop phase below the first crossover and its frequency. Printed only.
     - Figures stb.phase_low_min_deg and stb.phase_low_min_hz, and the same in ``stbpkg``.
     - Printed: 16.5 degrees at 490 Hz at tt and 17.6 degrees at 437 Hz at ss_cold, at 1 mA, where the loop gain is about 42 dB (``signoff sim signoff/ldo.toml stb --corner tt,ss_cold``, commit 4a2dc37). The loop does not cross 0 dB there.

The crossings and the drawn core
--------------------------------

The process crossings (``make crossings``, recorded in the note Process crossings) and the drawing of the core gave these findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - X1
     - The tap delay was read where the RC node crossed half of VIN, but the tap closes where the and2 cell switches, at 0.36 to 0.54 of VIN. At ff_cold the tap closed at 89 us while the row read 112 us.
     - minor
     - The bench reads the closing from a second copy of the logic. The delay is two equal RC sections, each read by an inverter, whose sum does not depend on the inverters' threshold to first order; one section of 35 units into the and2 spread 3.1 to 1 over the crossings and gave 92.3 us at sf with 1.98 V, -40 C and low resistors (``make crossings``, commit 10341f9).
     - Row test_tap_delay; ``make crossings``; benches ``function`` and ``testseq`` at both ends of the delay.
     - Met at the eight crossings, 113 to 259 us, a spread of 2.29 to 1 (``make crossings``, commit 472993e). Every row of ``function`` and ``testseq`` holds at both ends (test_sequence_vout 2.72 and 5.10 mV, same commit).
   * - X2
     - At fs, 1.62 V, 125 C and high resistors the gain stage's reference cascode sat at its Vdsat, and 5 of 20 samples fell below 62 dB (58.5 dB) on commit 28d2d19.
     - serious
     - The gain-stage change of B3.
     - Row ea_gain at the five corners; the crossing run with 20 samples at that crossing.
     - Met: 66.9 dB at worst over the 20 samples at that crossing (``signoff sim sweeps/crossings.toml ea --corner xfs_lv_hot_rhi --samples 20``, commit 10341f9).
   * - X3
     - At sf, 1.98 V and -40 C both devices of the output tap's gate are below threshold, because the pfet's well sits at VIN, and the tap measures about 11 kOhm against the row's 5 kOhm.
     - minor
     - The pfet sits in a well of its own, switched to vsense while the tap is on and to VIN while it is off.
     - Row test_tap_ron at the five corners; the crossing run.
     - Met: 1638 Ohm at that crossing (``make crossings``, commit 472993e), against 11253 Ohm on commit 10341f9; the off leakage is unchanged.
   * - X4
     - With the 24 um Cff the drawn core's feedback factor drooped 7.9 % at 1 MHz at ff_hot, against the row's 8 %, because the wiring loads vfb more towards ground than towards vsense.
     - minor
     - Cff of 25 x 25 um, sized on the extracted core.
     - Row core_flatness of ``signoff/core.toml`` on the drawn core (tt, ss_cold, ff_hot); rows total_error and phase_margin with the extracted core.
     - Met: 0.19, 6.42 and 6.50 % at tt, ss_cold and ff_hot (``signoff run signoff/core.toml``, commit 4a2dc37).

Review of the signed-off build
------------------------------

One reviewer ran cases outside the benches on the signed-off build (extracted core, the other blocks from schematic, nominal sample), and a characterisation at tt, ss_cold and ff_hot ran further cases that no bench ran. Inside the specified range nothing failed. Unless a row names another run, the status figures come from ``signoff sim signoff/ldo.toml`` of the named benches at the five corners with the nominal sample and the extracted core, on commit f0ab9f0.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - The start-up bench flagged VOUT outside its band with ``>`` inside a ``let``, which ngspice takes as output redirection, so settle_us was a product of time and deviation, not a time.
     - serious
     - The bench takes the last crossing into the band with ``meas ... cross=last``, with sentinels, and fails if VOUT ends outside the band. Every ``let`` of the benches, sweeps and model decks was read for the same slip; the start-up bench held the only one.
     - Row startup; a unit test that runs the bench's own measurement lines on PWL waveforms with known answers (design notes).
     - Closed: settle_us 3.5 to 47.5 us over the five corners, against 0 to 31.5 us as read before.
   * - C2
     - VOUT shorted through 50 mOhm draws 0.24 to 0.71 A, and the short's release peaks at 1.25 to 1.28 V; with no load and VIN ramped in 10 us the in-rush reaches 290 to 334 mA.
     - serious
     - A foldback current limit, with rows for the limit, the short, the recovery, the start-up into a resistor and the in-rush.
     - Not built yet.
     - Open for the protection work, listed in the pending list.
   * - C3
     - When VIN falls to 1.0 V for 50 us the pass conducts backwards, 65 to 70 mA at 50 mA, and a fall to 0 V draws 1.2 to 2.2 A back out of the capacitor.
     - serious
     - A VIN-against-VOUT comparator and the gate pulled to VIN, with a row for the dip and the 0 V case printed.
     - Row reverse_current (bench ``reverse``); the fall to 0 V printed by the same bench.
     - Closed: a comparator of VIN against VOUT in ``ldo_buf`` and a gate pull-up on it and on hold keep the reverse current at 0.017 to 0.031 mA over the five corners (``signoff sim signoff/ldo.toml reverse`` at the five corners, commit d185155). A fall to 0 V still draws 1.3 to 2.5 A back through the pass's drain-to-well diode, printed only.
   * - C4
     - With VIN ramped in 2 ms, VOUT peaked at 1.224 V at ss_cold. With the 0.25 um pass it peaked at 1.2222 to 1.2287 V, because below about 1.36 to 1.45 V the gain stage has too little headroom to pull ea_out down while VOUT follows VIN.
     - minor
     - The bench runs a 2 ms ramp beside the 100 us one and prints the peak of both; a supply monitor in ``ldo_bias`` holds bias_ok low and ea_out at vss until VIN passes about 1.5 V.
     - Row startup_peak (both ramps, five corners).
     - Met: 1.2008 to 1.2137 V, the highest at ff_hot on the 2 ms ramp.
   * - C5
     - 50 to 1 mA in 1 us lifts VOUT by 19.4 mV at ss_hot, and no row holds the peak.
     - minor
     - A release row for 50 to 1 mA and 50 to 0 mA, with an overshoot catch.
     - Row overshoot_release (bench ``release``).
     - Met: 13.1 to 19.7 mV over the five corners without a catch (bench ``release``, commit 2dde338). The re-step after a release is open (E2, G1).
   * - C6
     - At ff_hot the 0.15 um pass leaked about 110 uA with its gate at VIN, so VOUT climbed to 1.96 V at no load, and the no-load margin was -3.7 degrees at ff_cold.
     - known
     - The pass at 0.25 um (2400 x 5/0.25 um), the replica at the same length, a 75 kOhm gate floor and the tracking zero.
     - Rows noload_error (20 samples, five corners), phase_margin_noload, undershoot_noload, iq_corners; the stability bench's cases at 0 and 0.1 mA at every ESR.
     - Met: VOUT at no load 1.2000 to 1.2002 V (bench ``iq``), phase_margin_noload 77.1 degrees at worst (ff_hot), undershoot_noload 26.0 mV at worst (ss_hot), Iq 28.7 to 40.1 uA over the corners and 32.7 uA at tt.
   * - C7
     - Three measurements read a little off: the gain-stage bench loaded ea_out with its 1 GOhm hold resistor, out_read_mv and load_reg_read_mv_per_a were differences of two seven-digit ``meas`` results, and the glitch guard of the test-block bench ended long before a closing through the delay.
     - minor
     - The hold filter hangs on a buffer, the function bench measures the differences themselves with sentinels, and the glitch guard runs to 399 us.
     - Rows ea_gain, test_read_out, test_read_load_reg and test_tap_delay; the scratch checks in the design notes.
     - Closed: each measurement was run once on a waveform with a known answer (design notes), and every row holds on the new figures.

Review of the second-phase plan
-------------------------------

One reviewer read the specification and the plan's second phase and worked its cases on bare devices and on a copy of the regulator with the light-load fix as first written. The plan was changed for each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - P1
     - With the longer pass and the gate floor the no-load margin was 22.3 degrees at tt and 24.2 degrees at ff_cold, because the no-load crossover still falls below the lag zero.
     - serious
     - The lag zero follows the load. As built, Cz returns to vss through an nfet whose gate follows a 1/2400 copy of the pass current, with 10 MOhm of poly beside it; the copy follows the replica, because with the gate floor the transconductor's current no longer falls with the load.
     - Row phase_margin_noload; row phase_margin with the same build.
     - Met: 77.1 to 79.8 degrees at 0 and 0.1 mA, and 78.8 to 80.2 degrees from 1 mA up, against 22.2 degrees at tt with the fixed Rz (bench ``stb``).
   * - P2
     - The current limit keeps stealing from ea_out until vfb reaches vref, so the recovery from a short peaks like a release from 75 to 150 mA.
     - serious
     - The recovery row at 1.26 V and an overshoot catch.
     - Not built yet.
     - Open for the protection work, listed in the pending list.
   * - P3
     - A comparator that trips at VIN equal to VOUT cannot hold the reverse current to 1 mA: with the gate at 0 V, 72 to 233 mA flows back.
     - serious
     - The comparator trips at VOUT plus about 0.1 V with hysteresis, and it and bias_ok low pull ea_out to vss and the gate to VIN.
     - Row reverse_current.
     - Closed with C3. The comparator trips 24 to 125 mV above VOUT on a 1 us fall over the corners (bench ``reverse``, commit d185155).
   * - P4
     - A fold threshold taken from vfb through a resistor moves VOUT by 120 mV for each uA.
     - minor
     - The fold reads vfb on a MOS gate only.
     - Not built yet.
     - Open for the protection work, listed in the pending list.

Review of the light-load build
------------------------------

The light-load build changed the plan in three places: the tracking zero sits in Cz's return and follows a copy of the pass current, and a supply monitor holds bias_ok and ea_out below about 1.5 V. One reviewer who had no part in it read the specification, the plan and these changes, and simulated cases on the build at commit c15da65 (schematic blocks, nominal sample unless a row says otherwise). The monitor was changed for N2 and N3 before the status runs, which name their own commits.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - N1
     - The monitor's release turns the pass fully on, so every ramp draws a large in-rush: 125 to 162 mA on a 2 ms ramp at 1 mA, up to 389 mA on a 100 us ramp at no load at ff_cold, and 161 to 193 mA after a 20 us dip to 1.40 V at 50 mA.
     - serious
     - A soft start that clamps ea_out under a ramp was tried and dropped (design notes); the in-rush is bounded by the current limit of the protection work, with its in-rush row.
     - Not built yet.
     - Open, listed in the pending list: 132 to 167 mA on the 2 ms ramp at 0.05 Ohm of supply (scratch start-up deck, commit f0ab9f0).
   * - N2
     - bias_ok toggled at power-up, 35 times in 11 us at ff_hot on the benches' 0.05 Ohm supply and up to 101 times with 1 Ohm, because the pair's kick on vref and the in-rush's drop in VIN exceeded the monitor's 17 to 39 mV of hysteresis.
     - serious
     - The monitor reads vref through 4 MOhm and 9.8 pF, and each edge of hold kicks that filtered reference by about 40 mV against the change for some 40 us. A level hysteresis from hold was tried first and made ngspice's operating point fail its dynamic gmin stepping at ss_hot (design notes).
     - Bench ``brownout`` (rows monitor_sag_edges and monitor_brownout_edges, the 1 Ohm cases printed); scratch start-up decks of the guard review.
     - Closed with the level hysteresis (D1): one rise and no toggling at 0.05, 0.5 and 1 Ohm in the brown-out bench at the five corners (commit a54de75), and one rise on 2 ms ramps at ff_cold and ss_cold and on 10 and 100 us ramps at ff_cold through 1 Ohm (review G, scratch decks on the guard build).
   * - N3
     - The monitor rose at 1.471 to 1.489 V and fell at 1.450 to 1.454 V, with a threshold sigma of 8 mV over 30 samples, so its 4-sigma low end came near the band where the gain stage lacks headroom.
     - minor
     - The level hysteresis is gone (N2), and the pair is 20/4 um.
     - A scratch deck of the bias block alone on a slow ramp up and down, 30 samples at tt, ss_cold and ff_hot (design notes).
     - Closed: bias_ok rises at 1.487 to 1.517 V and falls at 1.487 to 1.513 V over the samples, with a sigma of 6.4 mV (scratch deck on the bias block of commit f0ab9f0).
   * - N4
     - A step from no load to 50 mA that comes 1 to 3 ms after a release from 50 mA undershoots by up to 58.5 mV at ss_cold with 200 mOhm, because only the divider discharges VOUT after the release, and ea_out sits at its bottom when the step arrives.
     - serious
     - The overshoot catch of the protection work.
     - Row restep_undershoot (bench ``release``).
     - Open, listed in the pending list: 56.9 to 70.0 mV without a catch (bench ``release``, commit 2dde338). The catch met it (16.6 to 27.2 mV, commit 30243fb) but is held out (G1).
   * - N5
     - VIN falling from 1.62 to 1.0 V in 1 us at 50 mA still draws 1.56 mA (ss_hot) and 1.78 mA (ff_hot) back, because the hold only pulls ea_out down and the gate rises through the floor alone.
     - serious
     - The gate pull-up and the VIN-against-VOUT comparator of the protection work.
     - Row reverse_current.
     - Closed with C3.
   * - N6
     - The tracking nfet adds 115 to 182 kOhm to Rz at 1 mA (19 to 30 %) and 16 to 30 kOhm at 50 mA, where the plan asked for a few percent from 1 mA up.
     - minor
     - Kept: the specified margins hold, and twice or four times the width against the diode cost 11 and 29 degrees at ff_hot and no load (66.1 and 48.3 degrees against 77.0). The device comment states the real share.
     - Rows phase_margin and phase_margin_noload.
     - Checked: phase_margin 78.8 degrees at worst, 113 to 127 degrees at 50 mA and 200 mOhm (bench ``stb``, commit f0ab9f0).
   * - N7
     - The start-up peak at ff_hot on the 2 ms ramp spread 1.2120 to 1.2159 V over 12 samples, about 1.220 V at 4 sigma against 1.218 V.
     - minor
     - None yet. The peak follows the in-rush of N1, and the current limit of the protection work is expected to lower both.
     - Row startup_peak at the nominal sample; 12 samples at ff_hot through a scratch row.
     - Met at the nominal sample, 1.2137 V at ff_hot. Over 12 samples at ff_hot it spreads 1.2114 to 1.2156 V with a sigma of 1.5 mV (commit f0ab9f0), so the 4-sigma margin stays thin. Open with N1, listed in the pending list.
   * - N8
     - 3.45 ms after a release to no load VOUT still stands 7.8 to 15.8 mV high, because only the divider pulls it down.
     - minor
     - The overshoot catch of the protection work.
     - Figure vfinal of the bench ``release``.
     - Open with N4: VOUT stands some 15 mV high 1 ms after a release to no load (commit 2dde338).
   * - N9
     - The pending list still held the no-load items and startup_peak, which now hold.
     - minor
     - Removed.
     - The pending list, printed by CI.
     - Closed.

Second review of the light-load build
-------------------------------------

A second reviewer read the netlists, benches and rows of the light-load build and simulated the cases in doubt on a copy of the landed checkout (nominal sample, drawn core).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - VIN from 1.62 to 1.44 V in 4 ms and back with 10 mV of 10 kHz ripple made bias_ok toggle 6 to 8 times at tt and ss_hot, because the timed hysteresis had decayed to 5 to 15 mV, and VOUT sawed between 0 and 1.2 V into 24 Ohm.
     - serious
     - A level hysteresis in the monitor: a third of a divider unit shorted while hold is high. No bench needed help with its operating point (design notes).
     - Rows monitor_hysteresis, monitor_rise and monitor_fall (bench ``monitor``, 20 samples), monitor_sag_edges and monitor_brownout_edges (bench ``brownout``, 0.05 and 0.5 Ohm, 24 Ohm and 1.2 kOhm, the 1 Ohm cases printed).
     - Closed: rising 1.471 to 1.507 V, falling 1.356 to 1.387 V, hysteresis at least 113 mV over 20 samples at the five corners (commit 650900c). No edge on the sag and one fall and one rise on the brown-out in every case, the 1 Ohm cases included (commit a54de75).
   * - D2
     - The least phase below crossover was taken from 1 mA up, and the dip between 0.1 and 1 mA went unprinted.
     - minor
     - The stability bench has light cases at 0.3 mA, and stb.phase_low_min_deg is taken over every case.
     - Figure stb.phase_low_min_deg; the release bench's count of band crossings.
     - Closed: 9.34 to 10.1 deg over the five corners, the least at 250 Hz at ff_cold, each at 0.3 mA (.ci/run on commit 96941c6). Without a catch the release crosses VOUT's final band 2 to 4 times (commit 2dde338).
   * - D3
     - On a release at ff_hot czb fell to -0.35 V for some 150 us, held by the tracking nfet's drain junction.
     - minor
     - A diode-connected 20/0.5 nfet_01v8_lvt from czb to vss. A 5 MOhm floor moved czb by only 7 mV and cost 10 deg.
     - Figure release.czb_min_v; row phase_margin_noload.
     - Closed: the least czb is -0.21 to -0.29 V over the five corners (bench ``release``, commit 2dde338). The clamp's leakage takes some 6 deg of the no-load margin at ff_hot (71.4 deg, commit 30243fb).

Review of the protection plan
-----------------------------

A reviewer read the specification, the plan's second phase and the protection work as first written, and ran short decks on a copy of the light-load build. The plan was changed for each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - E1
     - With the monitor's falling threshold moved to 1.30 V for the brown-out, 12.2 mA flows back at ss_cold on a fall from 1.62 to 1.0 V in 1 us, because the monitor reacts 160 to 270 ns late.
     - serious
     - A comparator of VIN against VOUT of its own, run from VOUT, with the gate pull-up, so that the monitor is set for the brown-out alone.
     - Row reverse_current on the hysteresis build, from 1.62 and 1.98 V at 1 and 50 mA; the delay to the pass being off printed.
     - Closed: 0.017 to 0.031 mA with the level hysteresis in (commit d185155), and 0.018 to 0.031 mA with hold tied low so the comparator acts alone (a scratch copy of commit c00907e).
   * - E2
     - A catch with a VOUT comparator of its own needs 6 to 8 mV of guard, and the re-step then undershoots 45 to 53 mV.
     - serious
     - A catch keyed to the loop's own state (a copy of the transconductor on ea_out) and gated by hold and rev.
     - Rows overshoot_release and restep_undershoot.
     - Built and met (restep_undershoot 16.6 to 27.2 mV, commit 30243fb), then held out of the build for G1. Open, listed in the pending list.
   * - E3
     - A sense cascode with its gate on VOUT leaves the sense 27 mV of drain at 1.08 V and ss_cold.
     - serious
     - A regulated cascode.
     - Not built yet.
     - Open for the current limit, listed in the pending list.
   * - E4
     - A threshold equal to one pass finger's current at the limit costs 33 to 63 uA.
     - serious
     - The sense current divided by at least 16 before the threshold.
     - Not built yet.
     - Open for the current limit, listed in the pending list.
   * - E5
     - An in-rush held to the limit row's figure fails by construction, since the fold is highest near 1.2 V.
     - minor
     - The in-rush row at 1.2 times the limit.
     - Not built yet.
     - Open for the current limit, listed in the pending list.

Review of the supply guard
--------------------------

The guard as built (the monitor's level hysteresis, the reverse comparator and gate pull-up, and the overshoot catch in a leaf of its own) changed the plan, so one reviewer who had no part in it read the specification, the plan and a description of the guard, and simulated cases on a copy of the merged build (schematic blocks, drawn core, nominal sample). Each finding below names the reviewer's run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - G1
     - With the catch in, ngspice's operating point failed at ss_cold: the stability bench's ops failed gmin and source stepping in 19 cases and its feedback-tap case ended on a false state, 13 of 20 test-bus samples gave no value, the line bench's sweep stalled, and the model's regulator deck failed at most samples. With the sink's gate tied to vss every one converged.
     - serious
     - The catch is held out of the build. Bench options (noopiter, more iterations, stepping counts, shunt conductances, another solver, a nodeset on the catch's nodes) did not mend it.
     - Benches stb, testbus, line and model at ss_cold; the pending list.
     - Open: without the catch every row of those benches is met at ss_cold (commit 2dde338). A catch with a smooth drive from a chain of mirrors converged in every bench run with it and met the release rows (commit f7d5e0d, design notes), and waits for the whole sign-off.
   * - G2
     - The reverse guard holds its row for the row's 1 us fall only: a fall in 300 ns lets 2.4 to 7.3 mA back at ss_cold and 50 mA, and one in 100 ns 4 to 61 mA, because the comparator trips some 40 ns late there and the pull-up must lift some 20 pF.
     - minor
     - The datasheet states a VIN fall of at least 1 us to 1.0 V. A faster guard needs more comparator bias and a stronger pull-up.
     - The reverse bench with its fall time shortened (review run on the guard build).
     - Open, listed in the pending list.
   * - G3
     - The catch chattered after a release, 175 turn-ons at about 1 MHz at ff_hot with 0.2 Ohm, since its trip has no hysteresis.
     - minor
     - A switched second reference for some 2:1 of hysteresis cut it to 23 turn-ons with the same settling (review trial), or a linear drive of the sink.
     - The catch's release runs.
     - Open with G1. The smooth drive of commit f7d5e0d has no trip left to chatter on, and a release crossed VOUT's band 2 to 6 times with it.
   * - G4
     - The catch acts only once the pass is off, after VOUT has peaked, so it does not cut the release peak (18.96 mV at ss_hot with and without it).
     - minor
     - None: the release peak meets its row without the catch, and the catch serves the settling and the re-step.
     - Row overshoot_release.
     - Closed: 13.1 to 19.7 mV without a catch (commit 2dde338).
   * - G5
     - At ff_hot the monitor's thresholds over 20 samples give a mean plus 4 sigma of 1.521 V rising and 1.402 V falling, against the rows' 1.52 and 1.40 V.
     - minor
     - Centre both thresholds some 10 mV lower, or widen the pair.
     - Rows monitor_rise and monitor_fall (20 samples, five corners).
     - Open: the rows hold over their samples, but the 4-sigma margin is thin, as for N7. At the crossing of fs, 1.62 V, 125 C and high resistors the nominal hysteresis is 103 mV (note Process crossings, commit 48a7a34).
   * - G6
     - The guard's description gave the comparator's trip as 65 to 80 mV above VOUT; on a 1 us fall it trips 24 to 39 mV above at ss_cold and 116 to 125 mV above at ff_hot, as n Vt ln 16 gives at 125 C.
     - minor
     - The datasheet gives the measured trip. rev acts only below 1.325 V at ff_hot, under the monitor's falling threshold.
     - Figures reverse.trip_min_mv and trip_max_mv.
     - Closed (bench ``reverse``, commit d185155).
   * - G7
     - VIN falling to 0 V draws 1.3 to 2.5 A back through the pass's drain-to-well diode.
     - minor
     - Printed as planned; a well switch to the higher of VIN and VOUT would stop it.
     - Figure reverse.loss_reverse_ma.
     - Open, printed; stated in the datasheet.
