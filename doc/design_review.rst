Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand arithmetic on the PDK's model files.
No circuit was simulated in the review. A second set of cases was later found by reading the plan and the
specification side by side. Each case stays in the table below with the run or test that covers it, or the later
build that owes one.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Two followers in a row on D3..D0 put the mux lower-pair emitters below ground at slow_cold, so no mux or
       thermometer gate could steer.
     - high
     - Two levels only. The input flop's one follower pair feeds the mux selects, D5 enters the gates at the
       collector level and D4 one follower down.
     - ``transfer`` at tt (code_errors) and the ``encoder`` bench at slow_cold (tail_drain_min_v, own row
       ``encoder_headroom``).
   * - 2
     - The first mismatch budget let a third of the samples miss 0.5 LSB of INL, because the HBT area draw is one
       10 % factor for each instance and also scales the emitter resistance.
     - high
     - Unit sigma at most 1.0 % and column sigma at most 0.6 % at fast_cold. Tails of four or more degenerated
       instances at about 200 mV, column references of 16 or more, segments at about 300 mV.
     - The ``inl`` and ``dnl`` rows, 20 samples at four corners, and a mismatch run of one tail and one column
       reference in the design notes.
   * - 3
     - Searched from bin 0, the SFDR of an ideal converter read 35.4 dBc, because the ideal sequence has a DC term.
     - high
     - Spurs are searched in bins 1 to 64, and the ideal held sequence is measured the same way (45.7 dBc).
     - ``tests/test_sfdr.py``: the ideal held sequence, and the same sequence with a DC offset.
   * - 4
     - Switch bases one Vbe below VCC put the switches above the PDK's vce_max of 1.6 V.
     - medium
     - A pre-driver with rppd loads and a common-mode rppd sets the switch bases at VCC - 0.6 V and VCC - 0.9 V.
     - SOA warnings counted in every transient and the PDK's limits read at the solved points of the static
       benches (own ``soa_*`` rows), and the own rows ``switch_vce`` on ``linearity``, ``switch_vce_pins`` on
       ``slopes`` (every pin code) and ``switch_vce_settings`` on ``operating_point`` (mixed pin and TAP
       settings).
   * - 5
     - LV NMOS tails and sinks one Vbe below VCC saw 1.75 V at fast_cold, above their 1.6 V limit.
     - high
     - Every CML tail and follower sink is an hv NMOS.
     - The own ``soa_*`` rows at every corner, as for finding 4.
   * - 6
     - A slave latch clocked in phase with its master is caught on a weight-8 bit but can escape on a weight-1 bit.
     - medium
     - The planted fault goes on the column 1 b3 retiming flop.
     - The ``retime_in_phase`` fault entry on the burst bench (finding 13).
   * - 7
     - A layout fault was assigned to LVS in a configuration of kind models, which runs no LVS.
     - high
     - The drawn core gets its own configuration of kind analog, which carries the layout fault.
     - The ``ladder_short`` fault entry of signoff/core.toml, caught by LVS.
   * - 8
     - The deepest ladder node was budgeted at slow_cold, but it is n0 at slow_hot with every pin at 7.
     - medium
     - The pre-driver level keeps the on switch's base-collector voltage within +0.31 V there.
     - ``slopes`` prints ladder_min_v and vbc_on_max at every corner.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A pattern of 1 LSB steps hides slow settling that a PAM-4 full-scale step would show as a wrong code.
     - high
     - The transfer pattern adds 0 to 63 and 63 to 0 steps after long runs, single-sample full-scale pulses of both
       polarities and every transition between the four PAM-4 levels.
     - ``transfer`` (code_errors), pattern made by ``scripts/patterns.py``.
   * - 2
     - With no data-to-clock timing at the pins, a bench can pick the one phase that works.
     - high
     - Setup and hold at the D pins are stated against the CKP/CKN crossing, one window for every corner, and the
       transfer bench launches data at both ends of it.
     - ``transfer`` (see the README's timing table).
   * - 3
     - The order of the column codes in the 12-bit SPI word was not defined, so a register and its bench could
       agree on the mirrored order.
     - medium
     - The word is {P3, P2, P1, P0} with P3[2] shifted in first. The logic bench must send four unequal codes.
     - The logic bench (row ``logic_bench``) sends six unequal words, among them (7,0,0,0) and (0,7,3,5), and checks
       the model's output, and the ``cfg_order`` fault entry reverses the column fields.
   * - 4
     - A model that scales nominal currents by the ideal (5 + P)/8 passes its INL row at equal currents and is
       0.4 LSB off for a programmed transfer.
     - medium
     - The model takes its unit currents from block simulations at each pin code and is compared also at pin codes
       7,0,0,0 and 0,7,3,5.
     - The model bench (row ``model_inl``) takes each column's unit current at every pin code from bias and core
       runs at its corner and compares the model at the three pin sets.

Findings on the first build and the plan for the drawn core
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - With trapezoidal integration and ``reltol=1e-4`` the slow_hot transfer run stopped with 'timestep too
       small' in the clock receiver, so the row ``function`` had no figure there.
     - high
     - Gear integration with ``reltol=1e-4`` for every bench, and the whole-circuit benches hold their step to
       2.5 ps. The cause is in the design notes (stops with 'timestep too small').
     - The row ``function`` at all four corners in CI.
   * - 10
     - The whole-circuit runs took 21 to 28 minutes before any extraction, against signoff's 30-minute run limit.
     - high
     - KLU for the whole-circuit benches and the step limit of finding 9. A transfer or spectrum run takes about
       5 minutes.
     - CI's wall time and the run-time table in the README.
   * - 11
     - Once the core is drawn, a fault patched into the switch-quad schematic reaches no simulation.
     - high
     - The circuit fault moved to a column-2 reference instance in the bias, which stays schematic.
     - The ``bias_reference`` fault entry (finding 12).
   * - 12
     - A column that is low at every pin code cancelled out of a slope error read against each column's own
       slope at pin code 3, so the moved fault was invisible.
     - high
     - The slope error is read against the mean slope of the four columns at pin code 3.
     - ``tests/test_slopes.py`` (a column 4 % low at every pin code) and the ``bias_reference`` fault entry on the
       row ``slopes``, and its second entry on the model's own row ``model_slopes``, which the short
       ``model_parameters`` bench prints from the block runs that set the model's parameters.
   * - 13
     - A fault aimed at ``function_typ`` would rerun the whole transfer after the main phase of CI.
     - medium
     - A short whole-circuit bench at tt, ``burst``, toggles column 1 b3 and carries the retiming fault.
     - The ``retime_in_phase`` fault entry on the own row ``burst_function``.
   * - 14
     - With every pin at 7 the macro draws about 693 mW, within 1 % of the power limit, and no row saw it.
     - medium
     - Power is budgeted with every pin at 7 at tt.
     - The own rows ``burst_power`` (every pin at 7, tt) and ``tap_power`` (every pin and TAP at 7, tt).
   * - 15
     - SDO returned the first word one bit late, because it showed the bit shifted out on the last rising edge.
     - medium
     - SDO shows the top bit of the shift register, re-timed on falling SCLK and reset with the rest.
     - The logic bench reads every word back on SDO, and the reset test checks SDO after reset.
   * - 16
     - The static benches counted SOA messages that the PSP models print at Newton steps, so their SOA rows
       judged points that were never solved.
     - medium
     - The linearity and slopes benches read every MOS and HBT class's voltages at the solved points against the
       PDK's limits (``scripts/static_soa.py``).
     - The own rows ``soa_linearity`` and ``soa_slopes`` at every corner.
   * - 17
     - The leaf schematics were drawn by a program from device lists, so the device list was the real source.
     - medium
     - The schematics become the sources and the generator goes.
     - The leaf netlists of the redrawn schematics match the first build's, device for device (design notes, leaf schematics).
   * - 18
     - The output carries a clock-rate ripple of about 1.2 LSB at a static code, which no locked row sees.
     - medium
     - The transfer bench prints it (``ripple_lsb``), and its cause is in the design notes. A resistor between
       each slave latch's and pre-driver's tail and its NMOS cut it to 0.49 to 0.56 LSB after three recorded
       attempts (design notes, clock ripple).
     - The own row ``ripple`` (0.5 LSB, every corner) on ``transfer``, missed by up to 0.06 LSB and listed in
       signoff/pending.
   * - 19
     - Once the core was drawn, the base lines, clock leaves and ladder ports carried no wiring outside it, so the
       whole-circuit benches ran lighter than any layout.
     - medium
     - The SPICE level carries an estimated load on each of them from the floorplan's lengths and the kit's
       capacitance per micrometre (design notes, wiring loads from the floorplan).
     - ``transfer`` and ``spectrum`` at every corner with the loads in place, and a run with the loads alone.
   * - 20
     - With the tap range set in the reference, TAP = 0 leaves the tap tails and their mirror empty, over the
       kit's vce_max and VDB_MAX.
     - high
     - A constant tap reference inside the columns' proven range, tail units of weight 1, 2 and 4 switched in
       their emitter legs, and a bleed of about 20 uA on every tap pair.
     - The static SOA reads of ``linearity``, ``slopes`` and ``model`` at TAP = 0, of ``tap_weights`` at TAP = 0
       to 7 (own row ``soa_tap_weights``), the transient SOA counts, and the crossed case ff/bcs, 85 C, 2.625 V
       (design notes, crossed corners).
   * - 21
     - Rounding to codes cannot judge the tap burst, because at odd TAP no sample sits on a code and at TAP = 2
       and 6 the expected levels sit on a threshold.
     - medium
     - A tap error is a sample more than one LSB_se from its expected level, with LSB_se and the offset fitted
       on the repeated-symbol samples, and the tap term weighed by the run's pin code.
     - The tap script's tests and the own row ``tap_function`` at every corner.
   * - 22
     - The tap flop had no input at L1, and a link from the carry quad's flops to tap flops beside the bit-3
       quad would slow the carry flops' slave nodes threefold.
     - medium
     - Every retiming flop has a slave-output port, and the tap flops sit beside the carry flops on their clock
       leaf with their base lines running to the tap quad.
     - ``transfer`` at slow_hot and ``tap`` at fast_cold with the carry-to-tap links loaded, and the slice's own
       row ``slice_function`` with its slave port loaded by a tap latch (``signoff/slice.toml``).
   * - 23
     - Power taken from the pre-drivers for the tap would undo the fix for the overshoot after full-scale
       steps.
     - medium
     - The main pre-drivers keep 3.2 mA. The carry hold is a level replica, the master latches run at 0.6 mA
       and the tap pre-drivers at 1.6 mA (design notes, power budget with the tap).
     - ``transfer`` code errors at slow_cold and slow_hot after the cuts, and the own row ``tap_power`` (every
       pin and TAP at 7, tt).
   * - 24
     - Once one drawn slice serves all 22 flops, a retiming fault inside it reaches only LVS.
     - medium
     - The retiming fault moves to the SPICE level above the slice.
     - Owed by the drawn retiming slice; until then the fault stays in ``spice/retime_flop.sp``.
