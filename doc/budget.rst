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
the small device adds (3 nm / W)^2 for each of its series segments. The remaining error sources
(offset of the regulated cascode through VDS, leakage of the off ranges, layout gradients) are
allowed 0.3 % RSS.

Every range must reach a true sigma of at most 1.15 % at 10 % of full scale, so that a 30-sample
estimate stays below the 1.5 % of the specification with about 95 % confidence in all four
ranges.

Series segments
---------------

L above the model's 10 um is built from segments in series, and the segments do not share the
gate sensitivity equally. The drain-side segment is the one in saturation, while the others sit
in the linear region with tens of millivolts across them, so a VT shift in the drain segment
moves the current most. Each segment has 1/n of the area and therefore sqrt(n) times the VT
sigma of the whole device, which makes the VT variance n times the sum of the squared shares
(1 for equal shares).

The script measures the shares instead of assuming them. It holds the stack's drain at 1.45 V,
sets the gate for 100 nA, and raises each segment's gate by 1 mV in turn. For the x100 and x1000
stack of four 7.9 um segments at tt the shares are 0.426, 0.232, 0.184 and 0.158 (drain first),
which gives a factor of 1.176. The budget first assumed 1.08 and therefore read about 0.04 %
low in every range. The width term does not take this factor. Each segment draws its own W, and a
narrower segment acts as a longer one wherever it sits in the stack, so each of n segments carries
1/n of the width sensitivity, and the input side adds its own term.

Table
-----

The table is printed by ``python3 -m kuras.budget``, which simulates gm/ID and the segment shares
with the kit at tt and 27 C. The figures below are from that script's run on the committed sizes
(model, not circuit Monte Carlo). "Devices only" leaves out the 0.3 % of other terms, which is
what a Monte Carlo of the mirror alone measures.

.. list-table::
   :header-rows: 1

   * - range
     - gm/ID at 10 % (1/V)
     - segment factor
     - WL_s needed (um2)
     - WL_s built (um2)
     - input (um2)
     - devices only (%)
     - sigma (%)
   * - x1
     - 5.72
     - 1.232
     - 33.9
     - 99.7
     - 100
     - 0.64
     - 0.71
   * - x10
     - 5.65
     - 1.178
     - 18.0
     - 21.8
     - 218
     - 1.00
     - 1.04
   * - x100
     - 5.64
     - 1.176
     - 16.5
     - 19.9
     - 1991
     - 1.00
     - 1.04
   * - x1000
     - 5.64
     - 1.176
     - 16.3
     - 19.9
     - 19908
     - 1.00
     - 1.04

The x1 device is larger than its 10 % point needs, because it is sized for the 10 nA stretch row
at 70 C, where gm/ID rises to 12.2 /V and the script gives 1.30 % against 2.5 %.

The mirror's gate area is 22,400 um2. Linear sizing, in which every unit is the device that a
1:1 mirror needs for the same sigma, would take 29,500 um2 at the same gm/ID.

Check by Monte Carlo
--------------------

The 30-sample Monte Carlo of the macro read 1.18 % for x1000 and 0.90 % for x100 at 10 % (tt,
schematic), although both ranges use the same small device. A 30-sample sigma has a standard
error of about 13 %, so that gap alone says little. To check the budget we ran 100 samples of
the mirror alone on the schematic at tt, with WE and X held at 1.45 V and the range's gate set
for 10 % of full scale (bench ``mirror``, one operating point a sample). The command is
``make budget-records``, and ``doc/records/mirror_mc_tt.csv`` holds every sample.

.. list-table::
   :header-rows: 1

   * - range
     - 100-sample sigma (%)
     - standard error (%)
     - budget, devices only (%)
   * - x100
     - 0.99
     - 0.07
     - 1.00
   * - x1000
     - 0.94
     - 0.07
     - 1.00

Both agree with the budget within one standard error, and the 1.18 % of the macro run sits one
standard error above the budget's 1.04 % for x1000. We keep the sizes. With the measured segment
factor every range stays at or below 1.05 %, inside the 1.15 % target with the 0.3 % allowance,
which also covers the drawn layout's gradients (see the mirror layout page: the centroids of
input and output lie at most 0.9 um apart).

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
     - W 0.63 um, L 31.6 um as 4 segments of 7.9 um
     - 10 units of 10 fingers, each finger W 0.63 um, 4 segments
   * - x1000
     - the same as x100
     - 100 units of 10 fingers, each finger W 0.63 um, 4 segments

Every unit and segment is its own instance, so each draws its own mismatch in the Monte Carlo
runs and the layout matches the schematic unit for unit. Every width is on the 5 nm grid, because
the kit's PCell floors a finger width to the grid without a warning (0.632 um became 0.630 um in
the drawing while the schematic kept 0.632 um). Both sides of every ratio use the same finger,
because the model works from the width of one finger: ten 0.63 um fingers give about 0.884 of
the wide-device beta and one 6.3 um finger 0.957, so a wide-finger input would read about 18 %
low at full scale.
