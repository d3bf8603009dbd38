Offset budget
=============

The cell potential is V(RE) - V(WE). The control amplifier sets RE and the WE amplifier sets WE,
so the error of the cell potential is the difference of their input-referred offsets, and the
two add in RMS. The specification allows a sigma of 3.0 mV. A 30-sample estimate must stay
below that with margin, so we hold the true sigma to at most 2.3 mV and give each amplifier
1.6 mV.

Control amplifier
-----------------

``ota_ctrl`` has an NMOS pair of two 100 um by 10 um segments a side (2,000 um2, sized for
noise) and PMOS loads of two 30 um by 10 um segments (600 um2). From the kit's coefficients
(7 mV um for the hv NMOS, 4.5 mV um for the hv PMOS) the pair gives 0.22 mV and the loads
0.26 mV before they are scaled by the ratio of their gm to the pair's (about 0.4, gm/ID 5
against 13).

The amplifier alone, as a follower into the cell's load (RE at 1.95 V, 100 uA through CE), reads
as follows over 30 mismatch samples of the kit's models (schematic, ``make offset-ctrl``):

.. list-table::
   :header-rows: 1

   * - corner
     - mean (mV)
     - sigma (mV)
   * - tt, 3.3 V, 27 C
     - 0.19
     - 0.27
   * - ss, 3.0 V, 0 C
     - 0.20
     - 0.27
   * - ff, 3.6 V, 70 C
     - 0.19
     - 0.27

The earlier pair of four 4 um by 10 um segments with 10 um by 20 um loads read 0.91 to 0.93 mV.

The run keeps the 1e13 ohm shunt of the macro's benches. Without it, Newton converged on one
sample at ss (seed 27) to a point with node X of the amplifier at -584 V, which no transient
reaches.

WE amplifier offset
-------------------

The input-referred offset of ``ota_we`` appears one for one in the cell potential, because WE is
held at VWE_SET plus that offset. The control amplifier adds its own offset on RE. The
specification allows a cell-potential sigma of 3.0 mV, and a 30-sample estimate must stay under
it, so we hold the true sigma of the sum to 2.3 mV and give each amplifier at most 1.6 mV at
every corner.

Only the first stage matters. The second stage is referred to the input through the gain of the
first, and the boost copies and the clamps add nothing to the sigma. The boost copies (MP3,
MP4 and the comparator) put no current into n1 or na until the input is about 50 mV off, and
the clamps only shift the mean, by at most 0.3 mV (x10 at the fast corner).

Contributors
~~~~~~~~~~~~

The hand figures use the kit's mismatch coefficients, 4.5 mV um for the hv PMOS and 7 mV um for
the hv NMOS per device. The load stacks are counted as one device of their total area, with 8 %
added because the drain-side segment carries more of the VT sensitivity. The loads are referred
to the input by the ratio of their gm to the pair's gm, which we read from a simulation that
moves the gates of the MN2 stack by 1 mV and records the change in input offset (schematic,
no mismatch).

.. list-table::
   :header-rows: 1

   * - contributor
     - devices
     - sigma of the pair difference
     - referred to the input
   * - input pair
     - MP1, MP2, 64 um x 10 um in eight fingers
     - 0.25 mV
     - 0.25 mV
   * - loads
     - MN1, MN2, six segments of 1.5 um x 7.8 um (70 um2)
     - 1.28 mV
     - 0.64 mV (x1) to 0.98 mV (x10)
   * - current factor of pair and loads
     - as above
     - under 0.05 mV
     - under 0.05 mV
   * - sum (RSS)
     -
     -
     - 0.69 mV (x1) to 1.01 mV (x10)

The input pair grew from 8 um to 64 um for noise. The load-to-input ratio depends on the range,
because the tail current sets how far into inversion the loads and the pair run. The table below
was measured with the 8 um pair and has not been run again; with the larger pair the ratios move
little in x10 to x1000, whose tails are unchanged, and x1 now runs eight times its former tail
current, which puts its loads further into inversion.

.. list-table::
   :header-rows: 1

   * - corner
     - x1
     - x10
     - x100
     - x1000
   * - tt
     - 0.50
     - 0.77
     - 0.60
     - 0.51
   * - slow
     - 0.48
     - 0.73
     - 0.58
     - 0.49
   * - fast
     - 0.52
     - 0.83
     - 0.64
     - 0.54

The worst hand figure with the 8 um pair was 1.28 mV, in x10 at the fast corner, and about
1.09 mV with the 64 um pair. The loads run at W/L
0.032 so that they sit in moderate to strong inversion at every tail current. A wider load would
raise this ratio, and a narrower one would push its VDSsat above the level of n1 in x1. The
larger devices add about 0.3 pF to na, which puts the mirror pole near 180 krad/s in x10 by
hand. Their
effect on the loop is covered by the pm_we rows.

Check run
~~~~~~~~~

The check run below is of the 8 um pair and was not repeated for the 64 um pair, whose
figures come from the macro's Monte Carlo (row ``vcell_sigma``). ``ota_we`` was simulated alone
(schematic) with the bias block and 4 uA of bias. INN sat at
1.45 V and a controlled source closed the loop on INP (INP = 1.45 V - 0.01 (OUT - 1.2 V)), so
the operating point gives the input offset as V(INP) - 1.45 V in each range. The kit's
``mos_*_mismatch`` libraries were used with seeds 1 to 30, one ngspice run a seed. This scratch
deck is not in the repository. The sigmas of the 30 samples were:

.. list-table::
   :header-rows: 1

   * - corner
     - x1
     - x10
     - x100
     - x1000
   * - tt
     - 0.92 mV
     - 1.18 mV
     - 1.01 mV
     - 0.93 mV
   * - slow
     - 0.90 mV
     - 1.14 mV
     - 0.99 mV
     - 0.91 mV
   * - fast
     - 0.94 mV
     - 1.25 mV
     - 1.05 mV
     - 0.95 mV

The means of the same samples lie between -0.51 mV and -0.21 mV, within the spread that 30
samples leave on a mean (about 0.2 mV), and the nominal offsets without mismatch are under
0.03 mV except in x10 at the fast corner (-0.28 mV).

The same deck gives 2.3 to 2.8 mV (12 samples, tt) for the earlier first stage with a 4 um x
10 um pair and 1 um x 8 um loads, the larger part of the 4.6 mV cell-potential sigma seen before. The hand
figures agree with the runs to within the spread of a 30-sample estimate (about 13 %).
