Design failures: mirror layout
==============================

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
