Design failures
===============

Each entry is a failure met while designing, with its cause and the fix, or the reason that it
is still open.

First circuit
-------------

Whole-circuit operating point fell back to a transient operating point
  The first assembly of the macro ran the transfer bench with every operating point failing
  gmin and source stepping, so ngspice fell back to a transient operating point and the three
  nested loops (control, WE, regulated cascode) had not settled when it stopped. The errors read
  up to thousands of percent and each point took about 40 s. Cause: a cold Newton start on three
  nested high-gain loops, with one of them (x10, see below) trapped. Fix: the transfer bench
  sweeps Rct in a DC sweep for each range, from full scale (which converges cold) down to 10 %,
  so every point starts from its converged neighbour. Each range now takes seconds and the
  errors are in the thousandths of a percent.

A zero-ohm Rce stopped the operating point of the loop benches
  The loop grids wrote Rce = 0 as a zero-ohm resistor, which ngspice turns into a near-short
  that made the operating point fail in cases that converge with any finite value. Fix: the
  grids use 1 milliohm for Rce = 0, which changes no loop figure.

Cold operating point of x10 at 10 % of full scale does not converge (closed)
  At x10 with 1 uA (also 0.5 and 1.2 uA) at tt, slow and fast, Newton, gmin stepping and source
  stepping all fail, and the default transient operating point (10 us) ends unsettled with WE
  near 1.83 V and GIN at the clamp, so the cell current reads 24 times too high. Cause, as far as
  it was followed: the first stage of ``ota_we`` runs on 15 nA in x10, and while gmin is large
  its slew-boost comparator is overwhelmed and fires the boost the wrong way, and the stepping
  never leaves that branch. The DC sweep reaches the same point without trouble, and a
  supply-ramped transient of 1 ms lands within 1.4 % of the right current, so the circuit itself
  powers up into the right state. Tried without success: nodesets on WE, GIN and the first stage,
  gmin stepping off, a final gmin of 1e-15, twice the x10 tail current, an operating point right
  after a converged DC sweep (ngspice starts every operating point cold), and a 4 ms ramped
  transient operating point (6 minutes, 45 % off). A 1:1 boost comparator converges but leaves
  a 5e-4 offset in the ratio and was not taken. Closed by the WE amplifier rework below (the
  boost grows smoothly and is capped per range, and the idle nodes are held): the loop benches
  now measure x10 and x100 at 10 % at every corner, for example 70.4 degrees for x10 at 10 % with
  1 nF at tt (``signoff sim signoff/kuras.toml pm_we --corner tt``, schematic blocks with the
  merged extracted mirror).

Zero sensor current in x1 has no cold operating point
  The recover bench first started at zero current in x1, and its operating point failed in the
  same way. Fix: the bench starts at 100 nA and steps to zero at 0.5 ms, then holds zero for
  2 ms before the zero-to-100 nA step, which is the case it measures.

The operating-point check rejected good Monte Carlo samples
  The first check called an operating point failed when the cell current was more than 1 % off
  its nominal value. A mismatch sample with a 7 mV cell-potential offset moves the current by
  1.4 %, so a quarter of the samples were thrown out although they had converged. Fix: the check
  now looks for what an unsettled transient operating point leaves behind, a cell potential more
  than 50 mV off its setting or more than 1 % of the cell current flowing in Cdl.

Cold operating points fail at 70 C (closed)
  At 70 C the cold operating point of the macro fails even where it converges at 27 C, at x1
  with 1 uA and at x1000 full scale. This stops every bench at the fast corner (ff, 3.6 V, 70 C)
  except the transients that settle from their own start, and the lowcur row at 70 C. The lowcur
  bench first printed an error of about -50 % there, read from an unsettled transient operating
  point with the cell potential 0.47 V off. The operating-point check now reports it, and the
  bench reaches 10 nA by a sweep of Rct from 1 uA, which works at 27 C (-0.011 %). The cause at
  70 C has not been found yet. At tt and x1000 full scale the cold operating point converges at
  27 and 45 C and fails at 60 C (``signoff sim`` of a one-point deck, schematic). There the
  transient fallback ends with VCAS at 0.92 V and X at 0.31 V against WE at 1.46 V, so the
  regulated cascode is the first place to look. That state still passes the benches' own
  operating-point check (cell potential 7 mV off, 0.3 % of the current in Cdl), so the check must
  also hold X to WE. In the CI run, signoff's note on a transient fallback named only the iq
  bench. Cause, found in the rework below: the idle compensation nodes of ``ota_we`` had no DC
  path. The check now holds X to WE within 50 mV, and the fast corner runs every bench (transfer
  0.035 % at fast, ``signoff sim signoff/kuras.toml transfer --corner fast``).

The gate clamp does not stop the wind-up in x1 (partly fixed, open)
  The recover bench (CI run of 2026-12-22, schematic) shows the R4 case still failing. With zero
  sensor current in x1, GIN sits on the clamp's floor near 0.64 V, where the x1 mirror still
  sinks 3 nA (slow) to 8 nA (tt), so the cell potential drifts 61 to 78 mV above 0.5 V. After
  the step to 100 nA the gate stays on the floor for about 1.7 ms, because the WE amplifier's
  first stage and its compensation capacitor have wound up behind the clamp, and the output is
  within 5 % only after 1948 us at slow (2870 us after the release of the 3 uA over-range). At tt
  and fast the transient stops 0.3 ms and 1.1 ms after the release with a timestep too small at
  IBIAS. After the release the gate undershoots below the clamp, to 0.29 V at tt and 0.26 V at
  slow. Not fixed yet. The floor
  must sit below the x1 device's threshold, and the clamp must act on the first stage as well,
  so that the integrator cannot wind up behind it. The rework below moved the clamp onto the
  first stage with a floor of about 0.1 nA, and the cell error at zero current is now 0.32 mV
  (row ``vcell_zero``). Recovery still misses our own targets: 1449 us from zero to 100 nA and
  2625 us after the over-range release at tt (``signoff sim signoff/kuras.toml recover --corner
  tt``). The step from 1 uA to 100 nA before the zero phase leaves the cell about 57 mV off, and
  only the sensor current can bring it back, because the mirror only sinks.

Zero-current operating point of the iq bench (closed)
  The iq bench has no sensor current, and its cold operating point converges only by ngspice's
  transient fallback, which signoff reports. The 200 us transient that follows gives 86.9 uA at
  tt, but a slow node may not have settled by then. The bench should reach zero current from a
  converged start, as the recover bench does. It now does: the op at 1 uA converges, the
  sensor current ramps to zero and the transient runs to its end, giving 87.9 uA at tt
  (``signoff sim signoff/kuras.toml iq --corner tt``).

Newton converged to a non-physical point in the control amplifier alone
  A scratch follower of ``ota_ctrl`` (30 mismatch samples at ss, 3.0 V, 0 C, no shunt
  resistance) gave one sample 892 mV off. Its operating point had node X at -584 V and the tail
  at -0.78 V, and a transient from the same circuit settled at 0.9 mV. Newton had accepted a
  point far outside the devices' range, where the models carry almost no current. With the
  1e13 ohm shunt that the macro's benches use, the same sample converges to the right point, so
  the offset run keeps it (``make offset-ctrl``).

Benches
-------

Every figure here is from the schematic at tt, from ``signoff sim signoff/kuras.toml BENCH --corner
tt`` unless another command is named.

Power-up stops with a timestep too small at VWE_SET (cause open)
  The startup bench ramps VDD, VDDD, IBIAS and the range bits from 0 in 20 us. x1 at full scale
  and 10 %, x100 at full scale and x1000 at full scale reach their op within the run, but the
  transients of x10 at full scale (at 34 us), x10 at 10 % (8 us), x10 at 10 % with the cell opened
  (305 us) and x100 at 10 % (30 us) stop with a timestep too small at node VWE_SET. The bench
  reports them as ``tranfail``. This looks like the same fault as the stops at IBIAS in the recover
  bench and is left to the circuit. The bench must not be eased round it. At slow only x1 and
  x1000 at full scale come through. There x1 at 10 % stays on the clamp floor after the ramp (GIN
  0.655 V, IOUT 3.6 nA against 100 nA) while ngspice takes 10 ns steps, so the point cap stops it
  at 74 us.

  A second fault was in the bench: every source had a DC value beside its ramp, and ngspice
  takes the DC value for the transient's first point, so each run started powered, dropped its
  supplies to zero at once and ramped them up again. The bench now sets the DC values of VDD,
  VDDD, IBIAS and the range bits to zero before each transient. The true power-up stopped the
  same way (x10 at full scale at 8.0 us, x1000 at 10 % at 8.5 us, tt), also with ngspice's KLU
  solver in place of its sparse one (x1 at full scale at 6.3 us). The ramp of VDD is now written
  as 400 pieces of 50 ns, the same waveform, so that the step stays at 50 ns or below while the
  supply comes up; x10 at full scale then runs to its end with the sparse solver. Which device
  or node turns the solution into NaN is still not found.

x1000 at 10 % oscillates after power-up (open)
  A 0.3 ms power-up of x1000 at 100 uA (Rs 100 ohm, Cdl 100 pF, scratch run of the startup deck)
  ends in a steady oscillation with a period of about 3 us. GIN swings from 0.74 to 1.09 V, IOUT
  from 39 to 203 nA against 100 nA, WE wanders between 1.13 and 1.49 V, and X stays near 1.47 V,
  so the regulated cascode no longer follows WE. The converged op of the same case has a WE-loop
  margin of 70 to 115 degrees (pm_we grid at tt), so this is a second attractor beside the right
  state, like the x10 limit cycle of design review D4. Its 10 ns steps made one case of the startup
  bench run for over 20 minutes, so the bench now stops every transient after 3000 points a
  millisecond (a healthy case takes under 1500) and reports it as ``tranfail``. Still open.

Zero current in x1 has no reachable DC solution (closed)
  The zero bench sweeps the x1 sensor current from 1 uA to zero beside Rct 100 Mohm. Down to 5 nA
  of sensor current the cell potential stays within 0.6 mV of its setting, but the point at zero
  jumps to an unsettled solution (cell potential 0.47 V below its setting, 2.47 uA into WE against
  0.3 nA in Rct), with steps of 50 nA or 5 nA alike. The op check reports ``opfail``, so row
  ``vcell_zero`` is not measured until the WE loop has a DC state at zero current. Closed by the
  clamp on the first stage (WE loop rework below): the sweep reaches zero with 0.32 mV of cell
  error at tt and 0.31 mV at slow (``signoff sim signoff/kuras.toml zero``).

Idle current from a converged start stops at IBIAS (closed)
  The iq bench now starts from a converged op at 1 uA in x1 and takes the sensor current to zero.
  The transient stops with a timestep too small at node IBIAS 35 us after a 1 ns step to zero,
  and 56 us after a 20 us ramp. Row ``iq`` is therefore not measured until the circuit is fixed.
  The earlier figure of 86.9 uA came from ngspice's transient fallback and is not kept. With the
  reworked WE amplifier the transient runs to its end (87.9 uA at tt).

The op check let a case without an op through to its AC runs
  In the loop grid at tt an op of x100 at 10 % aborted, so its vectors were missing, the check
  failed with an error and ``drift`` kept the value of an older plot. The case went on to its AC
  runs and printed a phase margin taken from a transient fallback. Fix: every flag of the check
  starts at 1, so a missing vector leaves it set, and each deck destroys older plots before a new
  analysis, so that no stale vector can stand in.

Loop grid grew to 6 GB
  One ngspice run of the 50 pm_ctrl cases kept every op and AC plot in memory and reached 6 GB.
  Each case now destroys the older plots and saves only the vectors that are measured.

Cold op with a large EMF in the cell
  Stepping the transfer sweep with an EMF from -4.5 V to 0 doubled the time of the cold op at full
  scale (about 7 s against 3.5 s). The EMF now steps from 0 to 0.45 V, so the cold start is the
  plain Rct case and only the sweep sees the EMF.

A failed first point made every DC sweep point fail
  In mismatch sample 17 at tt the cold op of x1 at full scale fails. The transfer sweep then
  carried on from the failed point, every further point failed its gmin and source stepping
  again, and the sample took about 20 minutes against about 50 s for a good one. Fix: each sweep
  pauses after its first point (``stop after 1``), is checked, and resumes only when that point is
  settled. The same holds in ratio, lowcur, zero and startup.

Reloading the circuit for every cold op
  About 6 s of each reload goes into subcircuit expansion and parsing, so we tried ``alter`` in
  place of ``alterparam`` and ``reset``. The next op then starts from the last case's solution and
  took about 8 s against 3.5 s cold, so the benches keep the reload.

WE loop rework
--------------

Each entry is a failure met while reworking ``ota_we``, ``range_sel`` and their loop. Figures
are from the schematic blocks with the merged extracted mirror.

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
  the section "WE amplifier offset" of the offset budget page.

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

Corners and mismatch
--------------------

Figures are from ``signoff sim signoff/kuras.toml BENCH --corner CORNER``: schematic blocks with
the merged extracted mirror.

The x1 WE loop rang near 2 MHz with no Cdl
  With Rs 100 ohm, Cdl 0 and 1 uA in x1, pm_we read -58.9 degrees at tt. The loop gain stays
  near 9 from 1 to 100 kHz (the proportional gain of the 8 Mohm PI resistor times the mirror's
  gm and the 500 kohm cell), crosses at 500 kHz with 62 degrees, and then rises above one again
  near 2 MHz, where the first-stage output n1 and the gate resonate through the long R0 and its
  distributed capacitance (GIN 35 times the probe's voltage at 1.9 MHz). 5 fF across R0, as
  across R1 in x10, removes the second crossing (peak 0.49), but at slow the plateau rises to 13
  and the margin fell to 31 degrees, while a smaller R0 (6 Mohm) that mended slow took the case
  with 1 nF at 10 % at fast to 38 degrees. Both depend on R0: the plateau on R0, the 1 nF case on
  R0 squared times C0. Fix: R0 6 Mohm and C0 130 pF (four 147 um units) keep R0 squared times
  C0 and lower the plateau by a quarter, with the 5 fF kept. pm_we now reads 61.3, 49.3 and 53.4
  degrees at tt, slow and fast over the bench's cases. The larger C0 costs 46,000 um2 of MIM;
  the smaller R0 brought the noise at 100 nA in x1 from 63.8 to 37.1 pA at tt.

Cold operating points took most of the run time
  A cold op of the whole macro needs ngspice's dynamic gmin stepping, about 1,950 Newton
  iterations and 15 to 20 s, and every bench case, corner and mismatch sample starts with one (an
  AC analysis repeats it). Fix: ``make nodesets`` runs a cold op of each range at each corner
  from benches/nodeset.sp, checks it as the benches do, and writes nodesets whose values follow
  the range bits and the supply (kuras/nodesets.py). Newton still finds and the bench still
  checks every op. A cold op then takes about 2.6 s, and the transfer bench 24 s against 89 s.
  Two first tries failed: nodesets on the macro's inner nodes alone still needed gmin stepping
  until the fixture nodes (WE, RE, CE, the set points and IBIAS) had theirs, and nodesets from
  tt fell back to gmin stepping at slow (pm_we at slow took 750 s against 187 s at tt), so each
  corner has its own values.

Nodesets would steer the power-up
  With the nodesets in the startup bench, the first point of a power-up (supplies at zero) fell
  into gmin stepping. The startup bench has none, and its reference ops start cold.

x1 at 10 % oscillates after power-up (closed)
  In the power-up run of x1 at 100 nA (tt and slow, signoff run of commit 6fca348) GIN jumped
  to the rail 15 us after the supply ramp and then swung between 0.3 and 3.3 V with a period of
  about 3.5 us, while VCAS was still rising and X sat well below WE, until the point cap stopped
  the run. The x1 boost source was 0.5 uA, which through the 6 Mohm of R0 is a 3 V step on the
  gate, so the boost acted as a relay, as the 2 uA boost had done in x10. First fix: the x1 boost
  leg is 60 nA (0.4 V through R0, as in x10). The same run of that case then ends 0.21 % from its
  op with 0.18 mV of ripple (tt, one-off run of the startup deck for x1 alone), and at fast
  0.005 %. At slow it still oscillated (GIN 2.6 V peak to peak from 48 us), and so did x10 at
  10 % when the cell is connected at 0.3 ms (``make startup-corners`` on commit 92dc2f6, a
  target since dropped, when CI took the bench to every corner). The cause of that was the
  floor clamp, in the next entry.

Floor clamp relaxed at the slow corner (closed)
  Scratch runs of the power-up of x1 at 100 nA at slow, with the amplifier's nodes saved, showed
  f, na and n1 moving with GIN while WE sat below its setting: OUT reached the floor, the floor
  device MN82 pulled f down, MP83 drove na, MN2 pulled that current from n1, and through the
  selected PI resistor it lifted OUT by the current times R0, up to the rail. The clamp's own
  loop thus had a gain of gm(MN82) R0, 10 to 50, flat up to the poles of na and of the second
  stage, and it relaxed with a period of 0.6 to 4 us. x10 at 10 % did the same while the loop
  pulled WE back up after the cell was connected. Three tries on that case in scratch runs: MP82
  to MP83 at 20 to 1 (the loop gain stays, since MN82 then carries 20 times the current; the
  swing fell to 0.25 V but went on), 10 pF on f (the clamp engaged late, and the charge left on
  f kicked GIN to the rail for 6 us and pulled WE down to 1.0 V), and 1 pF across R0 (the clamp
  settled, but pm_we of x1 with no Cdl fell to 14 degrees at tt and 8 at slow, since the
  proportional path was gone above 26 kHz). Fix: 1 Mohm in the source of MN82, which holds its
  transconductance near 1 uS and the clamp loop's gain near 6 or below. The floor drops by about
  0.2 V while the clamp holds a fully switched first stage, where the x1 input carries well under
  a picoampere. With the fix (``signoff sim signoff/kuras.toml startup --corner slow --at only=1``
  and ``only=10``, schematic blocks with the merged extracted mirror) x1 at 10 % ends 0.58 % from
  its op and x10 at 10 % connected late 8.1 %, both without ripple of the clamp and still
  approaching their op (next entry). vcell_zero (0.31 to 0.39 mV at the three corners), pm_we at
  slow (49.2 degrees), iq at tt (86.5 uA) and recover at tt (1531 and 2599 us) moved by less
  than 2 %. One figure got worse (CI run of commit 16be0e8): at fast the release from the 3 uA
  over-range in the recover bench leaves the cell potential 277 mV high, and the output is not
  within 5 % by the end of the bench's 3 ms window, against 2930 us before. It is a stretch row
  that was already unmet, and stands in the pending list with the others of that bench.

x1 and x10 approach their power-up op slowly (closed: the runs were too short)
  After the power-up at full scale x1 still read 2.9 % and x10 6.1 % below the op at the end of
  their 2 ms and 1 ms runs (tt); x100 and x1000 were within 0.001 %. In x1 GIN creeps with a time
  constant near 0.8 ms at tt, which is R0 C0 (6 Mohm, 130 pF), the PI zero's doublet: the
  integrating capacitor starts empty at power-up, the proportional path first carries the whole
  gate voltage with WE 40 to 70 mV above its setting, and the capacitor takes over with about R0
  C0. In x10 the first stage's 15 nA tail slews the 22 pF C1 at about 0.8 V/ms while WE sits 20 to
  75 mV above its setting. Neither is a second state: scratch runs of the startup deck at slow
  reached the op within 1 % after 3.3 ms (x1) and 1.6 ms (x10). The bench had set the run length
  from an older estimate of the x1 time constant (0.3 ms) made before R0 and C0 took their present
  values. Fix: the runs last 5 ms in x1 and 3 ms in x10 (1 ms in x100 and x1000), and the bench
  prints for every case the time from which the output stays within 1 % of the op. At the three
  corners the worst is 3.5 ms, x1 at full scale at slow, and every case ends within 0.46 % of its op
  (``signoff sim signoff/kuras.toml startup --corner tt,slow,fast``). Making the approach itself
  faster needs a PI zero nearer the crossover or a first stage with a wider linear range, which
  the margin at 1 nF and the offset budget do not allow as the loop is built now.

Benches saved every node
  The settle and range-select benches saved all vectors of the macro with the per-finger mirror
  in memory. They now save the vectors they measure, settle steps at 50 ns instead of 20 ns, and
  recover at 2 us instead of 1 us. settle took 139 s against 365 s at tt with the same figures
  (15.8 us and 2.2 us); recover 132 s against 257 s (1449 us and 2625 us).

Mirror layout
-------------

An unbounded bench servo found a gate at 100 kV
  The first mirror bench drove the range's gate from WE through a plain voltage-controlled
  source with a gain of 10,000. Newton settled on a solution with the gate at 111 kV and WE at
  12.6 V, and the bench printed an error of -99.98 % in every sample. Fix: the servo swings
  within the supply through a tanh, so the only solution left is the one with WE at 1.45 V.

Finger positions off the 5 nm grid failed DRC
  The first GDS had 12 gate contacts of 0.165 um (read by the deck as contact bars, CntB.a1) and
  26 Metal1 stubs of 0.155 um (M1.a). Cause: the dummy fill and the block offsets were placed
  at computed positions off the grid, and each edge was rounded on its own. Fix: every island
  and the block offsets are snapped to the grid before drawing, and gate contacts are placed from
  a snapped centre.

The layout fault was refused by its own build
  The first fault entry rebuilt the copy with ``make layout``, whose step runs ``signoff
  extract``. That command matches the layout to the schematic first, so the planted slip
  stopped the build, and a failed build is no catch. Fix: the fault rebuilds with ``make gds``,
  which draws the GDS alone and removes the merged netlist, and the lvs check then fails as it
  should.

The mirror bench did not use the supply
  signoff refuses a row whose corners set a supply that the deck never reads. The mirror has no
  supply pin. Fix: the bench servo, which stands in for ``ota_we``, swings between 0 and the
  corner's supply as the amplifier does.

Operating point of the per-finger extraction took 100 s a sample
  On the per-finger netlist (5,154 fingers and 1,911 capacitors) Newton failed from a cold start
  and gmin stepping took about 100 s for each sample. Fix: a nodeset on the servo node and WE
  lets Newton converge directly in about 33 s, and the figure moves by 0.00005 %.

Controller and mixed-signal bench
---------------------------------

The shim between ngspice and Icarus reported time reversals
  The first run of the mixed-signal bench printed "time reversal in Icarus Shim VPI" when the
  analog solver backed up by a fraction of a microsecond after Icarus had advanced, and signoff
  voids a run with an ngspice error. The shim reports a backup only when it exceeds one time
  unit of the design, which was 1 ps. Fix: the RTL has no timescale of its own and the bench's
  wrapper sets 1 us, longer than any analog step of the bench.

A change from x10 to x1 at 10 nA had no operating point at the fast corner
  A cold op of x10 at 10 nA does not converge at 70 C. The settle_all bench now approaches that
  state by a sweep of Rct from 10 % of the source range's full scale, and the transient starts
  from the sweep's last point. The state itself is not the set cell potential: x10 at 70 C cannot
  sink less than about 14 nA, so the cell sits 59 mV high at 10 nA. That is what a real change
  starts from, so the record keeps it (column cell_offset_before_mv), and it sets the x1 count.

The testbench's reset jumps read above DOWN in x1000
  With the power-up record the x1000 start-up count fell from the provisional 150 samples to 11,
  and the Icarus bench then failed 149 words after its resets in x10 at 5 uA and in x1 at 0.5 uA.
  The behavioural macro let the output leave its old value with the 1/I approach of the
  settling record, far below the record's current. Transistor runs of the same jumps (scratch
  copies of the settle_all deck at fast and slow) put the output below the x1000 DOWN code within
  6 us, because the range switch cuts the old output path. Fix: the testbench's reset jumps
  follow the record's time without the 1/I stretch.

Mixed-signal bench missed its row at the fast corner (closed)
  At fast the worst valid word was 27.4 % off (slow 0.90 %, tt 0.27 %). The bench's sensor was
  an ideal current source across an Rct of 100 Mohm, which is not the Randles cell of the
  specification: nothing limits its current when the cell potential leaves 0.5 V. Its first
  operating point, with the supplies at zero, put WE at 10 V and the cell at -10 V, and x1 then
  needed about 8 ms to bring Cdl back (scratch run at fast, x1 held, 0.5 uA, Cdl 1 nF); the same
  power-up with the current set by Rct is within 2 % after 1 ms. In the over-range of x100 at
  500 uA the source drove WE to 8 V, and from there x1000 fell into the limit cycle of the next
  entry. Fix: the sensor current is set by the conductance of the faradaic branch, stepped in
  time, so that the cell is a Randles cell at every instant.

  The first run with it still missed at fast (22.6 %), for a fault of the measurement: each word
  was compared with the sensor current at the falling clock edge at which it was logged, half a
  clock after the rising edge at which its ADC code was taken. The word of the edge that changes
  the range carries the last code of the old range, and in those 5 us the cell, released by the
  new range, went from 9.7 to 13.2 uA. Fix: the bench's wrapper logs the time of the sampling
  edge with each word, and each word is judged at that edge (test: a sensor 10 % higher at the
  sampling edges than at the logging ones). Result: 0.023 % at tt, 0.083 % at slow and 1.19 %
  at fast (``signoff sim signoff/kuras.toml mixed`` at each corner); the worst word is the one
  taken at the change from x10 to x100.

Limit cycle in x1000 after WE was driven far above the supply (open; not met with a Randles cell)
  With the ideal current source of the entry above, x100 at 50 uA, a step to 500 uA and the
  change to x1000 50 us later (scratch run at fast, Rs 100 ohm, Cdl 1 nF) left the loops in an
  oscillation of about 8 us with WE between 1.29 and 1.59 V and the output between 0.40 and
  0.62 uA, for the 540 us that the run lasted after the change. x1000 started from its op at
  500 uA stays steady, so the steady state and the cycle coexist. Cause: the slew boost, 2 uA in
  x1000, again acts as a relay (see "Limit cycle in x10"). Once WE is more than about 50 mV off,
  the boost moves the gate at about 0.2 V/us, the difference between mirror and sensor current
  builds up on Cdl, and the detector, which runs on the nanoamp currents of the input copies,
  turns the boost round a few microseconds late, so that the swing overshoots into the opposite
  boost. Tests (scratch runs at fast): with the x1000 boost leg cut to about 30 nA the same run
  settles within 250 us; with the leg halved the cycle stays. With the sensor current set by
  Rct, x1000 settles without a cycle after that over-range (within 1 % about 40 us after the
  change), after a step from 50 uA to 1 mA, after a 2 mA over-range released to 500 uA, and
  after a step from 500 uA to 50 uA. The cycle needs WE driven about 6 V above its setting,
  which a sensor does not do; a faster detector or a boost that grows with the error would
  remove it, and neither was tried.

The x1 start-up count did not cover Cdl 1 nF
  The start-up counts came from the startup bench, whose cell has Cdl 100 pF. With Cdl 1 nF, the
  largest of the specification, x1 at 100 nA rings after a power-up with a period of about 4 ms
  at fast and was still 1 % low at the end of the bench's 5 ms run, while the x1 count of 522
  samples allowed 5.22 ms. Fix: ``make startup-record`` also runs the same bench body with Cdl
  1 nF (bench ``startup_cdl``) for twice as long, and the counts take the worst of both. x1 at
  100 nA is within 1 % after 5397 us at fast, so the x1 count is now 810 samples (8.10 ms); the
  x1000 count stays at 11 samples, since x1000 with Cdl 1 nF is within 1 % after at most 67 us
  against 69 us with 100 pF. The mixed-signal bench's x1 stage was lengthened to match.

Supply rejection from VDD missed our own targets (closed)
  The cell potential moves 25 to 28 mV per volt of VDD at 1 kHz, against our 10 mV/V. The cell's
  RE end follows VDD with a slope of 20 dB a decade from about 10 Hz, and WE much less, so the
  control amplifier is the path. Its PMOS output device sources CE from VDD, and above the first
  stage's pole the Miller capacitor holds its gate to CE instead of to VDD. Compensation through
  a cascode node of the first stage would tie the gate to VDD up to higher frequencies. Not tried.
  The control amplifier's front end reworked for noise (third noise attempt below) raised gm of
  its pair about ten times with the same Miller capacitor, and the loop gain that follows holds
  the cell: 3.2 to 3.4 mV/V at 1 kHz and 26 to 71 mV/V at 100 kHz (psrr at tt, slow and fast),
  within every psrr row.

Low-current loop and noise
--------------------------

Each entry is a failure met while reworking the x1 loop of ``ota_we`` for the lowest decade of
current and for noise, with the control amplifier's front end. Figures are from the schematic
blocks with the merged extracted mirror, from ``signoff sim`` runs of single benches.

x1 margin below 10 % of full scale (closed)
  With x1 at 1 and 3 % of full scale in the pm_we list, the margin with Cdl 1 nF at fast was
  28.0 degrees at 10 nA and 40.2 at 30 nA (Rs 100 ohm, the 10 kohm end within a degree). Cause:
  the PI zero of x1 sits near 300 Hz while the loop crosses over at 158 Hz at 10 nA, because gm of
  the input device falls with the current, so the loop is still a double integrator there.
  First try: R0 split into two halves of 6 Mohm with a 3.2 pF lag capacitor across the added
  half, so that the proportional gain doubles below about 10 kHz and falls back to R0 alone
  above. 10 nA then had 50.8 degrees at fast, but the case with no Cdl at full scale fell from
  49.3 to 39.3 degrees at slow, because its crossover near 250 kHz still saw part of the added
  gain. Fix: 10 pF, later 20 pF, from WE to VSS inside ``ota_we``, which holds the crossover with
  no Cdl down (65.0 degrees at slow in that case with 10 pF) while the Cdl cases barely notice it.

Noise at 100 nA in x1, first attempt: the PI resistor
  R0 split with the lag capacitor above (12 Mohm below the lag) took noise_in from 37.1 to
  35.7 pA at tt. R0 and R5 together fell from 5.5 to 3.9 pA and the second stage from 5.9 to
  3.0 pA, because the higher gain below the lag holds the gate's noise down, but the first stage
  of ``ota_we`` (26.5 pA) and ``ota_ctrl`` (21.9 pA) were untouched. This confirmed the review's
  diagnosis that R0 is not the main source.

Noise, second attempt: the x1 first stage of ota_we
  A larger first-stage current moves gm of the integrator with it, and with the PI as it was,
  the same loop would have needed C0 to grow as fast as gm. The x1 tail went from 240 nA to
  1.92 uA (480 nA in each input device), the four input devices from 8 to 64 um in 8 fingers
  (flicker), R0 and R5 to 3 and 3 Mohm with a 6.4 pF lag capacitor, and the WE capacitor to 20 pF,
  which lets the proportional gain above the lag be three times higher. noise_in became 24.8,
  23.9 and 26.5 pA at tt, slow and fast, with ``ota_we`` at 9.3 pA (input devices 7.7, loads 5.2)
  and ``ota_ctrl`` at 21.7 pA, now the largest part. pm_we stayed met (53.5 degrees at slow with
  no Cdl at full scale, 62.4 at fast at 10 nA). C0 then went from four units to three (97 pF,
  21,600 um2 less MIM) with R5 at 5 Mohm and the lag capacitor at 3.8 pF, which kept the noise
  (24.8 pA at tt) and every x1 case above 52 degrees. Two units (65 pF) left the x1 cases at 49.0
  degrees at slow and 50.8 with Cdl 100 pF at 10 nA, too little margin for the grid.

Noise, third attempt: the control amplifier's front end
  The pair of ``ota_ctrl`` went from four 4 um by 10 um segments at 1 uA a side (gm/ID 4.3) to
  two 100 um by 10 um segments at 3 uA a side (gm/ID 13, 2,000 um2 for flicker), its loads to
  30 um by 20 um, and its tail to 6 uA, with the Miller capacitor kept at 20 pF. Its share fell
  from 22.5 to 5.3 pA at tt (5.8 at fast), and with the reworked ``ota_we`` noise_in became 13.1,
  12.6 and 13.9 pA at tt, slow and fast, within the stretch row's 15 pA. Three trials on the way
  failed. With R1 kept near 88 kohm, gm1 R1 reached 0.77 and the loop gain levelled off near one
  above the zero and crossed again at 71 MHz (x1000 at full scale). With a 200 um wide single
  segment pair the loop gain rose again above 10 MHz, probably fed forward by the pair's overlap
  capacitance, and the gain margin was 1.9 dB. The fix sizes R1 from 1/gm1 (13 kohm, gm1 R1
  near 0.5) and uses the same area at half the width in two segments. pm_ctrl is 61.7 to 81.7
  degrees, the control loop now crossing near 320 kHz.

The faster control loop took the x1000 WE margin to 45.6 degrees (closed)
  With the new control amplifier, x1000 at 10 % with Cdl 1 nF read 45.6 degrees at fast (51.5
  before, 55.9 before the x1 rework), and the x100 to x1000 change settled in 22.4 us at fast
  against 13.9 us. The x1000 PI zero sat near the crossover (about 30 kHz). Fix: the x1000
  capacitor from 8.8 to 13.4 pF, which moves the zero to about 330 krad/s with the same
  proportional gain: 58.2 degrees at fast, and the change settles in 18.1, 22.6 and 14.2 us at tt,
  slow and fast.

Width term of the mirror model (closed)
  The model's drawn-width term took the VT segment factor and left out the input side, about 12 %
  too high for x100 at full scale against a 400-sample run of the mirror alone. A narrower
  segment acts as a longer one wherever it sits, so each of n segments carries 1/n of the width
  sensitivity, and the input's instances add their own term. The x10 gap of 25 to 39 % against
  the macro's default 30-sample draw is not a model term: the same model is within 9 % of a
  second 60-sample draw, and within 3 % of a 400-sample run of the mirror alone (Mirror error
  model page).

Edited copies of the kit's mismatch file were ignored
  A relative ``.include`` inside a ``.lib`` file is resolved from ngspice's working folder, not
  from the library's folder, so scratch copies of the kit's mismatch file were silently not
  used. Such runs must start ngspice in the folder that holds the copies.

Benches after the rework
------------------------

The planted select swap left pm_we without a figure
  With the x1 and x10 selects of the WE amplifier swapped, x1 at 1 % with Cdl 1 nF at slow has a
  loop gain whose phase is already -91 degrees at 0.1 Hz: the x10 capacitor on x1 integrates
  from below the sweep, and Rct with Cdl adds a pole near 3 Hz. The phase-margin measure took any
  phase beyond +-90 degrees at the lowest frequency as positive feedback, so the two cases read
  as unmeasured, the bench gave no figure and the fault counted as not caught. Fix: a loop that
  starts between -135 and +45 degrees is measured (an integrator with a pole below the sweep lies
  just past -90), and an inverted loop (near 180 or +90 degrees) still fails, each with a test of
  known answer. The faulted case now reads 16.5 degrees at slow.

Power-up with Cdl 1 nF stopped with NaN in x1 at 10 %
  In the start-up record with Cdl 1 nF, x1 at 100 nA stopped at about 68 us at tt and fast
  (timestep too small, named at VWE_SET). The gate sits at VDD while WE comes down from the ramp,
  and the stop came where the loop releases it. It is the kit's PSP model at a diverged Newton
  iterate, as on the supply ramp: the same run with a 50 ns step limit went through. Fix:
  ``startup_cdl`` runs with trtol=1, with which both corners pass; the startup bench (Cdl 100 pF)
  and the mixed-signal bench (1 nF, x1 at 500 nA) did not stop and keep the default.

The 0.5 ms power-up of x1000 hit the point cap
  With x1000 shortened from 1 ms to 0.5 ms, the cap of 3000 points a millisecond (1500 points)
  stopped every x1000 power-up at about 14 us, inside the supply ramp's 400 pieces. Fix: the cap
  allows 3000 more points for the ramp.
