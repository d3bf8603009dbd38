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
       (the Mirror error model page)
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
       current with Cdl 1 nF. The counts come from ``make settle-all`` (see C10 and E1).
     - ``ctrl_bench``, and the blanking table on the controller page

Review of the first circuit
---------------------------

After the first whole circuit ran in CI, its netlists, benches and figures were read, the missing
operating point at the fast corner was traced by runs that opened each loop in turn, and the plan
for closing the corners and drawing the mirror was read again against the specification. The
cases C1 to C10 come from the circuit, D1 to D5 from the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - C1
     - No operating point at 70 C: the idle compensation nodes of ``ota_we`` (a0 to a3, c0 to c3)
       and node cl of ``range_sel`` have no DC path but leakage. x10 at 10 % of full scale has no
       cold operating point, and a power-up into x10 at 1 uA ends in a 28.5 us limit cycle.
       Power-up transients stop with a timestep too small at IBIAS.
     - high
     - Every idle node is held near its working level (the n1 side at a replica of n1, the gate
       side through about 1 Gohm). The slew boost grows smoothly and is capped per range, which
       removed the x10 limit cycle at tt, and a detector on WE releases the loop from low WE. The
       relaxation at slow of x1 at 10 % and of x10 at 10 % with the cell connected late came from
       the floor clamp's own loop through the PI resistor; 1 Mohm in the floor device's source
       ended it. Every power-up case at every corner ends within 0.46 % of its op, the slowest
       (x1 at full scale, slow) within 1 % from 3.5 ms. The power-up's stop is still open: with a
       50 ns step during the supply ramp the transients run, without it ngspice finds NaN near
       VDD = 1.3 V (design failures page).
     - every bench at every corner with no opfail or notrun; the operating-point check holds
       V(X) to V(WE) within 50 mV; rows ``startup`` and ``startup_ripple``
   * - C2
     - vcell_sigma reads 4.6 mV against 3.0 mV. The WE amplifier's 1u/8u loads alone give about
       3.5 mV.
     - high
     - The WE amplifier's pair (8 um x 10 um) and loads (W/L 0.032, 70 um2) are sized for
       offset; the control amplifier reads 0.92 mV (30 samples of the amplifier alone). Budget on
       the Offset budget page, true sigma at most 2.3 mV. vcell_sigma reads 1.72 mV at tt (30
       samples, ``signoff sim signoff/kuras.toml mc --corner tt``, merged extracted mirror).
     - row ``vcell_sigma`` at every corner
   * - C3
     - The gate clamp's floor sinks 3 to 8 nA in x1 at zero current, the cell drifts 61 to
       78 mV, and recovery takes up to 2870 us because the first stage winds up behind the clamp.
     - medium
     - The clamp acts on the first stage with a floor of about 0.1 nA. The zero-current error is
       0.32 mV at tt. Recovery still misses our own 1000 us (1505 us and 2598 us at tt in the CI run
       of 22d0fa2), because
       after the step down the cell is about 57 mV off and only the sensor current brings it
       back; open.
     - rows ``recover_step`` and ``recover_release`` at every corner, stretch row for the
       zero-current cell-potential error (see D5)
   * - C4
     - x1000 at 10 % reads 1.18 % in the Monte Carlo against 1.01 % in the budget. The
       drain-side segment of four carries nearer 16 % more VT term than the 8 % allowed.
     - medium
     - The budget's segment term is corrected and checked by 100 samples of x100 and x1000 at
       10 % at tt.
     - the budget table, and the 100-sample record with its command
   * - C5
     - CI took 2827 s and 348 CPU-minutes, mostly in failed cold operating points.
     - medium
     - The mismatch bench continues in a DC sweep over ten points a range, the loop decks keep a
       list of cases, and every bench starts Newton from nodesets of a cold op of each range at
       each corner (``make nodesets``), which took the transfer bench from 89 s to 24 s. The
       full grid's record outside CI is not made yet.
     - CI wall time at most 30 minutes on 8 cores and at most 200 CPU-minutes, in the README,
       where the last run's figures stand
   * - C6
     - No bench shows what a change of supply does to the cell potential or the output.
     - medium
     - Bench ``psrr``: AC on VDD, and separately on VDDD, at 100 uA in x100 (Rs 1 k, Cdl 1 nF),
       with our own stretch targets on the datasheet. VDDD reaches neither the cell nor the
       output. From VDD the cell moves about 26 mV/V at 1 kHz, above our 10 mV/V, because the
       control amplifier's Miller capacitor holds its PMOS output gate to CE rather than to VDD
       above the first pole; the misses are listed as pending.
     - bench ``psrr`` at every corner, stretch rows ``psrr_*``
   * - C7
     - Drawing the mirror multiplies the simulation time.
     - medium
     - The macro's configuration simulates a merged extraction (see D2): 5154 fingers become 509
       instances, and a cold op with nodesets takes about 2.6 s.
     - the CI time of C5 with the extracted mirror
   * - C8
     - The iq bench's idle current comes from ngspice's transient fallback.
     - low
     - iq is taken after a converged start that steps to zero current and settles: 86.5 uA at tt (CI run of 22d0fa2).
     - row ``iq``
   * - C9
     - The loop benches repeat the macro with probe pins, so a change to the macro can go
       untested there. The operating-point check is copied into six decks.
     - low
     - One core subcircuit with sense pins, which ``kuras_pstat`` instantiates with the pins
       tied. One included operating-point check.
     - every bench
   * - C10
     - The controller's blanking needs the settling of every range change.
     - medium
     - ``make settle-all`` times the six neighbouring changes at every corner with Cdl 1 nF and
       the largest Rs that both ranges allow, at the lowest current that the destination reports
       as valid. Its record is in doc/records, and the blanking counts on the controller page
       come from it.
     - ``make settle-all`` (outside CI), the record's worst figures on the controller page
   * - D1
     - A wide-finger x1000 input against 0.63 um output fingers reads about -18 % at full scale
       and -21 % at 10 %, because the model works from one finger's width.
     - high
     - Identical 0.63 um fingers on both sides of every ratio, widths on the 5 nm grid.
     - rows ``sys_*`` and ``transfer`` on the extracted mirror
   * - D2
     - The per-finger extraction takes the macro from about 710 to 4,670 MOS devices, about 525
       CPU-minutes for the mismatch bench.
     - high
     - A merged extraction (one instance a drawn unit, Magic's capacitance kept) in the macro's
       configuration. The mirror's own configuration judges the per-finger extraction.
     - CI time in the README
   * - D3
     - A tight V(X) to V(WE) bound in the operating-point check would reject good samples, since
       the regulated cascode's offset is about 3 mV sigma.
     - high
     - The bound is 50 mV, against the 1.15 V of the state it must catch.
     - the mismatch rows with every sample measured
   * - D4
     - The stability rows never saw x10 at 10 % of full scale, where the loop oscillates.
       Power-up starts at WE = 0 V, and an open cell drifts there.
     - high
     - A WE loop with one steady state in every range and no limit cycle, which leaves low WE by
       itself. pm_we now covers x10 and x100 at 10 %, and Cdl 0 in x1, where the loop rang near
       2 MHz until R0 became 6 Mohm with 130 pF and 5 fF across it.
     - ``pm_we`` at every range at 10 % and full scale; the start-up bench; an open cell that is
       then connected
   * - D5
     - The recover bench holds zero current for 2 ms against Rct Cdl of 100 ms, so a 10 mV figure
       from that window would pass a floor ten times too large.
     - medium
     - The zero-current cell-potential error comes from a DC sweep of the sensor current down
       to zero.
     - the stretch row for the zero-current error

Review of the plan for the model and the controller
---------------------------------------------------

Before the model, the controller and the datasheet were built, their plan was read against the
specification and the circuit as it stood. The cases E1 to E5 come from that reading.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - E1
     - Blanking into x1 timed at the x10 to x1 boundary. Where Cdl dominates, the WE loop crosses
       over at Kp gm/Cdl, and gm falls with current, so settling to 1 % takes about 1.2 ms at
       1 uA but about 16 ms at 10 nA. A sensor falling from 5 uA to 10 nA would get words
       flagged valid with more than half of the transient left.
     - high
     - Every change into a range is timed at the lowest current that the range reports as valid
       (``make settle-all``; x10 to x1 at 10 nA takes up to 25.9 ms, at the fast corner), and the
       blanking counts come from that record with a margin. The Icarus model of the macro
       settles more slowly as the current falls below the record's current.
     - ``ctrl_bench`` with the fall from 5 uA to 10 nA
   * - E2
     - The whole circuit with its logic acting must do its job at every CI corner, and a round
       trip through all ranges is about 30 ms of simulated time.
     - high
     - The mixed-signal bench starts from a supply ramp, climbs through the four ranges and makes
       one x1000 to x100 descent, 12.4 ms a corner with a sensor of the Randles form. The
       descents into x10 and x1 are left to the Icarus bench and ``make settle-all``.
     - bench ``mixed`` and its own row at every corner
   * - E3
     - A reset counter accepts the first strobe a few us after rst_n, while the macro needs about
       1 ms to power up, and a strobe in flight can carry a sample taken before a change.
     - medium
     - Reset loads x1000 with a start-up blanking count from the start-up bench at every corner
       with Cdl 100 pF and 1 nF, and the first strobe after every change or reset is dropped.
     - ``ctrl_bench`` checks valid after reset as after a change, ``ctrl_reset``
   * - E4
     - In x1000, 1 mA gives code 4096, which clips to 4095, the same code as 2 mA.
     - medium
     - Code 4095 is over-range in every range, never a valid word, and sets ``overrange`` in
       x1000. The datasheet gives the real top reading. The bench's steps stay at or below 95 % of
       full scale apart from the over-range cases.
     - ``ctrl_bench`` with 0.99, 1.0 and 2 mA in x1000
   * - E5
     - The pass bands ignored the ADC's LSB. At 10 nA in x1 (code 41) rounding alone is 1.2 %.
     - low
     - The tolerance of a word is the model's error plus half an LSB times the range ratio, and
       the ADC model rounds to the nearest code, as stated on the controller page.
     - ``ctrl_bench`` and the mixed-signal bench

Review of the built design
--------------------------

Once every binding row was met on the extracted mirror, the built design was read again as a
review would read it: schematics, benches, the controller, the model and the layout. Each case
below is kept with its test. Cases that later work answers stand in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - F2
     - The WE loop's margin was measured only from 10 % of full scale. In x1 the PI zero is fixed
       while gm of the input device falls with the current, and with Cdl 1 nF at fast the margin
       was 28.0 degrees at 10 nA and 40.2 at 30 nA (pm_we with the new cases, before the rework).
     - high
     - The x1 PI resistor is split into R0 and R5 with a lag capacitor across R5, so the
       proportional gain is higher where Cdl sets the crossover and falls back to R0 alone where
       only the pads load WE. A 20 pF capacitor on WE holds the crossover with no Cdl.
     - ``pm_we`` with x1 at 1 and 3 % of full scale, Cdl 100 pF and 1 nF, Rs 100 ohm and
       10 kohm; ``pm_rgc`` with x1 at 1 %; ``make loop-grid`` with the same points
   * - G3
     - The noise diagnosis named the PI resistor. The x1 input's gm at 100 nA is about 0.57 uS,
       so R0 gives at most about 6 pA, while the amplifiers' voltage noise across Cdl gave
       about 34 of 37 pA at tt.
     - high
     - The x1 first stage of ``ota_we`` runs 480 nA in each 640 um2 input device, and the
       control amplifier's front end is reworked for noise. The contributions are recorded by
       block and device on the noise page.
     - stretch row ``noise_in`` at every corner, ``make noise-record``
   * - G5
     - The datasheet's area table counted the four units of C0 once (52,600 um2 of MIM for the
       WE amplifier against 117,400 um2).
     - medium
     - The area table is generated from the netlists and counts every instance and multiplier
       (``make area``). C0 is now three units (97 pF), sized with its area as one of its figures.
     - ``tests/test_area.py`` (an m = 4 capacitor counts four times), ``make area``
   * - G6
     - The documents left out the Faradaic branch, timed the return to x100 only 100 us after
       x1000 was entered, and stated 0.5 V without x1000's floor at low current.
     - medium
     - Documents narrowed; circuit unchanged.
     - datasheet, README
