Mirror error budget
===================

Each range's small (output) device is sized from the ratio-dependent sizing equation of
"Mismatch Reduction Techniques for Current-Mirror Based Potentiostats" (Section III)

.. math::

   \sigma^2 = \left(A_\beta^2 + \frac{2 A_{VT}^2}{V_{ov}^2}\right) \frac{N+1}{N\, WL_s}

with the kit's sg13_hv_nmos coefficients (A_VT 7 mV um per device, so sqrt(2) x 7 mV um for the
pair, and A_beta 0.5 % um). The input device is exactly N times the small device. We read 2/Vov
as gm/ID, taken from a simulation of the small device at 10 % of full scale (100 nA), because
the devices sit in moderate inversion there.

Two more terms are added. The drawn width has a sigma of 3 nm that does not scale with area, so
the small device adds (3 nm / W)^2 divided by its number of series segments. Where L is split
into segments of at most 10 um, the drain-side segment carries about half of the VT sensitivity,
which adds 8 % to the VT term. The remaining error sources (offset of the regulated cascode
through VDS, leakage of the off ranges, layout gradients) are allowed 0.3 % RSS.

Every range must reach a true sigma of at most 1.15 % at 10 % of full scale, so that a 30-sample
estimate stays below the 1.5 % of the specification with about 95 % confidence in all four
ranges.

Table
-----

The table is printed by ``python3 -m kuras.budget``, which simulates gm/ID with the kit at tt and
27 C. The figures below are from that script's run on the committed sizes (model, not circuit
Monte Carlo).

.. list-table::
   :header-rows: 1

   * - range
     - gm/ID at 10 % (1/V)
     - WL_s needed (um2)
     - WL_s built (um2)
     - input (um2)
     - sigma (%)
   * - x1
     - 5.78
     - 30.0
     - 99.7
     - 100
     - 0.67
   * - x10
     - 5.69
     - 16.8
     - 21.8
     - 218
     - 1.01
   * - x100
     - 5.70
     - 15.5
     - 20.0
     - 1997
     - 1.01
   * - x1000
     - 5.70
     - 15.4
     - 20.0
     - 19971
     - 1.01

The x1 device is larger than its 10 % point needs, because it is sized for the 10 nA stretch row
at 70 C, where gm/ID rises to 12.3 /V and the script gives 1.31 % against 2.5 %.

The mirror's gate area is 22,400 um2. Linear sizing, in which every unit is the device that a
1:1 mirror needs for the same sigma, would take 30,100 um2 at the same gm/ID.

Built devices
-------------

.. list-table::
   :header-rows: 1

   * - range
     - small device
     - input device
   * - x1
     - W 1.41 um, L 70.7 um as 8 segments of 8.84 um
     - one copy of the small device
   * - x10
     - W 0.66 um, L 33 um as 4 segments of 8.25 um
     - 10 units, each a copy of the small device
   * - x100
     - W 0.632 um, L 31.6 um as 4 segments of 7.9 um
     - 10 units of 10 fingers, each finger W 0.632 um, 4 segments
   * - x1000
     - the same as x100
     - 100 units of 10 fingers, each finger W 0.632 um, 4 segments

Every unit and segment is its own instance, so each draws its own mismatch in the Monte Carlo
runs and the layout matches the schematic unit for unit.
