Design failures of the WE loop
==============================

Each entry is a failure met while reworking ``ota_we``, ``range_sel`` and their loop, with its
cause and the fix, or the reason that it is still open. Figures are from the schematic.

Idle compensation nodes had no DC path
  At 70 C the macro had no operating point, and at tt x1000 full scale failed from 60 C. The
  nodes a0 to a3 and c0 to c3 of the idle branches of ``ota_we`` sat between an open switch and
  their capacitor or resistor, with only leakage and the 1e13 ohm shunt to set them. The node
  cl of the gate clamp in ``range_sel`` floated the same way in x1000. Fix: the n1 side of an
  idle branch is switched to vh1, a replica of the n1 level, and the gate side leaks to vh2
  (about the gate at 10 % of full scale) through about 1 Gohm, so the branch keeps its last
  state for milliseconds. The clamp with cl left ``range_sel``. Every range now converges cold
  at 10 % and full scale at tt and fast.

Holding the gate side firmly lost the range's state
  The first hold tied both sides of an idle branch firmly to fixed levels. The change from x1000
  back to x100 then started from the hold level instead of the x100 gate, and settle_back took
  89 us at tt against 50 us. Fix: the weak hold above. settle_back is now 25 us at tt.

Floating nodes in the Gray decoder and the new clamp
  Two series PMOS in a decoder NOR leave their middle node floating when both are off, which
  happens in one decoder for every code. The first version of the new clamp had diode nodes
  that carry no current while the clamp is idle. At 0 C these nodes are held only by
  leakage of about 1e-17 S, and one cold operating point took 21 minutes. Fix: each top PMOS of
  the decoder now feeds two decoders (so its drain always has a conducting path), and the
  clamp's diode node f gets a trickle current of 15 nA that the clamp must exceed before it
  acts.

Limit cycle in x10
  A power-up or a long zero current at x10 with 1 uA ended in a steady 28.5 us oscillation. The
  slew boost steered 2 uA into n1 or na whenever the input was more than about 50 mV off. In
  x10 that current through the 9 Mohm of the PI resistor is an 18 V step, so the boost acted as
  a relay with a huge gain and a slow comparator in the loop. Fix: the boost now grows
  smoothly from zero (a rectifying mirror of the copy currents, 20 to 1) and is capped per
  range by its own source leg (0.5 uA, 40 nA, 0.5 uA and 2 uA). In x10 the 40 nA moves the gate
  by 0.4 V through R1. A power-up at x10 with 1 uA now settles to 100.1 nA with 0.2 mV of
  ripple on GIN at tt.

WE held low
  With WE near 0 V the first stage cannot pull the gate down, because n1 cannot rise above cs
  and cs follows WE down. Below about 0.75 V on n1 the second stage cannot sink the 16 uA of its
  source. The old boost escaped only by raising cs with its 2 uA. Fix: a detector on the WE input
  (MN27) pulls OUT down through MN28 below about 0.6 V and turns the floor clamp off meanwhile.

Boost mirrors slammed n1 and na at power-up
  The first smooth boost fed its mirrors from VDD. Its gate nodes start at 0 V, so both mirrors
  conducted fully while the supply ramped, n1 and na went to the rail and the x1000 loop sat on
  the floor with WE at RE. Fix: both mirrors take their current from the capped boost source.

Gate clamp let the integrator wind up
  At zero current in x1 the floor of the old clamp sank 3 to 8 nA and held the gate while the
  first stage and its capacitor wound up behind it. Fix: the floor clamp moved into ``ota_we``
  and acts on na, so the first stage itself holds OUT at the floor and the selected capacitor
  keeps its charge. The floor is a replica of the x1 input at about 0.1 nA. A DC sweep of the
  sensor current from 100 nA to zero in x1 (Rct 100 Mohm) now leaves 0.28 mV of cell error at tt
  and 0.33 mV at fast. The recover bench still misses its own 1000 us targets (1799 us and
  2409 us at tt), because the 1 uA to 100 nA step before the zero-current phase leaves the cell
  about 57 mV off, and only the sensor current can bring it back, since the mirror only sinks.

Ceiling clamp broke a cold operating point (removed)
  A ceiling clamp of the same kind, one VSG below VDD, made the cold operating point of x10 at
  full scale fall back to a transient one at the slow corner. Without it, or without the low-WE
  release, the point converges. The ceiling was removed, since it only acted near the output
  stage's own limit and a 3 uA over-range in x1 is regulated without it. Above about three times
  full scale the output saturates and the integrator can still wind up (open).

Phase margin at the fast corner
  With 1 nF at 10 % of full scale the WE loop had 35 degrees in x1 and 44 degrees in x100 at the
  fast corner (52 and 53 degrees at tt). The kit's resistors run about 10 % low at 70 C and lower
  again at bcs, which lowers the proportional gain and raises the PI zero together. Fix: R0 from
  4 to 7 Mohm and R2 from 790 kohm to 1.3 Mohm, which gave 55 and 52 degrees in a run of those
  two cases. The larger R0 adds noise at the gate in x1, where the noise stretch row was already
  unmet.

Release and floor clamp fought in the quiescent state
  The iq bench has no Faradaic path, so its operating point has WE at 0 V. There the release
  pulled OUT down while the floor clamp drove na, and the supply current was 151 uA. Fix: the
  release flag pulls the floor reference down (MN89). The operating point now draws 88.7 uA.

Offset of the WE amplifier
  vcell_sigma was 4.6 mV against 3.0 mV. The 1 um x 8 um loads of the first stage gave about
  3.5 mV alone. Fix: an 8 um x 10 um pair and loads of W/L 0.032 in six segments (70 um2). See
  the WE amplifier offset page.

Timestep too small at IBIAS (open)
  Power-up transients stop with a timestep too small named at IBIAS. With ngspice's debug
  output the solution vector is NaN at that point, and IBIAS is only the first free node that
  is checked. The failure needs a large step (0.2 to 0.5 us) while the supply is near 1 V. It
  appears with gear and with trapezoidal integration, with ideal resistors and capacitors in
  place of the kit's, and with shunts from 1e9 to 1e13 ohm, and it disappears when any one of
  several unrelated groups of ``ota_we`` is removed. A search that removed devices one group at
  a time ended at 28 devices spread over the whole amplifier, so no single device was found.
  With a maximum step of 50 ns every power-up we ran completes. The recover bench, which
  stopped the same way before, now runs to the end at tt.

Shunt resistance still needed at 0 C
  Without the 1e13 ohm shunt the cold operating point at the slow corner took 35 minutes, and
  one with the final circuit was stopped after 10 minutes. The series nodes of the idle ranges'
  mirror stacks are held only by leakage there, and ``mirror_array`` is outside this work. The
  shunt stays, with its reason written beside it.
