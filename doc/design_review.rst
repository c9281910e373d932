Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding below is a failing case they worked through by hand, with the fix taken and the test or run that covers it. The status column says what the covering run shows now; figures come from the run named in the README's results table.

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
     - Row total_error (20 samples, five corners); row ea_offset_sigma of the gain-stage bench ``ea``; the model's 4-sigma budget (not built yet).
     - STATUS_R1
   * - R2
     - 1 um res_high_po units extract as no device, so the drawn core can never match its schematic.
     - serious
     - Divider units of res_high_po_1p41, Rz of res_high_po_0p35.
     - LVS of the core in its own configuration of kind analog.
     - Schematic uses the named widths; the core layout is not drawn yet (pending).
   * - R3
     - Load current through a shared strap ahead of the divider top gives about 200 mV/A of load regulation and 4.6 mV of test-bus error with the internal load on.
     - serious
     - Kelvin sense at the vout pin: pass drain and internal load on their own force wires, divider top and VOUT tap on the sense wires, separate sense and force ports on ``ldo_test``, wire resistances named in ``ldo_reg``.
     - Rows load_reg and testbus_out, with the named wire resistances in the netlist.
     - STATUS_R3
   * - R4
     - Rz of 2.5 MOhm and the follower's Cgs merged the ea_out and gate poles into a complex pair near 1 to 1.5 MHz; a Cff above the input capacitance raised the feedback factor; phase margin at ff_cold came to 47 to 57 degrees.
     - serious
     - Rz near 1 MOhm of res_high_po_0p35, Cff equal to the pair's input capacitance, target 55 degrees, the worst case checked at ff_cold, 50 mA and 200 mOhm. The follower has since been replaced (R9), which removes the Cgs coupling between the two poles.
     - Row phase_margin (loads 1 to 50 mA, ESR esr_lo to esr_hi, 10 Hz to 100 MHz, five corners) and row undershoot.
     - STATUS_R4
   * - R5
     - At ss and -40 C the pair's sources sit near 1.27 V and the follower's Vsg rises, so the gate cannot fall below about 0.8 V and the pass device may not carry 50 mA.
     - serious
     - Long tail device with Vdsat at most 0.15 V; the headroom chain simulated first; the plan's fallback taken, an NMOS pull-down from the gain stage (R9).
     - Bench ``headroom`` (first run, recorded in the design notes); rows dc, function and startup at ss_cold.
     - STATUS_R5
   * - R6
     - At no load the crossover falls below the lag zero and the phase margin is 10 to 25 degrees, with ringing for milliseconds.
     - minor
     - No-load margin printed by the stability bench; the iq bench starts from the operating point and checks the bias is alive; the testbus bench applies iload_lo; the datasheet states 1 mA as the least load for the specified stability.
     - Figure stb.pm_noload_deg; benches iq and testbus.
     - STATUS_R6
   * - R7
     - With Cz returned to ground behind a follower, PSRR at 100 kHz and 50 mA was about 23 dB against the 40 dB stretch row.
     - minor
     - Planned: Cz and the follower's source to VIN. With the replica buffer (R9) the gate is held one replica Vsg below VIN, so ea_out and Cz are referred to vss instead.
     - Stretch row psrr.
     - STATUS_R7
   * - R8
     - 1/gm under 4 kOhm at 10 uA is at the weak-inversion ceiling, and a 10/4 pair at 1 uA gives about 58 dB and 12.6 mV/A.
     - minor
     - Gain-stage pair wide enough for weak inversion near 2 uA, output resistance well above 50 MOhm, at least 62 dB at every corner. The follower is gone (R9).
     - Row load_reg at five corners; rows ea_gain and the loop's DC gain printed by stb.
     - STATUS_R8
