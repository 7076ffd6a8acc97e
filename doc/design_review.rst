.. =====================================================================
.. design_review.rst    NATRIM design review table
.. =====================================================================

=====================
NATRIM design review
=====================

The plan in the NATRIM architecture was examined before any design work in
three readings, covering normal operation, limits and mode changes, and the
budgets. The NATRIM plan review records the findings R1 to R10, each with the
fix that went into the plan or the reason for none. A second review of the plan
added the cases S1 to S5. A probe of the layout checker with cells drawn
outside the project found the classes C1 to C6, and an audit of the
primitives found the faults P1 to P6.

1. Findings of the plan review
------------------------------

The table gives each finding with its fix, the test or run that covers it, and
the state of that test. Every primitive of the architecture and the layout
checker exist with their example cells. The DDA, its benches and the
comparator do not, so most of these tests are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 17 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The plan left out the temperature coefficient of the bias resistor.
       ``res_xhigh_po`` has a tc1 of −1.47e-3 − 5e-7·Rs per kelvin, near
       −2.5e-3/K. A beta-multiplier built on it drops the UGF to 0.88 MHz at
       ss −40 °C with high passives and raises the supply current 1.95 times,
       to 58.6 µA, at ff 125 °C with low passives.
     - high
     - The bias resistor is a series combination of kit poly resistors whose
       temperature coefficient cancels that of the reference, which holds the
       bias current within ±15 % over the seven corners. The sizing script
       picks the combination from the model coefficients and evaluates every
       corner. Rz is drawn in the same material.
     - Corner table of the sizing script against the loop and chop benches at
       seven corners after extraction.
     - Met by the sizing script's prediction in both resistor views
       (section 5). The benches judge it with the DDA schematic, and after
       extraction with the DDA layout. Note that ngspice leaves out the tc1
       and tc2 of the voltage-dependent ``res_xhigh_po`` body, so a run of
       the resistor example from −40 °C to 125 °C gave +0.062e-3/K against
       −2.036e-3/K from the model coefficients (``doc/res_array.rst``).
   * - R2
     - The plan assumed an input gm/Id of 28.6 S/A. Check runs of
       ``pfet_g5v0d10v5`` at 7 µA gave 17 to 19.4 S/A at tt 27 °C and 12 to
       15.6 S/A at 125 °C. One device of W/L 200/2 at 3.25 µA showed
       24 nV/√Hz at 20 kHz and tt, so the four input devices of the plan gave
       about 48 nV/√Hz at tt and 65 to 69 nV/√Hz at 125 °C, above the
       40 nV/√Hz limit.
     - high
     - Input devices near W/L 800/2 at about 7 µA each, which gave 15.5 to
       16.1 nV/√Hz per device at ss and ff 125 °C, about 32 nV/√Hz for the
       four. Sinks and PMOS mirror at 0.5 V overdrive or more and 100 µm² or
       more each. NMOS inputs are worse (21.6 to 25.5 nV/√Hz per device from
       1/f noise at the same area), and a complementary current-reuse input
       gains only about 14 %. The supply budget is 46 µA at tt. Noise binds at
       ss 125 °C with high resistance and supply current at ff 125 °C with low
       resistance.
     - gm/Id and noise tables from the device sweeps. Noise and supply budgets
       of the sizing script against the noise and chop benches at every
       corner.
     - Tables built (``make char``). The table and a direct run of one
       800/2 device at 7 µA agree within 0.7 % in gate-referred noise at
       ss 125 °C (``sizing-cross-2``). The sizing script predicts
       33.4 nV/√Hz at ss 125 °C at the thermal floor of R26 and
       47.5 µA at tt. The benches come with the DDA schematic.
   * - R3
     - The phase margin was budgeted too high. An output pole at 1.6 times the
       UGF alone gives 58°. With the folding-node pole near 16 MHz and the
       mirror doublet, the margin is about 53.5° at tt and about 50° at
       ff 125 °C with low capacitance.
     - high
     - Rz is set above 1/gm_out, so that its left-half-plane zero lies near
       twice the UGF. It is drawn in the bias resistor's material to track.
       The margin budget counts every pole at the fast corners.
     - ``pm_deg`` of the loop bench at seven corners, printed next to the
       margin predicted by the sizing script.
     - The sizing script predicts 67.5° or more at every corner, with every
       pole it models. Because the output pole sits at only about 1.5 times
       gm1/(2π·Cc), Rz places its zero near that pole instead of at twice
       the UGF (DDA design notes, section 4.1). The loop bench comes with
       the DDA schematic.
   * - R4
     - The cross-port pairing of the chopper thesis, section 5.3, places M1
       and M3 in one ABBA cell. The shared source joins the two tails and
       both ports end up in one well, so LVS fails or the circuit is no
       longer the one intended.
     - high
     - The pair of each port is matched within itself, as an ABBA
       shared-source pair in its own n-well ring with the bulk tied to the
       common source. The two ports are placed mirror-symmetric, and the two
       tail sources form an ABBA pair.
     - LVS of ``natrim_dda``. Centroid and order rules of the layout checker
       on every pair.
     - ``natrim_abba_pair_ex`` draws the per-port structure now, a PMOS ABBA
       pair with its well tied to its common source. LVS of ``natrim_dda`` is
       not built yet and comes with the DDA layout. The checker's centroid and
       order rules hold every example pair in ``make check-layout``, and the
       planted fault ``aabb_order`` fails both.
   * - R5
     - Removing a guard ring could not make the checker fail. Only
       ``guard_ring`` wrote a ring record, so deleting the call also deleted
       the only statement that a ring belonged there. Every p+ ring is on VSS,
       so the ring of a neighbour could pass for the missing one.
     - high
     - Every device primitive records the ring kind and net that must enclose
       it. The block script writes a block record of device groups and their
       ring bands before drawing. The checker fails a group that has no closed
       loop of the required kind inside its band. ``build/intent`` and the
       extraction folder are emptied at every build.
     - Removed-guard-ring fault. Reference cells with a missing ring and with
       only the ring of a neighbour.
     - Every device primitive records the ring kind and net that must
       enclose it, every example writes a block record with the band of
       each group before it draws, and ``build/intent`` is emptied at every
       build. The ring rule of ``checker/check_layout.tcl`` floods outward
       from each group and fails when it reaches the band edge through
       anything but taps of the required kind and net. The reference cells
       ``ring_gap``, ``no_ring``, ``ring_wrong_net`` and ``ring_neighbour``
       in ``tests/cases`` fail it, and the planted fault
       ``removed_guard_ring`` fails ``make check-layout``. A tap counts only
       where it is connected to the block's port of the ring's net, as
       finding C1 below describes. The DDA's own block record is not built
       yet.
   * - R6
     - The kit reports too little thermal noise for a parked thick-oxide
       switch. Check runs gave 0.72 to 0.76 of 4kT/R for ``nfet_g5v0d10v5``,
       0.84 to 0.86 for ``pfet_g5v0d10v5``, and NaN for ``nfet_05v0_nvt`` at
       ss −40 °C. The input noise row could then read low.
     - high
     - No native device is used as a switch. Switch on-resistance is 1 kΩ or
       less at ss −40 °C and 3.0 V. The noise bench adds the full 4kT·Ron of
       every parked switch in quadrature to the simulated noise, a bound that
       can only read high, and a NaN fails the run.
     - Noise bench. A unit test that compares the bound with a run in which
       each switch is replaced by a poly resistor of the same value.
     - The switch budget is held by ``make switch-ron`` in ``make test``,
       at every locked corner and over 3.0 V to 3.6 V and −40 °C to 125 °C
       at tt, ss and ff. Every form is worst at ss, 3.0 V and 125 °C, where
       the NMOS switch of 2 × 10/0.5 um gave 608 Ω, the PMOS switch of
       4 × 10/0.5 um in a pin-tied well 603 Ω and the transmission gate
       489 Ω (Chopper switch on-resistance, section 4). The noise bench is
       not built yet and comes with the DDA schematic.
   * - R7
     - Two readings expected an NMOS input switch at 1.65 V common mode to be
       nearly off at ss −40 °C and off at 3.0 V. A check run refuted this, as
       ``nfet_g5v0d10v5`` of W/L 20/0.5 gave 447 Ω at ss −40 °C, VDD of 3.0 V
       and 1.5 V common mode. The case is kept for the crossing runs.
     - medium
     - ``chopper_quad`` offers NMOS switches, PMOS switches in a pin-tied
       well, and transmission gates. The crossing run records the
       on-resistance of every input switch.
     - ``make crossings`` at ss −40 °C and 3.0 V.
     - ``chopper_quad`` draws the NMOS form and the PMOS form in a pin-tied
       well. A transmission gate is placed as an NMOS and a PMOS quad with
       the clocks swapped. ``make switch-ron`` gave 449 Ω at ss −40 °C,
       3.0 V and 1.5 V common mode for the NMOS switch of two 10/0.5 um
       fingers (Chopper switch on-resistance, section 2). The crossing study
       is not built yet and comes after the DDA layout.
   * - R8
     - Doubling one chopper switch may not move the offset past its limit.
       Charge injection shifts it by 0.1 to 3 µV at the input choppers and at
       Ch3. The larger effect is the change of the input pair's drain voltage
       through the on-resistance of Ch3 (I·ΔRon/ro, referred to the input),
       which may reach tens of µV. Both are small against ±100 µV.
     - high
     - The fault doubles the Ch3 switch with the largest estimated effect, and
       the design notes give a hand estimate before the run. A fault that is
       not caught stays on the pending list with its measured shift and the
       estimate. The design is not weakened to catch it.
     - Fault that must fail ``spec:residual_offset``. Hand estimate in the DDA
       design notes.
     - Not built yet. Comes with the spec faults after the DDA layout.
   * - R9
     - CI would run past 60 minutes. The offset fault repeats the 30-sample
       row and every other fault rebuilds and extracts again, for about
       65 minutes on 2 cores.
     - medium
     - One chop sample costs 30 core-seconds or less. It starts from the
       parked operating point, settles for about 100 to 250 µs and measures
       two to five whole periods. The offset fault has its own line in the CI
       budget. One sample is timed at the schematic step before the budget is
       fixed.
     - CI step times in each closing note.
     - The CI step times are given in each closing note. The timed chop
       sample is not built yet and comes with the chop bench on the DDA
       schematic.
   * - R10
     - The output ripple is about 180 mV peak to peak for each millivolt of
       unchopped offset. Without a ripple-reduction loop the 1 mV stretch row
       misses by two orders of magnitude.
     - medium
     - No fix in the first DDA, because the plan puts the chop-ripple filter
       in its last step. The stretch row reports the figure as simulated until
       then. Case S4 moves a ripple-reduction circuit ahead of the DDA layout.
     - ``ripple_mv`` of the chop bench.
     - Not built yet. Comes with the chop bench on the DDA schematic.

2. Cases from the second review
-------------------------------

These cases came from reading the plan and the specification, and nothing has
been simulated for them yet because the blocks they concern are not built. The
table gives each case with the rule that its part must meet once it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 17 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - No bench drives a differential input, so a chopped gain of zero or of
       the wrong sign passes every row. Examples are Ch1 parked in phase 1
       while Ch2 to Ch4 toggle, and INP and INN swapped inside the block.
     - high
     - The chop bench checks OUT = 1.65 V + 100·(INP − INN). Chopped runs at
       +10 mV and −10 mV fail unless the mean output has the right sign and a
       gain of 100 within a stated tolerance.
     - Chop bench, runs at +10 mV and −10 mV.
     - Not built yet. Listed on the pending list.
   * - S2
     - At the positive overload threshold OUT sits at 2.65 V (+10 mV of bridge
       signal). With VDD at 3.3 V the PMOS input pair of the comparator then
       has at most 0.65 V of source-gate voltage and is cut off.
     - high
     - The comparator has an upper and a lower overload threshold, each with
       a comparator whose input range includes it (an NMOS pair for the upper
       one, for example). Every comparator bench runs at both threshold
       voltages.
     - Comparator benches at both thresholds.
     - Not built yet. Listed on the pending list.
   * - S3
     - The startup row passes when the amplifier never starts. The 1 MΩ
       feedback divider pulls OUT to 1.65 V, which is also the correct output
       at zero input. With 20 pF the time constant is 20 µs, so OUT is within
       20 mV after about 90 µs.
     - high
     - The startup bench applies 5 mV between INP and INN and requires a final
       mean within 20 mV of 2.15 V. A second run ramps VDD slowly (10 ms).
     - Startup bench with the 10 µs and the 10 ms ramp.
     - Not built yet. Listed on the pending list.
   * - S4
     - The ripple figure is taken without mismatch. Each millivolt of
       unchopped offset gives about 85 mV of 20 kHz ripple at a gain of 100
       (1 mV × 100 × 4/π × 0.67), so the 1 mV row needs less than about
       12 µV of unchopped offset.
     - medium
     - ``ripple_mv`` is also held to 1 mV over the 30 mismatch samples of the
       chop bench. A ripple-reduction circuit is designed into the DDA before
       its layout.
     - ``ripple_mv`` of the chop bench over 30 mismatch samples.
     - Not built yet. The locked ``output_ripple`` row now holds its limit
       over the 30 samples. Listed on the pending list.
   * - S5
     - The supply range reaches 3.6 V, but no run goes above 3.3 V. The seven
       corners are at 3.3 V and the crossing runs add 3.0 V only. A start-up
       circuit that still conducts at 3.6 V, fast and hot, adds bias current,
       and 11 % above the budgeted 54 µA breaks the 60 µA limit at
       ff 125 °C.
     - high
     - ``make crossings`` adds runs at 3.6 V for fast and hot and for slow and
       cold. Every bench that feeds a binding row also runs at 3.0 V and at
       3.6 V against the same limits.
     - ``make crossings``.
     - Not built yet. Listed on the pending list.

3. Findings of the checker probe
--------------------------------

A probe of the layout checker with cells drawn outside the project found six
classes of fault that it passed. Each was mended at its cause, and each class
has a failing and a passing reference cell in ``tests/cases``, drawn by plain
Magic rectangles and run by ``tests/checker_cases.test``. The unit tests of
``tests/checker.test`` hold every limit on both sides. The table gives each
class with its fix and the cells that cover it. Every cell listed gets its
expected verdicts in the run of ``tests/all.tcl`` for this change.

.. list-table::
   :header-rows: 1
   :widths: 5 27 30 24 14

   * - No.
     - Failing case
     - Fix
     - Reference cells
     - Status
   * - C1
     - Nets were taken from label text. A bare tap with a VSS label, a ring
       with its own VSS pin but no strap, and a metal 3 roof without vias
       that carried a VSS label all passed. Magic's warning of a label on
       two unconnected nodes was dropped.
     - Nets come from the connectivity of the flattened layout. A piece is
       named only by a port of the top cell, a cell's node is mapped to its
       piece through its placement, and rings, shields and dummy gates must
       sit on the block's own net. One label on two unconnected pieces,
       in an extraction or in the flattened layout, is an error that names
       both places. Magic's extraction warnings are saved and read, and
       only the missing terminal of a shorted dummy is let through.
     - ``ring_bare_tap``, ``ring_unstrapped``, ``roof_no_vias`` and
       ``label_two_pieces`` fail. ``ring_strapped_wide``, ``shield_joined``
       and the redrawn ``good_abba`` and ``full_shield`` pass.
     - Mended.
   * - C2
     - Dummy size was not read. A dummy of 0.5 µm length beside fingers of
       1 µm passed.
     - The dummy rule holds each dummy to the W and L of the nearest
       finger in its row.
     - ``dummy_short`` fails, ``dummy_matched`` passes.
     - Mended.
   * - C3
     - A cell placed twice was judged once, with one extent per cell name.
       One copy ringed and one bare gave a verdict that followed the order
       of placement.
     - Every placement is judged on its own and named by its instance when
       the cell is placed more than once.
     - ``twice_ringed_first`` and ``twice_bare_first`` fail the bare copy in
       either order, ``twice_both_ringed`` passes with the second copy
       mirrored.
     - Mended.
   * - C4
     - The record was trusted. A block record that listed an unplaced cell
       passed, as did an intent record that named a device the layout does
       not hold. A misspelt key made the centroid, order and dummy rules skip.
       A record ran as Tcl in the checker's own interpreter.
     - Records are read in a safe interpreter that holds only ``list`` and a
       ``dict`` that can only create, under a command count. Every key that a
       rule reads is checked, and a missing or unknown key is an error that
       names the key and the record. Every listed cell must be placed, every
       recorded device must be found with its model, W, L and count, and a
       placed cell that needs a ring must have a group in the block record.
     - ``unplaced_cell``, ``phantom_finger`` and ``ungrouped_pair`` fail.
       ``misspelt_key``, ``record_redefines_rule`` and ``truncated_record``
       stop the checker. ``eight_fingers`` passes.
     - Mended.
   * - C5
     - The inventory compared each extraction with a copy of itself.
     - ``make check-layout`` runs netgen on the extraction against the
       schematic netlist, and the checker compares its own device count of
       each model with the schematic column of netgen's summary. A count
       that differs from netgen's reading of the extraction is an error, and
       so is a netgen run that checked nothing. The shield cases therefore
       hold a ringed pair beside the route.
     - ``inventory_missing_device`` and ``inventory_extra_device`` fail,
       ``inventory_counted`` passes.
     - Mended.
   * - C6
     - The chopper quad's crossings were only in its record.
     - The crossings rule counts, on the drawn metal of the flattened layout
       inside each quad placement, the overlaps of every signal line with CK
       and with CKB on other metal layers. Counts must be equal and areas
       within 1 %.
     - ``quad_extra_crossing`` and ``quad_wide_clock`` fail,
       ``quad_symmetric`` and the mirrored ``quad_symmetric_other`` pass.
     - Mended.

4. Findings of the primitive audit
----------------------------------

An audit of the primitives and a random draw of parameter sets found the
faults P1 to P6 before the DDA is built from these cells. Each was mended
at its cause. The table gives each fault with its fix and the test or run
that covers it, all in the run of ``tests/all.tcl`` and of
``signoff run signoff/natrim.toml`` for this change.

.. list-table::
   :header-rows: 1
   :widths: 5 27 30 24 14

   * - No.
     - Failing case
     - Fix
     - Test or run
     - Status
   * - P1
     - Both end dummies of the ABBA pair hung on DA, so DA had twice the
       drain diffusion of DB and more wiring to S.
     - Each device is drawn as units of two fingers around one drain, A B B
       A over the units, and the dummies share the source. The drain buses
       lie between two source buses, and the tracks are mirrored about the
       source track.
     - ``tests/pair_drains.test``: drain area and perimeter within 1 % and
       drain-to-source coupling within 5 % on the extraction, in both row
       forms, both source forms and both orders of A and B.
     - Mended.
   * - P2
     - The one-row chopper quad was not mirrored. Its bypass crossings were
       2, 2, 2 and 1, and its record gave the four switches four centroids.
     - One row holds the half quad and then its mirror image, each switch
       with an even finger count. Dummies stand on their own islands, and
       the input buses lie between the output buses and the gate buses.
     - ``tests/quad_metal.test``: equal bypass crossings of every switch and
       equal clock crossings of every signal on the flattened metal, and the
       layout checker on a ringed one-row and two-row quad.
     - Mended.
   * - P3
     - No device cell had a tap inside it, so a ringed cell of 44 µm or more
       on a side failed LU.2 or LU.3.
     - Tap columns on the bulk net, mirrored about the row's middle, where a
       diffusion point lies more than 12 µm inside the cell, and recorded in
       the intent. The checker's ``taps`` rule finds each recorded column on
       its net, and the planted fault ``dropped_tap_columns`` fails it.
     - DRC of ``natrim_large_pair_ex``, ``natrim_large_mirror_ex``,
       ``natrim_ratio_mirror_ex`` and ``natrim_large_quad_ex`` in
       ``signoff run``, and ``tests/taps.test``.
     - Mended.
   * - P4
     - The shielded route example had no device, so LVS was refused.
     - The route is driven and loaded by thick-oxide inverters.
     - LVS of ``natrim_shielded_route_ex`` in ``signoff run``.
     - Mended.
   * - P5
     - Nets that short a device or tie a signal to a rail, and a guard ring
       on a signal, were drawn. The mirror's defaults did not draw, ``rows
       2`` doubled W in the mirror only, and full kit names were refused.
     - Each is refused with a message that says what to change. The mirror
       defaults to two units a device, ``rows`` never changes a device's
       size, and full kit names are accepted.
     - The refusal tests of ``tests/abba_pair.test``,
       ``tests/mirror.test``, ``tests/chopper_quad.test`` and
       ``tests/rings.test``.
     - Mended.
   * - P6
     - The words that place and join cells lived in the example script,
       placement was at the origin only, and boxes came back in nm.
     - ``primitives/compose.tcl`` places at x, y and an orientation, and
       every length at the interface is in µm. Every example uses the
       words.
     - ``tests/compose.test`` and every example through ``signoff run``.
     - Mended.

5. Findings of the later reviews met by the sizing
--------------------------------------------------

The later reviews of the plan (R11 to R28) changed the sizing. The table
gives those that the sizing script meets, with the check of
``blocks/dda/sizing.tcl`` or the test that covers each. The checks run in
``make sizing`` at every locked corner, in both resistor views and, for
the margins, at 3.3 V and 3.0 V. No bench of the DDA exists yet, so each is
met by prediction only, and the DDA benches judge it later. R12, R14 to
R18, R27 and R28 belong to the benches, the ripple-reduction loop and the
checker, and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - No.
     - Finding
     - Met by
     - Check or test
   * - R1, R11
     - A beta-multiplier over a poly resistor cannot be flat over
       temperature.
     - Beta-multiplier and VGS/R currents summed with weights from the
       tables, every bias resistor and Rz a zero-tc series of xhigh_po and
       high_po. 1.0 % residual in silicon at tt from −40 °C to 125 °C.
     - ``reference flatness model`` (±5 %); ``sizing-cross-1`` against a
       deck of the bias alone within 10 %.
   * - R13
     - The output NMOS gate is too low for a cascoded sink below it.
     - Follower of 30/1 um at 1 µA; the cascodes keep 0.26 V or more.
     - ``saturation`` at every corner and both supplies.
   * - R19
     - The supply budget left no room.
     - 47.46 µA at tt, 56.81 µA at ff 125 °C in the model view.
     - ``supply budget ngspice`` (47.5 µA), ``supply_current`` (60 µA).
   * - R20
     - ngspice keeps the law of high_po and drops that of xhigh_po.
     - Every current predicted in both views; the study include
       ``char/res_temper.spice`` restores the xhigh_po law.
     - Both views in every check; ``tests/res_temper.test``.
   * - R21, R24
     - The class-AB stack does not fit the rail unless the floating NMOS,
       the follower and both replicas sit in their own p-wells.
     - The four devices are predicted with VSB = 0.
     - ``saturation`` and ``floating pair``.
   * - R22, R26
     - The kit reads low in thermal noise, and a floor of 2qI/gm² is too
       high in strong inversion.
     - Every thermal share taken at no less than 4kT·n·γ·gm, γ from the
       inversion coefficient. 33.4 nV/√Hz predicted at ss 125 °C.
     - ``input_noise``; ``sizing-noise-1`` to ``sizing-noise-3``;
       ``sizing-cross-2`` for the model's own figure.
   * - R23
     - The folding sinks are not a small part of the noise.
     - 0.29 V of high_po degeneration at gm/Id near 11.6. The sinks take
       27 % of the input devices' noise power at ss 125 °C.
     - Noise groups in ``blocks/dda/sizing.rst``.
   * - R25
     - At 3.0 V and ss −40 °C the floating pair leaves saturation.
     - Output devices at low density; 0.127 V of margin there.
     - ``floating pair`` (0.05 V).
