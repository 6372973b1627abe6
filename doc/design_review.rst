.. ============================================================================
.. design_review.rst   review findings of the ain_esd plan
.. ============================================================================

=====================
ain_esd design review
=====================

1 Findings of the plan
======================

The plan was read by reviewers who had no part in it and got only the
requirements and the plan. Each finding below was worked as a concrete case and
fixed in the plan before design work. The table gives the failing case, its
severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - hbm_vdd at ss_cold, 2 ns edge, all nodes at 0 V. The decoupling alone
       takes the rail from 0.5 V to 2.4 V in 0.37 ns, faster than a 20 mA last
       stage can lift the BigFET gate.
     - high
     - Turn-on budgeted by charge (GATE above 1.2 V within 0.55 ns), a strong
       first stage that charges the hold capacitor at once, N2 preset low by a
       capacitor to VSS, a VDD-to-GATE boost capacitor.
     - Rows rail_peak and function_typ at rise 2 ns. hbm_vdd prints
       gate_delay_ns at every corner.
   * - F2
     - hbm_pad at +2 kV, 2 ns edge, ss_cold. CORE follows the pad through a
       70 ps time constant and passes 2.8 V before the secondary, on the slow
       GATE net, conducts.
     - high
     - GATE above 0.8 V before the rail passes 2.0 V, rppd raised to 1 kOhm,
       pad_peak printed.
     - Rows gate_peak, function_typ and function at rise 2 ns.
   * - F3
     - leakage at ff_hot. A 3000 um BigFET leaks about 30 uA at minimum
       length, and no length brings it under the 1.2 uA share of the clamp
       row.
     - high
     - One-finger length sweeps before sizing, BigFET and last stage sized
       together. The sweep showed that no single device meets both figures, so
       the BigFET became a two-high stack (section 2).
     - ``make sweep`` (doc/length_sweep.csv, doc/bigfet_options.csv) and row
       clamp_leakage.
   * - F4
     - leakage at ff_hot with the pad at 0.66 V. A 200 ohm secondary leaks
       about 23 nA, three quarters of the pad row.
     - medium
     - rppd of 1 kOhm and a secondary sized from the gate budget, not for a low
       resistance.
     - Rows pad_leakage and gate_peak.
   * - F5
     - leakage at ff_hot. The pad source carries I_N + I_sec - I_P, so two
       currents each 2.5 times their budget read as 3 nA.
     - medium
     - i_pad is the sum of the magnitudes of the three device currents, read
       at leaf cells placed at the bench's top level. i_pad_net is printed for
       the electrode error.
     - Row pad_leakage. tests/test_measure.py checks unequal currents in both
       orders and both signs.
   * - F6
     - +2 kV pad zap. The pad reaches about 3.5 V on the steering NMOS drain,
       above the drain breakdown of a minimum-length device, and the models
       show no breakdown.
     - medium
     - Devices that are off during a zap and face PAD, CORE or the rail are at
       non-minimum length. The datasheet lists peak drain voltage against
       breakdown as a limit the models do not show.
     - pad_peak in hbm_pad, and the stress table of ``make stress``
       (doc/stress.csv) in the datasheet's section on device stress.
   * - F7
     - hold_ns from the all-zero start reads about 0 ns on a healthy clamp, and
       fails to measure when the release is slower than the window.
     - medium
     - hold_ns runs from the rail peak to the first later time at which GATE
       is below half of VDD, and is 2000 when that does not happen.
     - Row hold. tests/test_measure.py checks an early glitch, a late fall and
       no fall.
   * - F8
     - A straight-line model through the 2 kV point is 15 to 25 % off at 0.5
       and 4 kV and leaves out the bus drop.
     - medium
     - Power-law BigFET with bus resistance, GATE(t) from a driver run, rail
       integrated in time, worse edge compared at 2 kV.
     - Row model_agreement at every corner, with the spot checks at 0.5
       and 4 kV printed by the model bench, and tests/test_model.py.
   * - F9
     - A typical trigger constant of 0.25 us becomes 0.38 us at ff_cold, on the
       bound of a 0.1 V lag during the 5 us wake.
     - low
     - Typical constant of 0.2 us (0.3 us at ff_cold).
     - Row ramp_current with 8 mismatch samples at every corner.

2 Later findings
================

The cases below came after the plan was fixed. C1 was found by a second reading
of the plan. C2 and C3 were found by simulation of the first-cut schematic and
changed the design inside its cells, not the ports of the architecture. C4 and
C5 were found by an independent reading of those changes, with its own
simulations of the schematic netlists. R1 to R4 came from the review of the
revised plan, and R1 and R2 closed C4 and C5 together. C6 to C9 were found
while the core was drawn and extracted. C10 to C13 were found while the model,
the TLP bench and the stress table were built. C11 raised the isolation
resistor above the plan's 1 kOhm, and R5 to R10 came from an independent
review of that change, with its own simulations of the netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Steering devices at ff_hot. Their 10 nA budget allows about 14 um of
       channel, while 1.33 A needs 89 um of drain perimeter. Fingers with
       shared drains give about 1 um of gate per um of perimeter, so the pad
       row pushes the devices below the current-density rule.
     - medium
     - The drain junction is sized apart from the channel. Each steering
       device has 90 um of ungated drain perimeter entered as ad and pd in
       the netlist, and 3 um (NMOS) or 16 um (PMOS) of channel.
     - Own rows steer_nmos_perimeter and steer_pmos_perimeter (at least
       89 um, bench junction, tested by tests/test_junction.py). Row
       pad_leakage.
   * - C2
     - hbm_pad at +2 kV, tt. The kit's junction model turns linear above
       1.5 mA per instance, so a single steering instance drops 5.4 V at
       1.33 A and CORE reaches 4.6 V.
     - high
     - Each steering device is 20 units with a drain of its own (m=20).
     - Rows gate_peak and function. Design note "Steering junction limited by the kit's model".
   * - C3
     - leakage at ff_hot. The planned single BigFET leaks 4.3 uA at the width
       that 1.33 A needs.
     - high
     - Two-high stack of 2600 um devices with 2 um fingers, five times less
       leakage per um for 1.5 times the width.
     - Row clamp_leakage. Design note "BigFET leakage at ff and 85 C".
   * - C4
     - hbm_pad at +2 kV, ss_hot, 2 ns edge. The pad reaches 4.15 V (3.29 V at
       ff_cold), so the steering NMOS, off with a 0.15 um channel, has 4.15 V
       from drain to source and gate. That is above its 2.0 to 2.7 V
       breakdown, and the models show only 0.4 mA. Even an ideal junction
       leaves the pad near 2.9 V.
     - high
     - Each steering NMOS unit is a two-high stack, upper gate on VDD and
       0.5 um long, lower gate on VSS. The PMOS is 60 units of 0.3 um by
       0.4 um. No device sees the whole pad, and the worst drain-source
       voltage is 1.76 V (ss_hot).
     - Own rows steer_oxide, steer_nmos_vds and steer_pmos_vds. Design note
       "Steering NMOS beyond breakdown at +2 kV".
   * - C5
     - hbm_pad at +2 kV, ss_hot. The pad-to-rail drop is 0.82 V plus the
       junction model's linear slope of 18.7 ohm per instance, so it follows
       the number of netlisted units, not the drawn junction (80 units give
       3.30 V at the pad, a near-zero junction still keeps CORE at 2.62 V).
       A real series resistance above 0.62 ohm per path would take CORE past
       2.8 V.
     - medium
     - Each unit's drain junction is 16 slices on kit instances that carry no
       channel current, in series with 9.3 ohm estimated from its contacts,
       vias and metal. Every row holds up to 17 ohm per unit.
     - tests/test_slices.py and the three steering rows. Design notes
       "Steering figures set by the instance count" and "Steering series
       resistance".
   * - R1
     - hbm_pad at +2 kV, ss_hot. The same drawn PMOS as 20 or 80 instances
       gives 4.14 or 3.29 V at the pad, so the figures follow the netlist and
       not the junction.
     - high
     - Drain junctions cut into slices until doubling them moves pad_peak by
       less than 20 mV, and only then the series resistance added.
     - tests/test_slices.py (16 and 32 slices, 3.2628 V at ss_hot).
   * - R2
     - hbm_pad at +2 kV with a two-high NMOS. The upper device sees the
       PMOS drop plus its threshold, above the 2.0 V NMOS BVDSS, and a
       2.8 V bound would pass it.
     - medium
     - Every steering device, on or off, held to 2.8 V gate-to-drain, 2.0 V
       NMOS and 2.2 V PMOS drain-source, both polarities, every corner and
       edge.
     - Own rows steer_oxide, steer_nmos_vds and steer_pmos_vds, and row
       pad_leakage.
   * - R3
     - hbm_pad at +2 kV, 2 ns, ss_hot. A wider BigFET lowers the rail but
       moves none of the steering figures, which are measured from VDD, and
       its larger gate slows GATE, which the secondary shares.
     - medium
     - The BigFET keeps its width. The steering rows are met by the PMOS
       drop and the two-high NMOS (C4).
     - Rows gate_peak and function at rise 2 and 10 ns, every corner.
   * - R4
     - hbm_vdd at ss_hot, 2 ns. Each ohm of bus resistance costs about 2.6 V
       on each net, so two 0.1 ohm resistors cost 0.26 V and rail_peak fails
       past about 0.22 ohm per net. A capacitance-only extraction shows no
       bus resistance.
     - low
     - The drawn BigFET buses are estimated at 83 (VDD) and 79 (VSS) mohm
       and carried by the 0.1 ohm bus resistors of rail_clamp.spice. An rc
       extraction of a copy with tall buses gave 88 and 86 mohm.
     - ``make bus-check`` (recorded in design note "Bus resistance of the
       drawn BigFET"), rows rail_peak and core_rail_peak.
   * - C6
     - hbm_vdd at tt on the drawn BigFET. Magic extracts 2600 fingers, and
       one run takes 786 s of CPU against 4.2 s on the schematic. Summing the
       fingers into one instance with ng loses the fringe capacitance of all
       but one finger (the kit sets it per instance as 2e-16/ng).
     - medium
     - Parallel fingers that are the same device are merged into one
       instance with m, which PSP scales exactly. Three instances run in
       5.6 s and give the same rail peak and gate delay as the 2600.
     - tests/test_merge.py, lvs and pex of the merged netlist in
       clamp_core. Design note "Run time of the extracted BigFET".
   * - C7
     - lvs of the drawn BigFET. The MID strap ended one column short, so
       the last stack of each row had its own middle net.
     - medium
     - The strap runs to the last MID column.
     - lvs, and the planted fault bigfet_open_strap in clamp_core.
   * - C8
     - rail_peak with the drawn BigFET fed at one point. The drawn Metal3
       buses extract 179 (VDD) and 172 (VSS) mohm when fed at a single node,
       within 0.05 ohm of the 0.22 ohm at which rail_peak fails.
     - medium
     - None in the cell. The level above must land on the buses along their
       length, as rail_clamp.spice states beside the bus resistors.
     - ``make bus-check``. To be held by the pad-ring layout, which is not
       part of this IP.
   * - C9
     - 1.33 A for 150 ns in the drawn BigFET. The stripes carry 41 mA/um and
       each Via1 1.0 mA, against 11-year limits of 2 mA/um and 0.4 mA. The
       kit's documents give no limit for a 150 ns pulse.
     - low
     - None. The figures are listed as a limit the kit does not state.
     - No run. Design note "Bus resistance of the drawn BigFET".
   * - C10
     - Model at 0.5 kV. A turn-on taken against time from one fast-edge
       driver run switches the clamp too early on a slow rail, and the model
       read 1.07 V against 1.32 V on the transistors (tt, 2 ns). Aligned to
       a fixed rail level instead, it read 1.28 V against 1.08 V at the
       10 ns edge, where the rail never reaches that level.
     - medium
     - The driver's delay is taken from steps of the rail from 0.6 to 2.4 V,
       and its progress integrated as dp/dt = 1 / delay(V).
     - Model bench figures agreement_0p5kv_pct and agreement_4kv_pct at
       every corner, tests/test_model.py.
   * - C11
     - hbm_pad at +2 kV, 2 ns, ss_hot. The secondary NMOS (2.4 um by
       0.13 um) has CORE on its drain, 2.09 V on the schematic and 2.135 V
       with the extracted core, above the 2.0 V minimum BVDSS of the process
       specification, while GATE is only at 1.23 V.
     - medium
     - rppd raised from 1.07 to 2.1 kOhm (2 um by 16 um), which keeps CORE
       at 1.81 V at worst (ss_cold, 10 ns). A wider secondary could not do
       so inside the pad leakage row. This changes the plan's 1 kOhm, so it
       was reviewed again (R5 onwards).
     - Own row secondary_vds (at most 2.0 V), ``make stress``
       (doc/stress.csv). Design note "Secondary NMOS drain above BVDSS at
       +2 kV".
   * - C12
     - hbm_vdd at ss_hot with PAD open. The steering PMOS has the rail across
       it, 2.084 V drain to source, and the row steer_pmos_vds reads hbm_pad
       alone.
     - low
     - None needed, the figure is below the 2.2 V PMOS BVDSS.
     - ``make stress`` (doc/stress.csv).
   * - C13
     - Model at 4 kV, ss_hot, 2 ns. The rail reaches 3.28 V in the model and
       3.30 V on the transistors, above the stretch row's 3.0 V.
     - low
     - None. The stretch row gates nothing and is printed unmet.
     - Row rail_peak_4kv (stretch).
   * - R5
     - hbm_pad at +2 kV, 2 ns, at the crossings ff_cold_bcs and ss_cold_bcs.
       The hold releases while the HBM tail still carries about 20 mA, the
       rail recharges until the trigger fires again, and CORE follows the pad
       to 2.30 V (632 ns) and 2.09 V (1013 ns) with the secondary off. The
       larger resistor gains 21 mV there.
     - medium
     - Open. A release that hands the tail current to the BigFET gradually,
       or a hold that outlasts the tail at the cold bcs crossings, are the
       candidates. Both change the drawn driver or trigger.
     - ``make crossings`` (doc/crossings.csv, row secondary_vds), listed in
       signoff/pending.
   * - R6
     - hbm_pad at ss_cold, 10 ns. CORE reaches 1.862 V at 400 to 600 V,
       above the 1.810 V of 2 kV, so the margin to BVDSS is 0.14 V.
     - low
     - The stress table also runs +1 and +0.5 kV.
     - ``make stress`` (doc/stress.csv).
   * - R7
     - hbm_pad at ss_cold, +2 kV, 10 ns, with a front-end gate of 4 um by
       0.5 um or 1 um by 0.13 um in place of the benches' 10 um by 1 um.
       CORE reaches 2.044 and 2.081 V.
     - low
     - Removed by the secondary's detector, which holds CORE whatever the
       load. The datasheet names no least load.
     - No row runs a smaller load.
   * - R8
     - doc/stress.csv, doc/crossings.csv and the README still described the
       1 kOhm cell.
     - low
     - ``make stress`` and ``make crossings`` rerun, README corrected.
     - The recorded tables.
   * - R9
     - The patch of the planted fault secondary_gate_on_vss carried a
       context line that the change removed.
     - low
     - Patch regenerated against the new schematic.
     - The fault entry in ``signoff run``.
   * - R10
     - The new rppd parser of the model bench had no test of its error path.
     - low
     - Tests for one, none and two rppd instances.
     - tests/test_model.py.

3 Powered domain
================

With every row of the specification met, the clamp was fired from the powered
state. P1 to P6 came from a reading of the plan's powered-domain sections, each
rerun on the first-cut driver. The driver was then reworked (design notes on
the powered turn-on and on the release re-fire), and Q1 to Q3 came from an
independent review of that rework, which got only the specification, the plan
and the change and ran its own schematic simulations. P7 came from the notes
of the model step, Q4 from ``make crossings`` on the reworked driver, and Q5
from release runs behind larger headers on the drawn design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Powered firing at ff_hot behind 1 ohm. The rail recovers in 0.1 ns at
       the release and the trigger fires again every 161 ns, 0.32 A from the
       supply without end.
     - high
     - Slow release. N2 rises through a 250 kOhm rhigh after the hold, the
       last-stage NMOS is 5 um, and the 9.6 pF boost capacitor limits the
       rail's recovery as a Miller capacitance.
     - Rows release_current and release_falls at every corner, both events.
       ``make header-sweep`` (doc/header_sweep.csv) for 0.05 ohm to open.
   * - P2
     - 2 kV into a charged rail, header open or 10 ohm: 3.29 and 3.16 V at
       tt. Powered +2 kV pad zap: CORE 2.90 to 3.30 V.
     - high
     - N2 held by CN2 through a rail step, a 300 um last stage, a wider
       first stage and a larger boost. Open and 10 ohm still miss.
     - Rows powered_rail_peak and powered_gate_peak, both pending with
       their figures. gate_delay_ns on hbm_vdd and hbm_vdd_powered.
   * - P3
     - Powered -2 kV pad zap: 2.86 to 3.01 V across the steering PMOS.
     - high
     - Two-high PMOS units with the pad-side gate on a clamped pad
       follower, 24 NMOS units at 4.92 ohm, three-high NMOS with a slowed
       middle gate. Worst 2.647 V oxide and 1.837 V on the PMOS (ff_cold,
       -2 kV, signoff sim, extracted core, schematic pad).
     - Rows powered_steer_oxide, powered_steer_nmos_vds and
       powered_steer_pmos_vds at every corner, header, edge and sign.
   * - P4
     - Crossings: hold of 623 ns leaves CORE at 2.30 V in the HBM tail.
     - high
     - Hold on N1 sized for at least 1 us at every crossing (CN1 1.18 pF,
       MN1 0.6 um by 40 um), then the slow release of P1.
     - Rows hold and hold_tail at every corner, ``make crossings``.
   * - P5
     - LVS of a drawn pad cell against a schematic that holds undrawn
       junction slices and estimated resistors.
     - medium
     - Open. It belongs to the step that draws the pad cells.
     - No run yet.
   * - P6
     - ``make zap`` stopped on a fresh clone, since build/gds and
       build/merged were missing.
     - medium
     - Every target that runs a configuration depends on what the
       configuration reads.
     - CI runs ``make clean zap`` before ``make check``.
   * - P7
     - The driver's first-stage and last-stage NMOS reach 1.825 V drain to
       source in hbm_vdd at ss_hot, 0.175 V under BVDSS, and no table held
       them.
     - low
     - The stress table now lists the driver's devices on its rails.
     - ``make stress`` (doc/stress.csv).
   * - Q1
     - hbm_pad_powered, +2 kV, 1 ohm header, tt, rise 2 ns. N1 stays below
       0.15 V for 0.8 ns because MP1 charges the hold capacitor with little
       overdrive, N2 is coupled up by the 300 um MP3, and CORE reaches
       2.96 V. Every header misses powered_secondary_vds.
     - high
     - Not mended in the driver. The secondary is now also turned on by the
       pad condition (S2 below), which brings the case under the rows.
     - Rows powered_gate_peak, powered_secondary_vds and
       powered_steer_nmos_vds at every corner, header, edge and sign.
   * - Q2
     - Powered +2 kV pad zap at the ff_cold_bcs crossing behind 10 ohm. GATE
       falls below half the rail 887 ns after the zap, and CORE returns to
       2.03 to 2.06 V.
     - medium
     - The hold capacitor and release device were enlarged afterwards (CN1
       0.6 to 1.18 pF, MN1 0.3 to 0.6 um wide), and the detector of S2 holds
       the secondary through the tail. Rerun at that case with both (signoff
       sim of hbm_pad_powered on the crossings configuration, extracted
       core, schematic pad): CORE 1.990 V at the 2 ns edge and 1.926 V at
       10 ns, a powered hold of 1378 ns.
     - Row powered_secondary_vds at the locked corners. The crossing itself
       is not in ``make crossings``.
   * - Q3
     - ff_hot, 1 ohm, the supply stepped from 1.08 to 1.32 V in 10 ns after
       5 us at 1.08 V. The clamp fires, draws 297 mA for 0.28 us (73 nC) and
       releases cleanly. A 100 ns edge does not fire it.
     - low
     - None in the circuit. The smallest step that fires the clamp is
       recorded at 1, 10 and 100 ns edges at every corner, and the datasheet
       quotes it. With the driver as built, 0.24 V in 10 ns no longer fires
       it at ff_hot (threshold between 0.263 and 0.268 V).
     - ``make supply-step`` (doc/supply_step.csv), datasheet operating
       conditions.
   * - Q4
     - ramp at the ff_hot_low_wcs crossing (ff, 85 C, 1.08 V, res and cap
       wcs). With MN1 0.3 um by 40 um and CN1 0.6 pF the first stage tripped
       on the 5 us ramp and the BigFET drew 120 mA.
     - high
     - MN1 widened to 0.6 um and CN1 raised to 1.18 pF, 0.071 mA at that
       crossing on the schematic.
     - ``make crossings`` (doc/crossings.csv).
   * - Q5
     - Release bench, 1 ns supply step, every cell extracted. 10 ohm at
       ff_cold, 100 and 1000 ohm at tt give two falls of GATE.
     - low
     - The datasheet states the second firing.
     - Row release_falls, behind 1 ohm only.

4 Powered turn-on
=================

S1 to S6 came from a review of the powered landing that ran the reworked
driver, held-out decks and an ideal-gate bound. The secondary and the
steering cell were then redesigned, and V1 onwards came from an independent
review of that change, which got only the specification, the plan and the
change and ran its own simulations.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - 2 kV into VDD, rail charged to 1.32 V, header open, ff_hot, 2 ns.
       The rail reaches 2.80 V against 2.4 V, because GATE passes the
       starting rail 0.68 ns after the step while an ideal gate 0.3 ns late
       would hold 1.90 V.
     - high
     - Three more driver attempts, recorded with the bound in the design
       note on the powered turn-on. The best (2.48 V at ff_hot, schematic)
       stays within ramp_current, clamp_leakage and the release rows but
       misses the row, so the driver is kept as built.
     - Row powered_rail_peak (pending) with gate_step_delay_ns, and
       ``make bound`` (doc/bound.csv).
   * - S2
     - Powered +2 kV pad zap, ff_cold, 10 ns, 1 ohm header. The header holds
       the rail, GATE comes late, and CORE reaches 3.14 V.
     - high
     - A detector PMOS (4 um by 0.2 um) from CORE to the secondary's gate
       node, with its gate on TRIG, and GATE's path to that node through a
       50 kOhm rhigh that is also its pull-down. TRIG is brought out of the
       rail clamp.
     - Rows powered_gate_peak and powered_secondary_vds at every corner,
       header, edge and sign, pad_leakage, ramp_current.
   * - S3
     - The same zap as built. After GATE releases, the pad stays near VDD
       plus 0.7 V and CORE returns to 2.03 V at 1.17 us. hold_ns reads 0 for
       every powered zap.
     - high
     - The detector holds the secondary while CORE stays above TRIG. The
       powered hold is printed from the zap's step (hbm_pad_powered.hold_ns)
       against half the rail at the step.
     - Row powered_secondary_vds over the whole 2 us window.
   * - S4
     - Clamp leakage of 1.75 uA at ff_cold and 85 C, over the driver's share,
       with no split printed.
     - medium
     - The leakage bench prints the BigFET, driver and trigger currents
       apart (1.15, 0.50 and 0.10 uA at ff_cold, 85 C). The trigger is over
       its 0.05 uA share, and the driver at its 0.5 uA share.
     - Row clamp_leakage and the printed split.
   * - S5
     - The README and datasheet gave the first-cut driver's figures.
     - medium
     - Both rewritten from one CI run of this design.
     - Reading the documents against that run's report.
   * - S6
     - A CI log of 76,000 lines, mostly Magic's box echo. The core's area
       against the plan. A supply step that fires the clamp, with no
       recorded threshold.
     - low
     - Magic's output goes to a log per cell, printed only on a failure. The
       datasheet gives each cell's area with what sets it. The supply-step
       threshold is recorded.
     - The CI log, the datasheet's area table, ``make supply-step``.
   * - V1
     - Powered +2 kV pad zap at 1.32 V with slow or typical process (crossings
       ss_cold_high_bcs, ss_cold_high, ss_hot_high and tt_high), header open,
       2 ns edge. CORE reaches 2.124, 2.092, 2.085 and 2.029 V against the
       2.0 V of powered_secondary_vds, 0.41 ns after the step with SG only at
       1.01 V. The detector is referred to TRIG, which sits at the pre-zap
       rail, so CORE's peak rises with the supply. The locked corners at
       1.32 V are both fast.
     - medium
     - Mended with W1 of section 5. The reviewer's trials (scratch decks)
       reached 1.743 V with a 6 um by 6 um cap_cmim from CORE to SG, an 8 um
       detector and a 4.2 kOhm rppd, but raised the detector oxide in the
       powered -2 kV zap to 2.66 V and were not run for leakage, noise or the
       unpowered rows.
     - Rows powered_secondary_vds_high and powered_secondary_vds_high_vss,
       and ``make crossings`` (doc/crossings.csv).
   * - V2
     - hbm_pad, +2 kV, 2 ns, ss_hot and ss_cold. The pad-side steering PMOS
       has its gate on the node that follows the pad, so its source-gate
       voltage passes 0.4 V for only 0.17 to 0.24 ns and the positive zap is
       carried by the PMOS drain junctions alone (pad 1.18 V above VDD at
       ss_hot). The specification asks the steering devices to carry the
       current through junctions and channels together.
     - low
     - Mended with W2 of section 5.
     - The channel currents printed by hbm_pad and hbm_pad_powered.
   * - V3
     - hbm_pad, +2 kV, 2 ns, ss_hot. GATE reaches 1.95 V but SG only 1.35 V
       with CORE at 1.33 V, because SG is the detector's p+ drain in its well
       on CORE.
     - low
     - The schematic note and the design note are corrected. The unpowered
       rows hold (CORE 1.33 V).
     - Rows gate_peak and secondary_vds.
   * - V4
     - Leakage bench at ff_hot with the pad at VDD (pad_level 1.32 V). The
       secondary's share rises from 3.36 to 9.07 nA, so the detector leaks
       about 5.7 nA, twice the figure of its schematic note.
     - low
     - The notes are corrected. The pad row is taken at mid-supply, where
       the detector adds about 0.02 nA.
     - Row pad_leakage, and the leakage bench with pad_level at VDD.

5 Pad repair
============

W1 to W9 came from a review of the powered turn-on before the pad cells are
drawn. The landed design was run again on a clean clone, and the amended plan
was read with ten short trial runs. W1 to W3, W7 to W9 and the slice part of
W4 are mended in the cells, benches and model. W4's extracted junction, W5 and
W6 belong to the drawn pad cells, which stand in signoff/pending. X1 to X4
came from an independent review of the repair, which got the specification,
the plan and the change, and ran about 40 short simulations of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Powered +2 kV pad zap at 1.32 V with slow or typical process, 2 ns
       edge. CORE reaches 2.03 to 2.12 V against the 2.0 V of
       powered_secondary_vds (make crossings, eleven runs), and no locked
       corner combines slow process with the top of the supply, so CI read
       1.966 V at most. Started from a pad at VDD, the 10 ns edge read 2.003
       V behind 1 ohm at ss_cold_high.
     - high
     - The detector's gate is a slowed copy of TRIG (400 kOhm rhigh and
       8 um by 8 um cap_cmim, about 40 ns), a 4 um by 4 um cap_cmim from PAD
       lifts SG on the zap's edge, and SG's rhigh from GATE is 300 kOhm
       (design note "Secondary at the top of the supply and from every idle
       level", with its attempts).
     - Own rows powered_secondary_vds_high and powered_secondary_vds_high_vss
       at tt, ss_cold and ss_hot at vdd = 1.32 V, and ``make crossings``
       (ss_cold_high_bcs among them).
   * - W2
     - hbm_pad, +2 kV, ss_hot, 2 ns. The pad-side PMOS gate follows the pad,
       so the positive zap is carried by the PMOS junctions alone. A slow-up
       follower trial kept the channel on but put 3.14 V on MPP's oxide.
     - high
     - MPP's gate is held in a window, no lower than PAD less two PMOS
       thresholds (two diode-connected PMOS from PAD) and pulled down by a
       PMOS on VDD once the pad passes VDD, with a fast NMOS path back to
       PAD and a three-high NMOS floor (design note "Steering gate window").
     - steer_oxide and powered_steer_oxide, and the channel and junction
       currents of both polarities printed by hbm_pad and hbm_pad_powered.
   * - W3
     - Powered -2 kV zap, ff_cold, 1 ohm, 2 ns, pad idling at VDD through
       1 MOhm, with a trial capacitor from CORE to SG. SG is dragged to
       -1.82 V and the detector's gate-to-drain reaches 3.12 V. Every powered
       bench started the pad at its own idle level (0.57 V), and no row read
       the detector's or the secondary's oxide.
     - high
     - hbm_pad_powered takes the pad's idle level as a parameter (VDD or
       VSS through 1 MOhm, or its own level). A 2 um n+ diffusion holds SG at
       -0.90 V when the pad falls from VDD. The detector's and the
       secondary's oxides are printed.
     - The powered rows from VDD, the _vss rows from VSS, and own rows
       powered_secondary_oxide and powered_secondary_oxide_vss.
   * - W4
     - hbm_pad_powered, -2 kV, ff_cold, 1 ohm, 2 ns, with each unit's drain
       netlisted as drawn and no slices. The pad reaches -1.97 V and
       powered_steer_oxide 3.29 V. The slice test zapped only +2 kV
       unpowered, and the NMOS slices carried 3.5 mA each.
     - high
     - The slice test zaps both signs, unpowered and powered behind 1 ohm.
       At 16 slices per unit doubling moves pad_peak by at most 4.4 mV
       (design note "Steering figures set by the instance count"). The
       re-slicing of the extracted pad belongs to the drawn cells.
     - tests/test_slices.py, and the pad_cells row of signoff/pending.
   * - W5
     - The pad cells alone with both rails grounded, +2 kV, ss_hot, 2 ns.
       CORE reads 0.82 V, so no fault of the pad cells could fail such a
       row.
     - high
     - The locked row pad_gate_peak zaps with the rail clamp and its 100 pF
       in the bench.
     - The pad_cells row of signoff/pending, until the cells are drawn.
   * - W6
     - Steering units as separate instances, hbm_pad at ss_hot. 52 s
       against 17.5 s a run, about 18 minutes more CI.
     - medium
     - The drawn units strap their middle diffusions, which the drawn-unit
       table of design note "Steering series resistance" requires.
     - The pad_cells row of signoff/pending, until the cells are drawn.
   * - W7
     - Pad currents of 22 nA at ff and 85 C give shot noise of about
       84 nV/sqrt(Hz) across 1 MOhm, about 1.0 uV rms from 0.5 to 150 Hz,
       which the model did not report.
     - medium
     - The model gives the shot noise of the device currents into and out
       of the pad at 27 C and 85 C at every corner, beside the isolation
       noise.
     - The model bench's shot_noise_27c_nv and shot_noise_85c_nv, and
       tests/test_model.py.
   * - W8
     - powered_rail_peak 2.80 V at ff_hot (open, 2 ns) against 2.4 V, with
       eight driver attempts and the ideal-gate bound recorded.
     - medium
     - The row carries out_of_reach with the bound and its three best
       attempts, and stays printed as unmet with its best figure.
     - The row and its pending entry.
   * - W9
     - hbm_pad, +/-2 kV, ss_hot and ss_cold, 2 ns, with each unit's
       resistance taken from the kit's high-current ESD diodes (about
       480 ohm um for diodevdd and 330 ohm um for diodevss). The pad reaches
       +5.36 and -5.41 V, and every steering row misses.
     - high
     - The junction term is 486 and 339 ohm um, from the kit diodes' slope
       above 0.5 A (``make kit-diode``, doc/kit_diode_iv.csv). The drain
       stripes keep the kit diode's 1.26 um width and 1.0 um to the tap and
       grow to 27.0 um of perimeter per PMOS unit (6 times) and 59.3 um per
       NMOS unit (10 times), 20.5 and 7.25 ohm per unit with contacts, vias
       and metal (design note "Steering series resistance").
     - Every steering row, unpowered and powered, pad_leakage, and the pad
       capacitance of ``make pad-cap``.
   * - X1
     - hbm_pad and hbm_pad_powered, both signs. The steering channels carry
       0.70 mA (PMOS, tt, +2 kV) to 1.01 mA (NMOS, ff_hot, -2 kV, powered
       from VDD) against 1.29 A in the junctions, 0.05 to 0.09 % of the
       discharge, so the channels are a token path beside the junctions.
     - medium
     - Not mended. The channel widths (18 um of PMOS, 3.6 um of NMOS) are
       set by pad_leakage, which the plan accepts. A wider channel whose
       rail-side gates only a zap lifts would raise the share without adding
       leakage in operation. The share is stated in the datasheet.
     - The printed channel currents, and the steer_channel_share row of
       signoff/pending.
   * - X2
     - Powered domain at 1.32 V behind 1 ohm, ff_hot, the pad stepped from 0
       to 1.2 V in 1 ns through 50 ohm in operation (scratch deck). The
       4 um by 4 um cap_cmim from PAD to SG lifts SG to 0.73 V (0.18 V
       without it), the secondary conducts for tens of ns, CORE settles to
       95 % in 6.5 ns instead of 1.5 ns, and SG goes to -0.42 V on the
       falling edge.
     - low
     - Not mended. Out of the 0.5 to 150 Hz band, but a stimulus artefact or
       an instrument edge reaches the front end. The capacitor is to be
       sized to the least that holds CORE in the powered zap from VDD, with
       a bench of a fast edge in operation.
     - The pad_edge_settling row of signoff/pending.
   * - X3
     - Leakage at ff_hot, 1.32 V, 85 C with the pad at VDD and at VSS. The
       review's operating points put 71.6 nA into the pad at VDD and
       -22.9 nA at VSS, 72 and 23 mV across 1 MOhm, against 11 mV at
       mid-supply, and took 54 nA of it for the secondary by subtraction.
       The leakage bench at the same corner gives 26.75, 24.15 and 22.98 nA
       of device current in the IP at VDD, mid-supply and VSS, so about
       45 nA of the net 71.3 nA at VDD is the front-end gate on CORE.
     - low
     - The datasheet gives the pad leakage and the net pad current at both
       rails. No row holds the pad at a rail, since the specification's row
       is at mid-supply.
     - The datasheet's leakage section, from the leakage bench with
       pad_level at 1.32, 0.66 and 0 V.
   * - X4
     - The powered -2 kV zap from VDD, ss_cold at 1.32 V, 1 ohm, 2 ns
       (scratch deck). steer_oxide reads 2.712 V, the highest of the
       review, while the powered steering rows run ss only at 1.08 V. The
       n+ diffusion on SG (MSGD) reaches 1.593 V drain to source in the
       +2 kV zap from VSS at ss_cold and 1.32 V, and no row holds it.
     - low
     - Not mended. Both figures are within their limits (2.8 V and 2.0 V).
       The steering rows at 1.32 V and MSGD's drain-source voltage belong
       in the rows of the drawn pad cells.
     - The steer_stress_high_supply row of signoff/pending.

6 Pad cells drawn
=================

The drawn pad cells close the parts of W4 to W6 that waited for them. The
table gives each finding's case as it now stands, the fix in the drawn cells
and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W4
     - The drawn steering cell extracts as 60 PMOS and 24 NMOS units, one
       junction per unit, where the schematic has 16 slices per unit. Left as
       extracted, the junctions turn linear above 1.5 mA per instance and the
       pad figures follow the instance count.
     - high
     - layout/slice_junctions.py merges the extracted units and moves each
       drain's area and perimeter onto the schematic's 16 instances, with the
       hosts, the count and the slice sizes read from the schematic netlist
       (``make extracted``). signoff/ain_esd.toml and signoff/pad_cells.toml
       simulate that netlist, which LVS matches to the schematic.
     - tests/test_slice.py, and ``make pad-views`` (doc/pad_views.csv,
       design note "Extracted steering junction"). pad_peak of the sliced
       extraction agrees with the schematic within 1.6 mV in 16 cases at tt
       and ss_hot, both signs, unpowered and powered.
   * - W5
     - A pad row with both rails grounded cannot fail.
     - high
     - pad_gate_peak runs the bench pad_zap (the hbm_pad deck) with the drawn
       rail clamp, its 100 pF and the front-end gate. The planted fault
       isolation_resistor_short (RISO drawn and entered 1 um long) takes CORE
       to 2.92 V at ss_hot, +2 kV, 2 ns (``signoff sim`` of pad_zap on a
       patched copy, every cell extracted).
     - pad_gate_peak and the fault of signoff/pad_cells.toml.
   * - W6
     - Units left apart would triple the run time of every pad bench.
     - medium
     - The middle diffusions are strapped, and the extracted units merge into
       the schematic's instances (60 and 24 units into one line each).
     - The run times of doc/pad_views.csv (24.4 to 29.4 s a case against
       21.5 to 25.6 s on the schematic pad) and the CI wall time (datasheet
       section 14).
