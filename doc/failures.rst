Design failures
===============

Each entry is a failure met while designing, with its cause and the fix, or the reason that it
is still open.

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
