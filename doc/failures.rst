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

Off ranges leak at 70 C and 10 nA (open)
  In x1 at 10 nA and 70 C the output reads about half the sensor current (the lowcur bench,
  schematic, 30 samples). The likely cause, not yet separated by simulation, is leakage of the
  input devices of the three unselected ranges, which hang on WE with their gates pulled to VSS.
  The x1000 input alone has 632 um of width, so its subthreshold and junction leakage at 70 C can
  reach the order of the sensor current. The binding
  rows start at 100 nA and are not affected at 27 C, but the specification's lowest current is.
  Not fixed yet. The usual cure is a series switch in each range's input drain, so that only the
  selected input touches WE.
