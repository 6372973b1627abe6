.. ============================================================================
.. datasheet.rst   ain_esd analog input ESD protection datasheet
.. ============================================================================

==================================================
ain_esd, analog input ESD protection, 1.2 V domain
==================================================

1 Description
=============

ain_esd protects one analog input pad and its 1.2 V supply domain on IHP
SG13G2. It is built from sg13_lv transistors and the kit's rhigh, rppd and
cap_cmim passives, and serves a wearable biopotential front end whose analog
domain is power-gated many times a second.

An RC-triggered BigFET clamps the rail. A rhigh resistor and a cap_cmim
capacitor detect a fast rise of VDD, a three-stage inverter chain with a
timed hold drives GATE, and a two-high stack of 2600 um sg13_lv_nmos devices
carries the discharge through its channels. At the pad, two-high PMOS units
to VDD and three-high NMOS units to VSS steer the current into the rails
through their drain junctions and channels together, so that no device sees
the whole pad voltage from either state of the domain. Their drains are
stripes of the kit ESD diode's width, long enough that the junction's own
resistance, taken from the kit's high-current diodes, leaves every steering
device within its oxide and breakdown limits. The pad-side PMOS gate is held
in a window below the pad through a positive zap, so that its channel
conducts beside its junction. Behind the pad, a 2.1 kOhm rppd resistor feeds
a secondary NMOS at the protected gate (CORE). The secondary is turned on by
GATE, by a small capacitor from the pad on the zap's edge, and by a detector
PMOS once CORE rises above a slowed copy of the trigger node TRIG, which holds
the rail's level from before a zap. It conducts during a zap and is off in
operation.

::

    VDD ──┬──────────────┬───────────────┬────────────────────────┐
          │              │ rhigh         │                        │
      pad_steer P        ├── TRIG ──► clamp_driver ──► GATE ──► clamp_bigfet
          │              │ cap_cmim      (3 stages)     │        (stack of 2)
    PAD ──┤              │                              │           │
          │   rppd       │                              │           │
          ├───/\/\/──── CORE ──► front-end gate         │           │
          │              │                              │           │
      pad_steer N    pad_secondary NMOS ◄─ GATE, TRIG ──┘           │
          │              │                                          │
    VSS ──┴──────────────┴──────────────────────────────────────────┘

The cells are listed below with the view in which each figure of this
datasheet was simulated.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - View in the figures
   * - clamp_trigger
     - rhigh from VDD to TRIG, cap_cmim from TRIG to VSS
     - extracted (Magic, capacitance only)
   * - clamp_driver
     - three inverters, hold node, GATE output
     - extracted (Magic, capacitance only)
   * - clamp_bigfet
     - two-high stack of 2600 um by 0.13 um sg13_lv_nmos, 2 um fingers
     - extracted, identical fingers merged
   * - pad_steer
     - 60 two-high PMOS units to VDD (pad-side gate held in a window below
       the pad), 24 three-high NMOS units to VSS (middle gate on a slowed copy
       of VDD), drain stripes 1.26 um wide of 27.0 um (PMOS) and 59.3 um
       (NMOS) perimeter, 16 junction slices per unit, 23.72 ohm (PMOS) and
       8.42 ohm (NMOS) of junction and wiring resistance per unit, carried
       in ain_esd.spice
     - extracted, identical units merged and each drain cut into 16 slices
   * - pad_secondary
     - rppd 2 um by 16 um from PAD to CORE, sg13_lv_nmos 2.4 um by 0.13 um
       from CORE to VSS, its gate driven from GATE through a 300 kOhm rhigh,
       from PAD by a 4 um by 4 um cap_cmim and from CORE by a 4 um by 0.2 um
       sg13_lv_pmos with its gate on a 40 ns copy of TRIG, and held a diode
       below VSS by an n+ diffusion
     - extracted (Magic, capacitance only)

The bus resistance of the drawn BigFET, which a capacitance-only extraction
does not show, is carried by 0.1 ohm on each of VDD and VSS in the rail clamp
level (design note "Bus resistance of the drawn BigFET"). The steering
units' series resistance is carried in the same way by four resistors of
ain_esd.spice on the rail-side ports of pad_steer (NWELL, PWELL, PSOURCE and
NSOURCE): the kit diodes' junction term over each unit's drain perimeter,
with the larger of the wiring counted from the drawn cell and an rc
extraction of it (``make pad-rc``, doc/pad_rc.csv, design note "Steering
cell layout").

2 Pins
======

The IP has four pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - PAD
     - analog input
     - bond pad of the analog input
   * - CORE
     - analog output
     - protected node, to the front-end gate
   * - VDD
     - supply
     - 1.2 V analog domain
   * - VSS
     - ground
     - ground of the analog domain

3 Operating conditions
======================

Every figure holds over the conditions below. The five corners are the
locked corners of the sign-off. Discharges are applied unpowered with every
node at 0 V, and again to the powered domain behind a header (section 4.4).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply, VDD to VSS
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - HBM network
     - 100 pF, 1500 ohm, 5 pF tester stray, 2 and 10 ns edges into a short
   * - Observation window
     - 2 us
   * - Rail load
     - 100 pF of cap_cmim decoupling on VDD
   * - CORE load
     - sg13_lv_nmos gate of 10 um by 1 um
   * - Electrode
     - 1 MOhm source impedance
   * - Header of the powered domain
     - 1 ohm, 10 ohm, or open with the rail charged to VDD
   * - Supply steps
     - below the firing threshold of section 3.1, or the clamp fires and
       releases. Behind 10 ohm or more it can fire a second time, briefly,
       as it releases.

The corners pair the trigger's passives with the transistor extremes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - res, cap
   * - tt
     - tt
     - 1.20
     - 27
     - typ
   * - ss_cold
     - ss
     - 1.08
     - -20
     - wcs
   * - ss_hot
     - ss
     - 1.08
     - 85
     - bcs
   * - ff_hot
     - ff
     - 1.32
     - 85
     - bcs
   * - ff_cold
     - ff
     - 1.32
     - -20
     - wcs

3.1 Supply steps
----------------

A fast step of the domain's own supply fires the clamp, which then draws a
few hundred milliamperes from the header for its timed hold and then
releases (section 4.5). ``make supply-step`` (bench supply_step,
doc/supply_step.csv, extracted core, schematic pad) holds the supply step
volts below VDD for 5 us and then raises it to VDD through 1 ohm, and
brackets the smallest step that lifts GATE above half the rail within 10 mV. A user can judge the header
and the neighbouring domains against the table. The table was recorded on the pad cells
before their repair and was not run again. The supply step does not reach
the pad, and the repair adds only a 40 ns copy of TRIG (100 fF behind
400 kOhm) to the trigger's 2 pF, so the thresholds are expected to hold.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - 1 ns edge (V)
     - 10 ns edge (V)
     - 100 ns edge (V)
   * - tt
     - 1.20
     - 0.394 to 0.403
     - 0.403 to 0.412
     - 0.459 to 0.469
   * - ss_cold
     - 1.08
     - 0.489 to 0.498
     - 0.498 to 0.506
     - 0.548 to 0.557
   * - ss_hot
     - 1.08
     - 0.422 to 0.430
     - 0.430 to 0.439
     - 0.523 to 0.532
   * - ff_hot
     - 1.32
     - 0.258 to 0.263
     - 0.263 to 0.268
     - 0.309 to 0.315
   * - ff_cold
     - 1.32
     - 0.371 to 0.376
     - 0.371 to 0.376
     - 0.407 to 0.412

Each cell gives the largest step that held and the smallest that fired. The
lowest threshold is 0.26 V at ff_hot. A step of 0.24 V in 10 ns at ff_hot no
longer fires the clamp as built (review Q3).

4 ESD ratings
=============

The figures of sections 4 to 6 come from the CI run of ``signoff run
signoff/ain_esd.toml`` (``make check`` on a clean clone) that this datasheet
was written from (section 14). Every cell is simulated from its extracted
netlist, the steering cell with its units merged and its drains sliced.
Each figure is the worse of the 2 and 10 ns edges unless the
table names the edge. Sections 4.1 to 4.3 are unpowered, with every node at
0 V, and sections 4.4 and 4.5 start from the powered domain.

4.1 Rail
--------

A 2 kV HBM discharge into VDD, with VSS grounded and PAD open, gives the
peak rail voltages below (row rail_peak, at most 2.4 V). The 2 ns edge is the
worse one at every corner. The GATE delay runs from the rail passing 0.5 V to
GATE passing 1.2 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2 ns edge (V)
     - 10 ns edge (V)
     - GATE delay, 2 ns edge (ns)
   * - tt
     - 1.882
     - 1.812
     - 0.370
   * - ss_cold
     - 1.948
     - 1.875
     - 0.353
   * - ss_hot
     - 2.084
     - 2.000
     - 0.339
   * - ff_hot
     - 1.865
     - 1.793
     - 0.382
   * - ff_cold
     - 1.765
     - 1.702
     - 0.404

The drawn core alone (configuration clamp_core, row core_rail_peak, fully
extracted) gives the same peaks at tt, ss_hot and ff_cold.

4.2 Protected gate
------------------

A 2 kV HBM discharge from PAD to VSS, with VDD left open, gives the peak
voltage magnitude at CORE below (rows gate_peak, function_typ and function,
at most 2.8 V). CORE is also the drain of the secondary NMOS, so the same
figure is held to 2.0 V by the own row secondary_vds. The pad voltage and the
steering stress (own rows steer_oxide, at most 2.8 V, steer_nmos_vds, at
most 2.0 V, and steer_pmos_vds, at most 2.2 V) are the worst of both signs
and edges.

The detector holds CORE to 1.388 V (ss_hot, +2 kV, 2 ns), because it turns
the secondary on as soon as CORE passes TRIG, which is still near 0 V in an
unpowered zap. Each steering unit carries the junction resistance of the
kit's high-current diodes with the wiring of the drawn cell (design note
"Steering series resistance"). The steering NMOS comes closest to its limit,
1.948 V against 2.0 V at ss_cold, where the schematic pad read 1.857 V. The
drawn cell's higher wiring resistance lifts the pad by about 0.07 V, and the
strapped middle nodes of the NMOS stack lag the pad on the edge (design
notes "Steering cell layout" and "Extracted steering junction").

Both steering channels conduct beside their junctions at the instant the pad
first reaches 0.999 of its peak (hbm_pad of the CI run, 2 ns edge, read from
the currents of the units' channel and junction resistors). The pad-side
PMOS gate is held 0.71 to 0.88 V below the pad, so its channel is on through
the positive zap. The PMOS channels carry 0.46 to 1.18 mA and the NMOS
channels 0.59 to 1.27 mA, against 1.29 A in the junctions, at most about
0.1 % of the discharge, because their width (18 um of PMOS and 3.6 um of
NMOS) is set by pad_leakage.

.. list-table::
   :header-rows: 1

   * - Corner
     - CORE, +2 kV (V)
     - CORE, -2 kV (V)
     - PAD, +2 kV (V)
     - Steering oxide (V)
     - Steering NMOS (V)
     - Steering PMOS (V)
   * - tt
     - 1.198
     - 0.884
     - 3.360
     - 1.479
     - 1.803
     - 1.151
   * - ss_cold
     - 1.253
     - 0.946
     - 3.467
     - 1.521
     - 1.948
     - 1.169
   * - ss_hot
     - 1.388
     - 0.822
     - 3.493
     - 1.570
     - 1.828
     - 1.051
   * - ff_hot
     - 1.165
     - 0.795
     - 3.275
     - 1.498
     - 1.656
     - 1.108
   * - ff_cold
     - 1.079
     - 0.900
     - 3.284
     - 1.520
     - 1.794
     - 1.218

The shortest bench of each block was also run at eight crossings that the
locked corners leave out (``make crossings``, doc/crossings.csv, 5504
figures, every cell extracted, on the design of the CI run): slow and cold
with the shortest trigger constant, fast and hot at 1.08 V with the longest,
each process against the opposite passives, and slow and typical process at
1.32 V. No figure misses a row there. CORE peaks at 1.388 V, the rail at
2.084 V, the ramp current at 0.066 mA (ff, 85 C, 1.08 V, wcs), and the
steering NMOS at 1.964 V (ss, -20 C, res and cap bcs, +2 kV, 2 ns).

The configuration of the drawn pad cells, pad_cells, holds the same zap as
its locked row pad_gate_peak (at most 2.8 V, tt, ss_hot and ff_cold, both
signs and edges), with the drawn rail clamp, its 100 pF and the front-end
gate in the bench (pad_zap). It reads 1.388 V at ss_hot (+2 kV, 2 ns) in the
CI run, and its planted fault (section 14) takes it past the limit.

4.3 Hold
--------

GATE stays above half the rail for the whole 2 us window after a 2 kV zap
into VDD at every corner and both edges (rows hold, at least 400 ns, and
hold_tail, at least 1000 ns).

4.4 Zaps of the powered domain
------------------------------

A domain that is switched on and off many times a second meets most
discharges powered. The powered benches hold the supply at the corner's VDD
through a header of 1 ohm or 10 ohm, or leave the header open with the rail
still charged to VDD, as just after the domain is switched off. The zap steps
at 100 ns, after the settled operating point. A 2 kV zap into the charged
rail gives the peak rail voltages below at the 2 ns edge (own row
powered_rail_peak, at most 2.4 V). The step delay runs from the zap's step
to GATE passing the starting rail.

.. list-table::
   :header-rows: 1

   * - Corner
     - Open (V)
     - 10 ohm (V)
     - 1 ohm (V)
     - Step delay, open (ns)
   * - tt
     - 2.789
     - 2.693
     - 2.167
     - 0.669
   * - ss_cold
     - 2.735
     - 2.639
     - 2.105
     - 0.611
   * - ss_hot
     - 2.801
     - 2.683
     - 2.075
     - 0.575
   * - ff_hot
     - 2.803
     - 2.708
     - 2.194
     - 0.680
   * - ff_cold
     - 2.793
     - 2.712
     - 2.246
     - 0.736

The row is met behind 1 ohm at every corner and edge, and missed at the 2 ns
edge with the header open or at 10 ohm at every corner. At the 10 ns edge it
reads 2.27 to 2.39 V behind 10 ohm and 2.39 to 2.47 V with the header open.
The row stands in signoff/pending. The same extracted BigFET with GATE driven to the
rail by an ideal source holds the rail at the figures below (``make bound``,
doc/bound.csv, an analysis deck that is no part of the IP). The driver takes
0.58 to 0.74 ns where the BigFET allows 0.3 ns, and the gate charge needed in
that time asks for last-stage PMOS near the BigFET's own width, which the
clamp leakage row does not allow (design note "Clamp fired late from a
charged rail", eight recorded attempts).

.. list-table::
   :header-rows: 1

   * - Corner
     - Ideal GATE at the step (V)
     - 0.3 ns late (V)
     - 0.4 ns late (V)
   * - tt
     - 1.883
     - 1.883
     - 2.101
   * - ss_cold
     - 1.948
     - 1.948
     - 1.948
   * - ss_hot
     - 2.085
     - 2.085
     - 2.085
   * - ff_hot
     - 1.866
     - 1.897
     - 2.294
   * - ff_cold
     - 1.766
     - 1.809
     - 2.142

A 2 kV zap from PAD to VSS of the powered domain starts with the pad idling
at VDD or at VSS through the 1 MOhm of an electrode (parameter idle of
hbm_pad_powered), since an input resting at either rail is a normal state.
Both signs are run from VDD at every header and edge, and the positive zap
also from VSS with the header open, where VSS binds. The pad's own idle level
(about 0.57 V) lay between the two in every case run from all three. The
figures below are each the worst of those runs at the corner's supply (own
rows powered_gate_peak, at most 2.8 V, powered_secondary_vds, at most 2.0 V,
powered_secondary_oxide, at most 2.8 V, and the powered steering rows, with
their _vss twins). The detector and secondary oxide is the largest gate
voltage of the detector PMOS and the secondary NMOS. The powered hold is the
shortest over the positive zaps, from the step until the secondary's gate
first falls below half the supply. The supply charge is the header current
from the step, less the idle current, over the 2 us window, behind 1 ohm.

With the pad idling at VDD, CORE rests at 1.265 V (ff_hot) before the zap,
which is the CORE figure of the negative zap at the fast corners. The
steering oxide and the steering PMOS come closest to their limits in the
negative zap from VDD behind 1 ohm at ff_cold (2.775 V against 2.8 V and
2.153 V against 2.2 V), where VDD stays up while the pad falls to about
-1.45 V. The schematic pad read 2.712 and 2.116 V there. The drawn cell's
higher NMOS wiring resistance takes the pad lower. The powered
hold reads 1.6 and 1.7 ns at ff_hot and ff_cold, in the positive
zaps with the 10 ns edge behind an open or 10 ohm header. There the capacitor
from PAD lifts the secondary's gate on the zap's edge, the gate dips below
half the supply for a few nanoseconds when the clamp fires and the pad drops,
and the detector then lifts it again until 465 to 1379 ns after the step (the
same runs' records). The figure counts that first dip and does not show the
hold. CORE is judged over the whole 2 us window, so the protection after the
dip is in the rows.

The detector is referred to the rail's level before the zap, so CORE peaks
highest at the top of the supply with slow or typical process, which no
locked corner combines. Own rows powered_secondary_vds_high and
powered_secondary_vds_high_vss hold that case at 1.32 V at tt, ss_cold and
ss_hot, every header and edge from VDD and with the header open from VSS.

.. list-table::
   :header-rows: 1

   * - Corner
     - CORE, +2 kV from VDD (V)
     - CORE, +2 kV from VSS (V)
     - CORE, -2 kV (V)
     - Steering oxide (V)
     - Steering NMOS (V)
     - Steering PMOS (V)
     - Detector and secondary oxide (V)
     - Powered hold (ns)
     - Supply charge (nC)
   * - tt
     - 1.772
     - 1.620
     - 1.195
     - 2.612
     - 1.787
     - 2.017
     - 2.019
     - 1506
     - 103
   * - ss_cold
     - 1.702
     - 1.648
     - 1.079
     - 2.535
     - 1.934
     - 1.915
     - 1.974
     - 1904
     - 42
   * - ss_hot
     - 1.706
     - 1.620
     - 1.079
     - 2.425
     - 1.784
     - 1.885
     - 1.861
     - 1725
     - 55
   * - ff_hot
     - 1.787
     - 1.506
     - 1.265
     - 2.665
     - 1.755
     - 2.112
     - 2.053
     - 1.6
     - 211
   * - ff_cold
     - 1.841
     - 1.769
     - 1.301
     - 2.775
     - 1.779
     - 2.153
     - 2.127
     - 1.7
     - 210

The steering channels conduct in the powered zaps too (currents at the pad's
peak, 2 ns edge, every header, the pad from VDD and from VSS). The PMOS
channels carry up to 0.51 to 1.07 mA in the positive zaps and the NMOS
channels up to 0.83 to 1.54 mA in the negative ones, against 0.99 to 1.10 A
and 1.29 A in the junctions. In a powered positive zap the pad peaks while
the charged rail overshoots and before the zap's current has peaked, so the
junction current read there is lower.

The powered pad zap was also run at the eight crossings, with the same idle
levels, headers and edges as the rows and also at 1.32 V at each crossing
(``make crossings``, doc/crossings.csv, every cell extracted, section 4.2).
No figure misses a row. CORE peaks at 1.990 V at ss, -20 C, res and cap bcs
and 1.32 V (pad from VDD, 1 ohm, 10 ns), the case that no locked corner
combines and that missed at 2.124 V before the pad repair. The steering oxide
peaks at 2.775 V and the steering PMOS at 2.166 V in the negative zap from
VDD at the same crossing (2 ns), and the detector and secondary oxide at
2.226 V (ss, -20 C, wcs, 1.32 V, open header, -2 kV from VDD).

4.5 Release
-----------

A powered firing must end. The release bench switches the domain on through
a 1 ohm header by a supply step with a 1 ns edge (event 1), or zaps the pad
of the powered domain with +2 kV (event 2), and watches 20 us. The supply
current averaged over the last 5 us must fall back to the clamp leakage (own
row release_current, at most 2 uA) with at most one fall of GATE through half
the rail (own row release_falls).

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply step, current (uA)
     - Pad zap, current (uA)
     - Falls of GATE
   * - tt
     - 0.038
     - 0.047
     - 1
   * - ss_cold
     - 0.007
     - 0.019
     - 1
   * - ss_hot
     - 0.042
     - 0.046
     - 1
   * - ff_hot
     - 1.696
     - 1.685
     - 1
   * - ff_cold
     - 0.078
     - 0.082
     - 1

``make header-sweep`` (doc/header_sweep.csv, extracted core, schematic pad)
runs the release bench at headers of 0.05, 0.3, 1, 3 and 10 ohm and open, at
the five corners and the eight crossings, and holds every header to the
release rows. It was last run on the pad cells before their repair
(kit-diode junctions, gate window, kicked secondary) and was not run again,
so its record is of that design. None of its 286 figures misses the rows.
The highest tail current is 1.694 uA (ff_hot, supply step, 3 ohm), and none
of its runs gives more than one fall of GATE. With the previous pad cells
the open header at ss_cold_bcs gave two falls (design note "Second firing on
a floating rail"). With the stacked steering cell that case gives none.

On the present design a 1 ns supply step through 10 ohm at ff_cold, and
through 100 and 1000 ohm at tt, gives two falls of GATE, because the rail's
recovery at release fires the clamp once more before it settles to its
leakage (release bench with those headers, every cell extracted, run outside
the recorded targets). The release rows themselves come from the CI run of
the repaired pad, behind 1 ohm.

5 Supply ramp
=============

A 5 us ramp of VDD from 0 to 1.32 V through 1 ohm must not fire the clamp
(row ramp_current, at most 1 mA). The ramp is a straight line of
0.264 V/us. The trigger answers the slope of VDD and not the duration of the
wake-up, so the rating covers a wake-up whose slope nowhere exceeds that of
the ramp. A steeper wake-up, such as an RC charge through the header that
settles within 5 us, can fire the clamp. The table gives the highest BigFET
current of 8 fixed-seed mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak BigFET current (mA)
   * - tt
     - 0.0076
   * - ss_cold
     - 0.0027
   * - ss_hot
     - 0.0046
   * - ff_hot
     - 0.0272
   * - ff_cold
     - 0.0135

The highest figure at the crossings was 0.066 mA (ff, 85 C, 1.08 V, res and
cap wcs, one nominal sample).

6 Leakage
=========

The leakage figures are settled currents with the pad at half the supply.
The clamp and pad rows are taken at 1.32 V and 85 C at each corner's
process and passives, and the total at 1.2 V and 27 C at tt. The pad figure
is the sum of the magnitudes of the steering PMOS, steering NMOS and
secondary currents, where the secondary's share is what enters at PAD and
does not leave at CORE, so that the detector's current into GATE counts. The
net pad current sets the electrode error of section 9. The clamp network is
also given as its BigFET, driver and trigger parts.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clamp (uA), max 2
     - BigFET / driver / trigger (uA)
     - Pad (nA), max 30
     - Net pad current (nA)
   * - tt
     - 0.351
     - 0.243 / 0.079 / 0.029
     - 4.55
     - 0.43
   * - ss_cold
     - 0.050
     - 0.025 / 0.016 / 0.008
     - 1.55
     - -1.04
   * - ss_hot
     - 0.049
     - 0.025 / 0.016 / 0.008
     - 1.55
     - -1.04
   * - ff_hot
     - 1.674
     - 1.152 / 0.423 / 0.099
     - 24.15
     - 11.32
   * - ff_cold
     - 1.754
     - 1.152 / 0.504 / 0.097
     - 24.15
     - 11.33

Against the shares of the leakage budget, the BigFET takes 1.15 of its
1.2 uA, the driver 0.50 of 0.5 uA, and the trigger 0.10 uA, twice its 0.05 uA
share. The total leakage at 1.2 V and 27 C is 0.037 uA (row total_leakage, at
most 0.5 uA). The pad figure rose from 22.24 to 24.15 nA at the fast corners
with the pad repair, because the steering drains grew 6 and 10 times in
perimeter (design note "Steering series resistance"), and the drawn cells
read the same 24.15 nA as their schematics. The steering cell took 20.78 nA
of it and the secondary 3.36 nA on the schematic.

The pad leakage also depends on where the input rests. At ff_hot, 1.32 V and
85 C it reads as follows (``signoff sim signoff/ain_esd.toml leakage --corner
ff_hot --at vdd=1.32 --at temp=85 --at pad_level=1.32,0.66,0``, schematic pad
cells, before they were drawn). The net pad current with the pad at VDD is mostly the gate current of
the front-end load on CORE, which is no part of the IP but enters the
electrode error.

.. list-table::
   :header-rows: 1

   * - Pad level
     - Pad, sum of device currents (nA)
     - Net pad current (nA)
   * - VDD, 1.32 V
     - 26.75
     - 71.34
   * - mid-supply, 0.66 V
     - 24.15
     - 11.29
   * - VSS, 0 V
     - 22.98
     - -22.87

7 Peak rail voltage from 0.5 to 4 kV
====================================

The Python model of section 13 gives the peak rail voltage against the HBM
charge voltage. Its parameters come from block runs of the same corner, and
it is compared with hbm_vdd on the extracted core at 0.5, 2 and 4 kV. The
curves below were made by ``make curves`` at tt and ss_hot (model, with the
transistor points extracted core and schematic pad cells) before the clamp
driver was revised for turn-on from a charged rail and the pad cells for the
powered domain. The zap goes into VDD with PAD open.

.. image:: plots/rail_peak_curve.png

The table gives the model and transistor figures of that run. The 2 kV
points of the curves and the table are within 1 mV of those of the CI run at
both corners. Their 0.5 kV points are of the earlier driver and read higher
than this design's, whose 0.5 kV figures at the 2 ns edge the model bench of
the CI run prints (rail_peak_model_0p5kv and rail_peak_transistor_0p5kv).
The table of section 7.1 gives the agreement at every corner.

.. list-table::
   :header-rows: 1

   * - Corner, edge
     - 0.5 kV model / extracted (V)
     - 2 kV model / extracted (V)
     - 4 kV model / extracted (V)
   * - tt, 2 ns
     - 1.356 / 1.318
     - 1.890 / 1.883
     - 2.857 / 2.872
   * - tt, 10 ns
     - 1.103 / 1.084
     - 1.818 / 1.812
     - 2.726 / 2.733
   * - ss_hot, 2 ns
     - 1.466 / 1.419
     - 2.093 / 2.084
     - 3.280 / 3.300
   * - ss_hot, 10 ns
     - 1.191 / 1.158
     - 2.007 / 2.000
     - 3.117 / 3.127

7.1 Agreement with the transistors
----------------------------------

The model bench of the sign-off (row model_agreement, at most 10 %) compares
the model with hbm_vdd at 2 kV on the worse edge, which is the 2 ns edge at
every corner, and prints the same comparison at 0.5 and 4 kV. The figures
below come from the CI run of section 4.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2 kV model / extracted (V)
     - Agreement at 2 kV (%)
     - At 0.5 kV (%)
     - At 4 kV (%)
     - 4 kV model (V)
   * - tt
     - 1.890 / 1.882
     - 0.38
     - 2.92
     - 0.54
     - 2.857
   * - ss_cold
     - 1.956 / 1.948
     - 0.45
     - 3.31
     - 0.65
     - 2.976
   * - ss_hot
     - 2.093 / 2.084
     - 0.44
     - 3.36
     - 0.61
     - 3.280
   * - ff_hot
     - 1.871 / 1.865
     - 0.32
     - 2.41
     - 0.46
     - 2.853
   * - ff_cold
     - 1.771 / 1.765
     - 0.31
     - 2.39
     - 0.45
     - 2.629

The stretch row rail_peak_4kv (at most 3.0 V, model) is met at four corners
and missed at ss_hot with 3.280 V (3.300 V on the transistors). The model
puts a BigFET about 1.2 times wider at 2.98 V there. That was not attempted,
since the stretch row gates nothing, and it stands in signoff/pending. Below
1 kV the model reads 2 to 4 % high, because the driver's turn-on at a slowly
rising rail is integrated from step runs (section 13).

8 TLP characteristics
=====================

``make tlp`` drives 100 ns pulses with 2 ns edges from a 50 ohm source through
a 50 ohm line into the unpowered IP, in 16 steps up to about 2.7 A, and
averages voltage and current from 70 to 90 ns after the pulse reaches the
IP. The rail clamp is pulsed from VDD to VSS with PAD open, and the pad from
PAD to VSS with VDD floating. The points are in doc/tlp.csv (extracted core,
schematic pad cells, five corners).

.. image:: plots/tlp.png

The table gives the voltage at 1 and 2 A, interpolated between points, and
the slope of a straight line through the points from 1 to 2.75 A. The clamp
slope includes the 0.2 ohm of the two bus resistors. No curve turns back,
but the kit's models show no snapback or breakdown.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clamp at 1 / 2 A (V)
     - Clamp slope (ohm)
     - Pad at 1 / 2 A (V)
     - Pad slope (ohm)
   * - tt
     - 1.651 / 2.418
     - 0.76
     - 2.952 / 4.079
     - 1.12
   * - ss_cold
     - 1.710 / 2.509
     - 0.81
     - 3.054 / 4.209
     - 1.16
   * - ss_hot
     - 1.808 / 2.737
     - 0.94
     - 3.039 / 4.332
     - 1.30
   * - ff_hot
     - 1.625 / 2.411
     - 0.77
     - 2.857 / 4.006
     - 1.14
   * - ff_cold
     - 1.555 / 2.242
     - 0.68
     - 2.899 / 3.942
     - 1.03

The rail rating of section 4.1 holds at 2 kV HBM, about 1.33 A. At 2 A TLP
the clamp reads 2.24 to 2.74 V, and the pad 3.94 to 4.33 V, about 0.3 V more
than with the previous steering units, because each unit now carries the
junction resistance of the kit's high-current diodes. CORE stays below
1.79 V at every pad point (ss_hot). The points come from ``make tlp`` on the
repaired pad cells before they were drawn (schematic pad cells with the
planned 20.5 and 7.25 ohm per unit). The drawn cell carries 23.72 and
8.42 ohm, which lifts the pad by about 0.05 V per ampere through the PMOS
units and was not run here.

9 Electrode error and noise
===========================

The electrode error is the net pad current of a pad-cell run at 1.32 V and
85 C, with the pad at 0.66 V and GATE low, times the 1 MOhm electrode. The
isolation noise is the output noise at CORE from 0.5 to 150 Hz in a .noise
run of the pad cell at the corner's supply and temperature, with the pad
held by a source. The bench first checks that ngspice gives rppd alone its
thermal noise within 5 %, and the .noise figure agrees with 4kTR of the
resistance seen at CORE within 0.3 % at every corner.

The pad's device currents also make shot noise across the electrode. Every
device current into or out of the pad counts by its magnitude, since
opposing currents cancel in the offset but add their noise, and the noise is
R_e sqrt(2q sum|I| (f2 - f1)) over 0.5 to 150 Hz with R_e = 1 MOhm. The
currents come from operating points of the pad cells at 1.32 V and at 27 C and
85 C, at the corner's process and passives, with every device terminal on a
pad node sensed apart. The figure leaves out the electrode's own 4kTR and any
flicker of the leakage, and takes the pad capacitance (about 370 MOhm at
150 Hz) and the pad's slope resistance (about 65 MOhm at ff_hot and 85 C) as
open. The figures come from the model bench of the CI run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Electrode error (mV)
     - Isolation noise (nV rms)
     - Pad currents at 27 C (nA)
     - Shot noise at 27 C (nV rms)
     - Pad currents at 85 C (nA)
     - Shot noise at 85 C (nV rms)
     - Resistance at CORE (ohm)
   * - tt
     - 0.47
     - 72.2
     - 0.13
     - 78
     - 4.25
     - 451
     - 2103
   * - ss_cold
     - 0.89
     - 69.3
     - 0.03
     - 39
     - 1.30
     - 250
     - 2295
   * - ss_hot
     - 0.89
     - 75.2
     - 0.03
     - 39
     - 1.30
     - 250
     - 1915
   * - ff_hot
     - 11.30
     - 75.4
     - 1.57
     - 274
     - 23.29
     - 1056
     - 1915
   * - ff_cold
     - 11.30
     - 69.3
     - 1.57
     - 274
     - 23.29
     - 1056
     - 2295

At ff and 85 C the shot noise reaches 1.06 uV rms, 14 times the isolation
noise and about the floor of a biopotential front end, and it falls to
0.27 uV rms at 27 C. The isolation noise is 5.9 nV per root hertz at tt, well
below the thermal noise of a 1 MOhm electrode (129 nV per root hertz). The
electrode error stays at 11.3 mV at the fast corners, since the steering
cell's extra junction leaks into both rails.

10 Area and pad capacitance
===========================

The drawn cells take the areas below, as signoff reports them (CELL.area_um2
and the extracted wiring capacitance of configuration pad_cells, CI run of
section 14). The core takes
18,211 um2 against the 120 um by 120 um (14,400 um2) planned, and the
driver's 9.6 pF boost capacitor, which the powered turn-on and the slow
release need, is most of the difference. The steering cell is set by its
drain stripes, whose perimeter the junction resistance sets (section 11).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring capacitance (fF)
     - What sets the area
   * - clamp_trigger
     - 1553
     - 19
     - cap_cmim of 36.5 um by 36.5 um for the 0.2 us constant
   * - clamp_driver
     - 10415
     - 359
     - the 9.6 pF boost capacitor, drawn as two MIM parts (6400 um2), the
       hold capacitors CN1 and CN2, and the 300 um last-stage PMOS
   * - clamp_bigfet
     - 6243
     - 2413
     - two 2600 um stacked devices in 2 um fingers with drain ballast, and
       the Metal2 and Metal3 buses
   * - pad_steer
     - 12719
     - 1733
     - 84 drain stripes of 1.26 um at a 3.76 um pitch with their tap
       stripes, 12.2 um (PMOS, two rows of 30) and 28.4 um (NMOS, one row of
       24) long, the rings, and the NWELL and PWELL straps for 1.33 A
   * - pad_secondary
     - 574
     - 58
     - 14 rhigh segments of 18 um for RTS and RSG, RISO and the column of
       MSEC, MSGD and MDET
   * - Total
     - 31504
     -
     -

The added pad capacitance is the imaginary part of the pad current at 1 MHz
with the pad at 0.66 V and CORE open, from ``make pad-cap`` (bench pad_cap
at vdd = 1.32 V and each corner's temperature, every cell extracted, run on
the design of the CI run). With the domain unpowered the steering PMOS
junctions are forward biased at 0.66 V, so the figure rises. The steering
drains hold 925 um2 (PMOS) and 859 um2 (NMOS) of junction, and the PAD plate
over them adds about 1.13 pF of wiring (the extracted PAD net of the steering
cell), so the drawn pad reads about 1.2 pF above its schematic (1.41 to
1.69 pF powered). At 2.9 pF the pad is about 370 MOhm at 150 Hz, far above a
1 MOhm electrode.

.. list-table::
   :header-rows: 1

   * - Corner
     - Domain at 1.32 V (pF)
     - Domain at 0 V (pF)
   * - tt
     - 2.747
     - 3.544
   * - ss_cold
     - 2.832
     - 3.632
   * - ss_hot
     - 2.895
     - 3.851
   * - ff_hot
     - 2.669
     - 3.342
   * - ff_cold
     - 2.614
     - 3.195

11 Device stress
================

The kit's models show neither drain breakdown nor snapback, so the voltage
across every device that faces PAD, CORE or the rail is held to the limits of
the SG13G2 Process Specification from outside the simulation. The drain-source
limit is BVDSS of the section Process Control Parameters at minimum length
(NMOS at least 2.0 V, PMOS at least 2.2 V in magnitude, both at VGS = 0), and
the gate limit is the specification's 2.8 V for the thin oxide. ``make stress``
reads each device at its own terminals in hbm_pad (+2, -2, +1 and +0.5 kV) and
hbm_vdd (+2 kV), both edges, at the five corners, on the schematic netlists of
every cell, and was last run on the repaired pad cells before they were
drawn, with their planned series resistance, so it does not hold the drawn
cell's wiring. The steering rows of section 4.2 hold the drawn cell. doc/stress.csv holds
every device, with its gate-to-source and junction figures and the zap of
each peak. The powered zaps are held by the own rows of section 4.4 instead,
and the stress table does not cover them.

The steering devices are drawn as units, each with its own drain, and the
netlist assumes the counts and sizes in the table. Each drain is a stripe
1.26 um wide with 1.0 um to its tap ring, as the kit's ESD diodes are drawn,
so that their resistance per perimeter holds. Each unit's drain junction is
netlisted as 16 slices (the unit and 15 slice devices with gate, drain and
source on PAD), which carry no channel current.

.. list-table::
   :header-rows: 1

   * - Device
     - Units and size (um)
     - Peak drain-source (V)
     - BVDSS (V)
     - Peak gate-drain (V)
     - Zap of the drain-source peak
   * - pad_steer PMOS at VDD (MPS), gate VDD
     - 60 of 0.3 by 1.0
     - 1.393
     - 2.2
     - 1.393
     - hbm_vdd, ss_hot, 10 ns
   * - pad_steer PMOS at PAD (MPP), gate in the window below the pad
     - 60 of 0.3 by 0.4, 27.0 drain perimeter each
     - 0.951
     - 2.2
     - 0.832
     - hbm_pad -2 kV, ss_cold, 2 ns
   * - pad_steer NMOS upper (MNU), gate VDD
     - 24 of 0.15 by 0.5, 59.3 drain perimeter each
     - 1.858
     - 2.0
     - 1.794
     - hbm_pad +2 kV, ss_cold, 2 ns
   * - pad_steer NMOS middle (MNM), gate on the slowed VDD
     - 24 of 0.15 by 0.15
     - 1.343
     - 2.0
     - 1.816
     - hbm_pad +2 kV, ss_cold, 2 ns
   * - pad_steer NMOS lower (MNL), gate VSS
     - 24 of 0.15 by 0.15
     - 1.578
     - 2.0
     - 1.578
     - hbm_pad +2 kV, ss_hot, 2 ns
   * - pad_steer window pull-down (MFD), gate VDD
     - 1 of 2 by 0.3
     - 1.793
     - 2.2
     - 0
     - hbm_vdd, ss_hot, 10 ns
   * - pad_steer window floor (MFU, MFM, MFL)
     - 1 each of 0.6 by 0.5, 0.15, 0.15
     - 1.588 (MFL)
     - 2.0
     - 1.816 (MFM)
     - hbm_pad +2 kV, ss_hot, 2 ns
   * - pad_secondary NMOS (MSEC)
     - 1 of 2.4 by 0.13
     - 1.372
     - 2.0
     - 0.791
     - hbm_pad +2 kV, ss_hot, 2 ns
   * - pad_secondary detector PMOS (MDET), gate TSLOW
     - 1 of 4 by 0.2
     - 0.791
     - 2.2
     - 1.253
     - hbm_vdd, ss_cold, 10 ns
   * - pad_secondary n+ diffusion on SG (MSGD), gate VSS
     - 1 of 2 by 0.13
     - 1.374
     - 2.0
     - 1.374
     - hbm_pad +2 kV, ss_hot, 2 ns
   * - clamp_bigfet upper
     - 1300 fingers of 2 by 0.13
     - 1.490
     - 2.0
     - 0.381
     - hbm_vdd, ss_hot, 2 ns
   * - clamp_bigfet lower
     - 1300 fingers of 2 by 0.13
     - 0.353
     - 2.0
     - 1.490
     - hbm_vdd, ff_hot, 2 ns
   * - clamp_driver first NMOS (MN1)
     - 0.6 by 40
     - 1.825
     - 2.0
     - 1.702
     - hbm_vdd, ss_hot, 2 ns
   * - clamp_driver last NMOS (MN3)
     - 5 by 0.26
     - 1.825
     - 2.0
     - 1.824
     - hbm_vdd, ss_hot, 2 ns

The other driver devices stay below 0.97 V drain to source, and the diodes
of the gate window (MFP, MFQ, MFN) below 0.84 V. The front-end gate on CORE
sees at most 1.372 V (hbm_pad +2 kV, ss_hot, 2 ns) against 2.8 V, and every
cap_cmim at most 2.16 V (CSG, from PAD to SG) against its 15 V minimum
breakdown. The rppd isolation resistor carries 2.16 V across it (no voltage limit in the
process specification). No device passes its limit at the locked corners.
In the powered negative zap from VDD the steering oxide reaches 2.712 V and
the window pull-down MFD 2.116 V (section 4.4), the closest any device comes
to a limit.

12 Layout
=========

Every leaf cell is drawn by one Magic Tcl script (layout/CELL.tcl), passes
DRC and LVS in the configurations clamp_core and pad_cells, and is extracted
with capacitance only. The BigFET rows are VDD-gate-MID-gate-VSS with 0.40 um
of drain ballast, every MID strapped, and Metal2 and Metal3 buses. The level
above must land the supply on the BigFET buses along their length (review
C8).

The steering cell holds two rows of 30 PMOS units in one n-well and a row of
24 NMOS units below them. Each drain is a stripe of the kit ESD diode's width
(1.26 um) with a tap stripe 1.0 um from each long side, as the kit's diodes
are drawn, so that their junction resistance per perimeter holds. The
middle diffusions of every stack are contacted and strapped across the row,
so the extracted units are identical and merge into the schematic's m
instances. The PMOS units sit in an n-well ringed by an N+ guard ring with a
P+ ring outside it, and the NMOS units in a P+ guard ring with an N+ ring in
its own n-well on VDD outside it. The n-well and substrate rings are the
ports NWELL and PWELL, which ain_esd.spice joins to VDD and VSS through the
units' series resistance. PAD is a Metal4 and Metal5 plate over the drains,
and every cross-section that carries a whole discharge holds at least 33 um
of metal width. The level above must land PAD and NWELL along the cell's top
edge and PWELL along its bottom edge (design note "Steering cell layout").

The secondary cell holds RISO, RTS and RSG (series rhigh segments), MSEC and
MSGD in P+ rings, MDET with its n-well ringed on CORE, and the two MIM
capacitors above them, inside its own P+ ring on VSS.

.. image:: plots/pad_steer_layout.png

.. image:: plots/pad_secondary_layout.png

.. image:: plots/clamp_bigfet_layout.png

.. image:: plots/clamp_driver_layout.png

.. image:: plots/clamp_trigger_layout.png

13 Model
========

The model (model/ain_esd_model.py) integrates the HBM network into the rail.
The network's capacitor C_HBM (100 pF) discharges through R_HBM (1500 ohm) and
the edge inductor L into the rail, whose capacitance is the tester stray
(5 pF) plus the IP and its decoupling, C_rail. The BigFET follows
I = K (V_d - V_th)^alpha with the gate at the drain, in series with the bus
resistance R_bus, and below that in saturation on its gate.

.. list-table::
   :header-rows: 1

   * - Equation
     - Quantity
   * - C_HBM dV_c/dt = -I_L
     - HBM capacitor
   * - L dI_L/dt = V_c - R_HBM I_L - V
     - HBM current into the rail
   * - (C_stray + C_rail) dV/dt = I_L - I_clamp
     - rail charge balance
   * - V = V_d + R_bus I_clamp, I_clamp = K (min(g V_d, V_d) - V_th)^alpha
     - clamp branch
   * - dp/dt = 1 / t_on(V), g = G(p)
     - driver turn-on

The model bench (model/model_bench.py, bench model of the sign-off) takes the
parameters from block runs at the corner it is given, on the same netlists as
the other benches. The trigger's time constant enters through the turn-on
runs. It sets the hold, which outlasts the peak by far, so the peak depends
on the turn-on and the BigFET alone. K, V_th and alpha are fitted to a pulsed I-V of the
extracted BigFET, 13 current pulses of 20 ns from 0.3 to 2.7 A with the gate
tied to the drain. R_bus is read from the rail clamp level. C_rail is the rail
capacitance at 100 MHz with the clamp off at 1 V. The turn-on comes from
steps of the rail from 0.6 to 2.4 V into the trigger, driver and BigFET, whose
delay to GATE at 0.9 of the rail sets t_on(V), and the shape G(p) of GATE over
the rail is taken from the 1.8 V step. The parameters of the CI run are below.

.. list-table::
   :header-rows: 1

   * - Corner
     - K (A/V^alpha)
     - V_th (V)
     - alpha
     - Fit error (% rms)
     - C_rail (pF)
     - R_bus (ohm)
   * - tt
     - 1.422
     - 0.703
     - 1.223
     - 1.01
     - 106.4
     - 0.2
   * - ss_cold
     - 1.457
     - 0.794
     - 1.135
     - 1.15
     - 116.7
     - 0.2
   * - ss_hot
     - 1.191
     - 0.754
     - 1.119
     - 0.98
     - 95.9
     - 0.2
   * - ff_hot
     - 1.279
     - 0.601
     - 1.286
     - 0.83
     - 95.9
     - 0.2
   * - ff_cold
     - 1.567
     - 0.645
     - 1.320
     - 0.93
     - 116.9
     - 0.2

One model bench run at tt takes 83 s of CPU time (``signoff sim
signoff/ain_esd.toml model --corner tt -j 1``, signoff's own work included),
most of it in the four hbm_vdd runs on the extracted core. The model itself
takes about 3 s for one zap.

14 Verification
===============

``make check`` runs the tests under tests/ and then ``signoff run`` on
signoff/ain_esd.toml, signoff/clamp_core.toml and signoff/pad_cells.toml. The
CI run that this datasheet quotes (``.ci/run`` on a clean clone of the drawn
pad cells with an empty HOME and CI set, 274 tests passed, 22.4 min wall and
134 CPU-minutes) ended with these lines.

::

    OPEN  spec         32 of 33 items passed, 745 s
    PASS  faults       3 of 3 items passed, 395 s
    SIGNOFF OPEN ain_esd (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS clamp_core: 6 passed; not applicable: lef, rebuilt, goals
    PASS  pex          5 of 5 items passed, 3 s
    PASS  lvs          5 of 5 items passed, 3 s
    PASS  drc          5 of 5 items passed, 14 s
    PASS  spec         2 of 2 items passed, 44 s
    PASS  faults       1 of 1 items passed, 46 s
    SIGNOFF PASS pad_cells: 6 passed; not applicable: lef, rebuilt, goals

The open item is the pending row powered_rail_peak (section 4.4), which
signoff reports as unmet and recorded as out of reach. Five planted faults
are patches that signoff applies to a copy of the project. Each must make its
check fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
     - Figure moved
   * - secondary_gate_on_vss
     - secondary gate wired to VSS in place of its gate node, drawn and
       entered alike, so LVS matches
     - gate_peak
     - CORE 3.480 V at ss_hot, +2 kV, 2 ns (``signoff sim`` of hbm_pad on a
       patched copy, every cell extracted, before the steering straps were
       reworked)
   * - bigfet_half_width
     - BigFET drawn with 325 periods and entered at half width, so LVS matches
     - rail_peak
     - rail 3.038 V at ss_hot, 2 ns (fault run of an earlier CI). The model's
       rail at 2 kV moves from 2.093 to 3.038 V, at 4 kV from 3.280 to
       5.134 V, and K from 1.191 to 0.639 A/V^alpha (model bench on a patched
       copy, ss_hot, before the pad cells were revised)
   * - hold_cap_on_vdd
     - driver's hold capacitor tied to VDD, drawn and entered alike
     - ramp_current
     - BigFET 164.9 mA on the 5 us ramp at ff_hot, sample 3 (fault run of an
       earlier CI)
   * - bigfet_open_strap
     - MID strap of each BigFET row stops one column short
     - lvs (clamp_core)
     - one stray net per row
   * - isolation_resistor_short
     - isolation resistor RISO drawn and entered 1 um long in place of 16 um,
       so LVS matches
     - pad_gate_peak (pad_cells)
     - CORE 2.922 V at ss_hot, +2 kV, 2 ns, and 2.827 V at 10 ns
       (``signoff sim`` of pad_zap on a patched copy, every cell extracted,
       before the steering straps were reworked)

15 Open items
=============

The items below stand in signoff/pending, which CI prints.

.. list-table::
   :header-rows: 1

   * - Item
     - Best figure
     - Reason
   * - powered_rail_peak
     - 2.804 V at ff_hot, header open, 2 ns, against 2.4 V; 2.48 V with the
       best driver attempt (schematic)
     - The driver takes 0.58 to 0.74 ns to bring GATE to the starting rail,
       where the BigFET allows 0.3 ns. The row is marked out of reach with the
       bound and the records of its three best attempts (doc/attempts/).
   * - Stretch row rail_peak_4kv
     - 3.280 V at ss_hot (model), against 3.0 V
     - Not attempted, a BigFET about 1.2 times wider would be needed.
   * - steer_tap_rc
     - none
     - The tap side of the steering units' wiring is carried from the count
       of the drawn cell, since Magic's rc extraction lumps the n-well into
       one node and ties each NMOS bulk to the substrate taps through a
       resistive sheet, and so gives no wiring figure there. The pad side and
       the channel sources carry the rc figures, which read higher than the
       count.
   * - domain_3v3
     - none
     - The sg13_hv clamp of a 3.3 V domain and the anti-parallel diodes
       between ground domains are not built.
   * - steer_channel_share
     - 0.1 % of the discharge at most in the steering channels
     - The channel widths are set by pad_leakage. A wider channel gated only
       in a zap is not built (review X1).
   * - pad_edge_settling
     - CORE settles in 6.5 ns after a 1 ns pad edge in operation, against
       1.5 ns without the capacitor from PAD to SG (scratch deck, schematic)
     - No bench of a fast edge in operation exists, and the capacitor is not
       yet sized to the least that holds CORE (review X2).
   * - steer_stress_high_supply
     - 2.775 V of steering oxide at ss, -20 C, bcs and 1.32 V (make
       crossings), within 2.8 V
     - The powered steering rows run slow process only at 1.08 V, and no row
       holds the n+ diffusion on SG to 2.0 V (review X4).

The figures of this datasheet also rest on three estimates that no simulation
checks: the junction term of each steering unit's series resistance, which is
scaled from the kit's high-current ESD diodes and holds only for drain
stripes of their width and tap spacing, as drawn (design note "Steering
series resistance"), the 0.1 ohm bus resistors (design note "Bus resistance
of the drawn BigFET"), and the current density of the BigFET stripes and vias
and of the steering cell's PAD plate and straps for 150 ns, for which the
kit's documents give no limit (review C9).
