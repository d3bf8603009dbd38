Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. They worked concrete cases through it by hand and reported faults with a failing case each.
A second reading of the plan added one case on the autoranging controller (S1). The table keeps
each case, its severity, what was done about it and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - x100 to x1000 at 100 uA (Rs 1 k, Cdl 1 nF): the gate must fall from about 1.5 V to
       0.86 V, and a shared compensation capacitor slewing at I_tail/Cc takes 23 to 92 us
       against the 50 us row, while the x1000 device pulls WE toward VSS.
     - high
     - Each range has its own compensation capacitor in ``ota_we``, selected by SEL, which keeps
       that range's state. The first stage has a slew boost.
     - row ``settle``, and ``settle_back`` for the change back; the settle bench also prints
       the peak cell-potential error
   * - R2
     - x1 at 100 nA with Cdl 1 nF: one proportional gain of 0.25 needs tens of nF of Cc, and
       any on-chip Cc leaves a double integrator at crossover.
     - high
     - Proportional gain and zero of the PI compensation are selected per range.
     - row ``pm_we`` over every range, 10 and 100 % of full scale, both Rs ends and Cdl 0,
       100 pF and 1 nF
   * - R3
     - The first sizing left a true sigma of 1.22 to 1.35 % with the width and segment terms, so
       a 30-sample estimate would exceed 1.5 % in 16 to 35 % of runs.
     - medium
     - Sized for a true sigma of at most 1.15 % with every term, inputs exactly N times the small
       device. The budget script prints each range's figure.
     - ``python3 -m kuras.budget`` in ``make test``, rows ``sigma_*``, row ``model_sigma``
       (model not built yet)
   * - R4
     - At zero current the WE integrator winds down to the rail, and after a 4 uA over-range it
       winds up, so recovery takes tens of milliseconds with the cell far from 0.5 V.
     - medium
     - A clamp in ``range_sel`` holds GIN within the selected range's gate span. The recover
       bench shows that this is not enough yet: the first stage winds up behind the clamp, and
       its floor still sinks a few nA (see Design failures).
     - bench ``recover`` (zero to 100 nA, release of 3 uA in x1), stretch rows
       ``recover_step`` and ``recover_release``
   * - R5
     - With a binary code, x10 to x100 passes a third range for the level shifters' skew, and a
       5 ns visit to x1000 pulls GIN below 0.5 V through its 65 pF gate.
     - medium
     - Gray range code, and a decoder that holds its outputs until both shifted bits have
       settled.
     - bench ``rsel`` and row ``rsel_glitch`` (both bits changing, VDDD 1.08 V, VDD 3.6 V)
   * - R6
     - A PI resistor of tens of Mohm in x1 gives 23 pA rms over 1 kHz at 100 nA, against 15 pA.
     - medium
     - The x1 resistor's noise at the gate is kept below 5 pA rms over 1 kHz.
     - stretch row ``noise_in``, with the sensor current as an AC source across Rct
   * - R7
     - The extracted mirror may hold about 3,400 devices, so one CPU-hour for CI was too low.
     - medium
     - CI wall time and total CPU time are measured and stated in the README. The timing on the
       extracted mirror waits for the layout.
     - the CI run's closing lines
   * - R8
     - The stability benches used Rce = 0 while the others used Rce = Rs, so at Rs 10 k with
       1 nF they missed 5 to 7 degrees.
     - low
     - The loop grids also run Rce = Rs at the largest Rs with 1 nF and report the worst case.
     - rows ``pm_ctrl`` and ``pm_we``
   * - S1
     - The controller's blanking count had no settling figure except the x100 to x1000 row.
       In x1 with Cdl 1 nF settling to 1 % takes about 4.6 ms, so blanking taken from the 50 us
       row would flag an unsettled current word valid.
     - medium
     - The rule is in the controller's description: blanking per destination range, above the
       worst corner's settling of every neighbouring change in both directions at the lowest
       current with Cdl 1 nF. The controller is not built yet.
     - pending row ``controller_blanking``
