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

Cold operating point of x10 at 10 % of full scale does not converge (open)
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
  a 5e-4 offset in the ratio and was not taken. Still open: the loop benches print ``opfail``
  for such a case, their figures fail, and the rows stand in the pending list.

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

Cold operating points fail at 70 C (open)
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
  bench.

The gate clamp does not stop the wind-up in x1 (open)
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
  so that the integrator cannot wind up behind it.

Zero-current operating point of the iq bench (open)
  The iq bench has no sensor current, and its cold operating point converges only by ngspice's
  transient fallback, which signoff reports. The 200 us transient that follows gives 86.9 uA at
  tt, but a slow node may not have settled by then. The bench should reach zero current from a
  converged start, as the recover bench does.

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

Power-up stops with a timestep too small at VWE_SET (open)
  The startup bench ramps VDD, VDDD, IBIAS and the range bits from 0 in 20 us. x1 at full scale
  and 10 %, x100 at full scale and x1000 at full scale reach their op within the run, but the
  transients of x10 at full scale (at 34 us), x10 at 10 % (8 us), x10 at 10 % with the cell opened
  (305 us) and x100 at 10 % (30 us) stop with a timestep too small at node VWE_SET. The bench
  reports them as ``tranfail``. This looks like the same fault as the stops at IBIAS in the recover
  bench and is left to the circuit. The bench must not be eased round it. At slow only x1 and
  x1000 at full scale come through. There x1 at 10 % stays on the clamp floor after the ramp (GIN
  0.655 V, IOUT 3.6 nA against 100 nA) while ngspice takes 10 ns steps, so the point cap stops it
  at 74 us.

x1000 at 10 % oscillates after power-up (open)
  A 0.3 ms power-up of x1000 at 100 uA (Rs 100 ohm, Cdl 100 pF, scratch run of the startup deck)
  ends in a steady oscillation with a period of about 3 us. GIN swings from 0.74 to 1.09 V, IOUT
  from 39 to 203 nA against 100 nA, WE wanders between 1.13 and 1.49 V, and X stays near 1.47 V,
  so the regulated cascode no longer follows WE. The converged op of the same case has a WE-loop
  margin of 70 to 115 degrees (pm_we grid at tt), so this is a second attractor beside the right
  state, like the x10 limit cycle of design review D4. Its 10 ns steps made one case of the startup
  bench run for over 20 minutes, so the bench now stops every transient after 3000 points a
  millisecond (a healthy case takes under 1500) and reports it as ``tranfail``. Still open.

Zero current in x1 has no reachable DC solution (open)
  The zero bench sweeps the x1 sensor current from 1 uA to zero beside Rct 100 Mohm. Down to 5 nA
  of sensor current the cell potential stays within 0.6 mV of its setting, but the point at zero
  jumps to an unsettled solution (cell potential 0.47 V below its setting, 2.47 uA into WE against
  0.3 nA in Rct), with steps of 50 nA or 5 nA alike. The op check reports ``opfail``, so row
  ``vcell_zero`` is not measured until the WE loop has a DC state at zero current.

Idle current from a converged start stops at IBIAS (open)
  The iq bench now starts from a converged op at 1 uA in x1 and takes the sensor current to zero.
  The transient stops with a timestep too small at node IBIAS 35 us after a 1 ns step to zero,
  and 56 us after a 20 us ramp. Row ``iq`` is therefore not measured until the circuit is fixed.
  The earlier figure of 86.9 uA came from ngspice's transient fallback and is not kept.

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
