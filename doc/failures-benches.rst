Design failures met in the benches
==================================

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
