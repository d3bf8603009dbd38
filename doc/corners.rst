Corner crossings
================

The specification's three corners pair each process with one supply, temperature and passive corner:
tt at 3.3 V and 27 C, slow (ss) at 3.0 V and 0 C with the worst-case passives, and fast (ff) at 3.6
V and 70 C with the best-case passives. The crossings below move one of these settings to its other
end, to see whether a corner's pairing hides a worse case. They were run outside CI by ``make
crossings`` on commit 05fe974 (schematic blocks, merged extracted mirror), one run each; an earlier
run on the sources of commit 16be0e8, with rsel and iq in runs of their own, gave the same figures.
The temperature and supply crossings use ``signoff sim signoff/kuras.toml BENCH --corner CORNER --at
SETTING``; ``--at`` does not set the resistor and capacitor corners, so the passive crossings are
two corners of crossings/passives.toml, which includes the whole configuration and adds them.

Each block's shortest bench is run: transfer for the mirror, pm_ctrl for the control amplifier,
pm_we for the WE amplifier with range_sel, pm_rgc for the regulated cascode, settle for a range
change, rsel for the range decoder (its rows hold VDD at 3.6 V and VDDD at 1.08 V, the
specification's supply crossing for that block) and iq for the bias block's supply current.

.. list-table::
   :header-rows: 1

   * - crossing
     - setting
     - transfer (at most 0.5 %)
     - pm_we (at least 45 deg)
     - pm_ctrl (at least 50 deg)
     - pm_rgc (at least 45 deg)
     - settle, settle_back (at most 50 us)
     - rsel_glitch (at most 300 mV)
     - iq (at most 150 uA)
   * - ss at 3.0 V and 70 C
     - ``--corner slow --at temp=70``
     - 0.0068 %
     - 60.5 deg
     - 108.3 deg
     - 87.0 deg
     - 21.5, 2.5 us
     - 4.2 mV
     - 85.1 uA
   * - ff at 3.0 V and 70 C
     - ``--corner fast --at vdd=3.0``
     - 0.035 %
     - 52.3 deg
     - 100.5 deg
     - 86.1 deg
     - 14.0, 1.9 us
     - (VDD fixed by the row)
     -
   * - ff at 3.6 V and 0 C
     - ``--corner fast --at temp=0``
     - 0.00086 %
     - 54.3 deg
     - 104.9 deg
     - 85.9 deg
     - 16.4, 1.9 us
     - 4.5 mV
     - 87.9 uA
   * - tt at 3.0 V
     - ``--corner tt --at vdd=3.0``
     - 0.0013 %
     - 59.0 deg
     - 107.7 deg
     - 86.6 deg
     - 15.6, 2.2 us
     -
     -
   * - tt at 3.6 V
     - ``--corner tt --at vdd=3.6``
     - 0.0012 %
     - 58.8 deg
     - 107.9 deg
     - 86.5 deg
     - 15.5, 2.2 us
     -
     -
   * - ss at 3.0 V and 0 C with best-case passives
     - ``--corner slow_passives_bcs``
     - 0.00053 %
     - 56.0 deg
     - 103.8 deg
     - 86.2 deg
     - 12.2, 1.9 us
     - 4.7 mV
     - 85.7 uA
   * - ff at 3.6 V and 70 C with worst-case passives
     - ``--corner fast_passives_wcs``
     - 0.035 %
     - 57.8 deg
     - 109.6 deg
     - 86.8 deg
     - 19.5, 2.6 us
     - 3.9 mV
     - 87.2 uA

Every row holds at every crossing that was run, with no case without an operating point. The
worst figures stay at the specification's own corners, except settle at ss 3.0 V and 70 C
(21.5 us against 19.0 us at slow), still well inside 50 us. Not run at the crossings: the
mismatch rows, the power-up, recover, zero-current and noise benches. An earlier run of transfer
and pm_we at the first three crossings (commit 9f1c54d, before the floor clamp's resistor) gave
the same transfer figures and 63.7, 53.3 and 54.3 degrees.
