Offset budget
=============

The cell potential is V(RE) - V(WE). The control amplifier sets RE and the WE amplifier sets WE,
so the error of the cell potential is the difference of their input-referred offsets, and the
two add in RMS. The specification allows a sigma of 3.0 mV. A 30-sample estimate must stay
below that with margin, so we hold the true sigma to at most 2.3 mV and give each amplifier
1.6 mV.

Control amplifier
-----------------

``ota_ctrl`` has an NMOS pair of four 4 um by 10 um segments a side (160 um2) and PMOS loads of
two 10 um by 10 um segments (200 um2). From the kit's coefficients (7 mV um for the hv NMOS,
4.5 mV um for the hv PMOS) the pair gives 0.78 mV and the loads 0.45 mV before they are scaled
by the ratio of their gm to the pair's. No resize was needed.

The amplifier alone, as a follower into the cell's load (RE at 1.95 V, 100 uA through CE), reads
as follows over 30 mismatch samples of the kit's models (schematic, ``make offset-ctrl``):

.. list-table::
   :header-rows: 1

   * - corner
     - mean (mV)
     - sigma (mV)
   * - tt, 3.3 V, 27 C
     - 0.28
     - 0.92
   * - ss, 3.0 V, 0 C
     - 0.28
     - 0.93
   * - ff, 3.6 V, 70 C
     - 0.31
     - 0.91

The run keeps the 1e13 ohm shunt of the macro's benches. Without it, Newton converged on one
sample at ss (seed 27) to a point with node X of the amplifier at -584 V, which no transient
reaches.
