Corner crossings
================

The specification's three corners pair each process with one supply, temperature and passive
corner: tt at 3.3 V and 27 C, slow (ss) at 3.0 V and 0 C with the worst-case passives, and fast
(ff) at 3.6 V and 70 C with the best-case passives. The crossings below move one of these
settings to its other end, to see whether a corner's pairing hides a worse case. They were run
outside CI with ``signoff sim signoff/kuras.toml BENCH --corner CORNER --at SETTING`` on commit
9f1c54d (schematic blocks, merged extracted mirror), one run each.

.. list-table::
   :header-rows: 1

   * - crossing
     - command setting
     - transfer, worst error (limit 0.5 %)
     - pm_we, worst case of the bench's list (limit 45 deg)
   * - ss at 3.0 V and 70 C
     - ``--corner slow --at temp=70``
     - 0.0068 %
     - 63.7 deg
   * - ff at 3.0 V and 70 C
     - ``--corner fast --at vdd=3.0``
     - 0.035 %
     - 53.3 deg
   * - ff at 3.6 V and 0 C
     - ``--corner fast --at temp=0``
     - 0.00086 %
     - 54.3 deg

Both rows hold at every crossing that was run. Not run yet: the other benches at these
crossings, the supply crossings at tt, and the passives of the opposite corner (``signoff sim
--at`` sets the temperature, the supply and parameters, but not the resistor and capacitor
corners, so that crossing needs a configuration of its own). They stand in the pending list.
