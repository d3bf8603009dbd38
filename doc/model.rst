Mirror error model
==================

The model predicts, for each range (N = 1, 10, 100, 1000, full scale N x 1 uA of sensor current)
and any sensor current from 10 nA to 1 mA, three things: the systematic error of N I(IOUT) / I(WE)
- 1, its mismatch sigma, and the input-referred noise current. It is written in
``kuras/model.py`` and reuses the sizing equation, kit coefficients, segment factor and width
term of the error budget (``kuras/budget.py``, Mirror error budget page). Its parameters are not
typed in. The bench ``model`` in ``signoff/kuras.toml`` simulates the blocks at the corner of the
run, writes what it measured to ``parameters.json`` in its run folder, evaluates the model from
that file and prints its figures. Row ``model_sigma`` (at most 1.5 %) judges the worst range at
10 % of full scale, and goal ``model_agreement_pct`` holds it within 25 % of the transistor
Monte Carlo. The stretch rows ``model_sigma_x1_10`` to ``model_sigma_x1000_100`` carry the model's
sigma of every range at 10, 30 and 100 % of full scale, so that each can be set beside its Monte
Carlo row (``sigma_x1_10`` and so on).

Equations
---------

For a sensor current I in range N, the small (output) device carries I / N. The mismatch sigma is
the budget's equation with gm/ID read at that current, plus two more terms:

.. math::

   \sigma^2 = \left(A_\beta^2 + f_{seg} \frac{2 A_{VT}^2}{V_{ov}^2}\right) \frac{N+1}{N\, WL_s}
            + \frac{(\sigma_W / W)^2}{n_{seg}} + \frac{(\sigma_W / W_{in})^2}{n_{in}}
            + \left(\frac{g_{ds}}{I_D} \sigma_{V,rgc}\right)^2

with 2/Vov = gm/ID of the small device at I / N, f_seg the segment factor at the same current,
sigma_W = 3 nm, W and n_seg the width and number of series segments of the small device, W_in and
n_in the width and number of the input's instances, gds/ID the output conductance of the small
device stack and sigma_V,rgc the input offset sigma of the regulated cascode's amplifier, which
moves X against WE. The coefficients (A_VT 7 mV um per device, A_beta 0.5 % um) are the budget's.

The kit draws W once for every instance (for all fingers of a multi-finger instance together).
The segment factor belongs to the VT term alone. A narrower segment acts like a longer one,
wherever it sits in the stack, so each of n segments carries 1/n of the width sensitivity, and
each of the input's instances carries 1/n_in of it. In x10 the input is 40 instances of the
small device's 0.66 um, which adds a tenth to the output's width term. In x100 and x1000 each
input instance is 6.3 um wide, so the input adds almost nothing.

The systematic error adds three parts:

.. math::

   e_{sys} = e_{mirror} + \frac{g_{ds}}{I_D} V_{DS,res} + \frac{N I_{leak,out} - I_{leak,in}}{I}

where e_mirror is the ratio of the drawn mirror with both drains at 1.45 V, V_DS,res = V(X) -
V(WE) is what the regulated cascode leaves, and the leakage currents are those of the idle ranges'
devices on WE (input) and X (output) with their gates at 0 V.

The input noise density is

.. math::

   S_I(f) = \frac{e_{we}^2 + e_{ctrl}^2}{|Z_{cell}(f)|^2} + \left(N \frac{g_{ds}}{I_D} \frac{I}{N}\right)^2 e_{rgc}^2
          + S_{in}(f) + N^2 S_{out}(f) + 2 q I

with Z_cell = Rs + Rct || Cdl (Rs 1 kohm, Cdl 1 nF, Rct = 0.5 V / I). The WE and control
amplifiers' input noise appears across the cell, because each holds one end of it. S_in and S_out
are the drain current noise of the input and output devices with their gates held; the input
device's noise reaches the output through the shared gate and is referred back one for one, the
output device's is multiplied by N. They are simulated at 10 % of full scale and scaled to other
currents with gm for the white part and gm squared for the rest.

What the model includes and leaves out
--------------------------------------

The model holds the devices' own mismatch (threshold, current factor and drawn width), the
cascode amplifier's offset, leakage and the noise named above. It leaves out layout gradients
(the merged extraction that the Monte Carlo simulates carries none either), the mismatch of the
WE and control amplifiers, which moves the cell potential and not the ratio, and the dynamics of
the loops. The noise model therefore has no WE-loop peaking. The sensor's shot noise is included,
whereas the noise bench carries the thermal noise of Rct instead, about a tenth of the shot noise
in power at 100 nA.

Parameters and where they come from
-----------------------------------

Every parameter is measured by the bench's own ngspice decks in its run folder, on the corner's
header and the same cells as every other bench of the configuration (the mirror as its merged
extraction, the other blocks as schematics). One ngspice run is made for each deck, with one
thread.

.. list-table::
   :header-rows: 1

   * - parameter
     - block simulation (deck in the run folder)
   * - W, L and segments of each small device, input area, width and number of input instances
     - traced in ``mirror_array`` as simulated, from X and WE through the devices on each gate line
   * - gm/ID and gds/ID of the small device against current, e_mirror, leakage
     - ``mirror.sp``: ``mirror_array`` with WE and X held at 1.45 V (and X at 1.46 V), each range's
       gate swept from 0 to 2 V in 5 mV steps, the other gates and VCAS at 0 V
   * - S_in, S_out
     - ``mirror.sp``: ``.noise`` of the currents in WE and X, gate held at the 100 nA point
   * - V_DS,res
     - ``cascode.sp``: ``bias``, ``ota_rgc`` and ``mirror_array``, WE at 1.45 V, IOUT at 2.6 V, gate
       swept
   * - e_ctrl, e_we (each range), e_rgc
     - ``amplifier_*.sp``: each amplifier with ``bias`` as a follower at its operating levels,
       Newton started from the macro's nodesets (``make nodesets``)
   * - sigma_V,rgc
     - ``offset.sp``: 30 instances of ``bias`` and ``ota_rgc``, each with its own draw from the
       kit's mismatch models, one run with a fixed seed
   * - segment factor at 10 nA, 100 nA, 1 uA
     - ``stack_*.sp``: the budget's stack deck of each small device at the corner

The bench takes about one CPU-minute per corner. The parameter file is plain JSON, and
``python3 -m kuras.model figures FILE`` prints the figures of any such file, which is how the
tests feed it the hand-written case in ``tests/cases/model_parameters.json``.

Figures per corner
------------------

The figures below were printed by ``make model-records`` on commit 86bd83d's circuit (run on
commit 881a996, whose circuit and model are the same; ``signoff sim signoff/kuras.toml model
--corner tt,slow,fast``, model with parameters from the merged extracted mirror and the schematic
amplifiers as reworked for noise). The gm/ID and segment-factor lines are from the earlier run on
commit 9f866f7, since the mirror has not changed.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - gm/ID of the small device at 10 %, x1 / x10 to x1000 (1/V)
     - 5.76 / 5.67
     - 5.91 / 5.82
     - 5.43 / 5.35
   * - segment factor at 10 %, x1 / x10 to x1000
     - 1.23 / 1.18
     - 1.23 / 1.17
     - 1.24 / 1.18
   * - cascode amplifier offset sigma (30 instances)
     - 2.95 mV
     - 2.89 mV
     - 3.04 mV
   * - residual V(X) - V(WE), worst
     - 0.26 mV
     - 0.35 mV
     - 0.88 mV
   * - sigma x1, x10, x100, x1000 at 10 %
     - 0.65, 1.00, 1.01, 1.00 %
     - 0.66, 1.03, 1.03, 1.02 %
     - 0.61, 0.95, 0.95, 0.95 %
   * - sigma_max_pct (row model_sigma)
     - 1.01 %
     - 1.03 %
     - 0.95 %
   * - sigma at 10 nA in x1
     - 1.40 %
     - 1.45 %
     - 1.31 %
   * - systematic error, worst at 10, 30 and 100 %
     - 0.0011 %
     - 0.0004 %
     - 0.035 % (x1 at 10 %)
   * - systematic error at 10 nA in x1
     - -0.012 %
     - -0.004 %
     - -0.35 %
   * - input noise, 0.1 Hz to 1 kHz, 100 nA in x1
     - 13.8 pA
     - 13.4 pA
     - 14.6 pA

These figures, and the records and plots of ``make model-records`` further down, come from the
model with the mended width term, which lost its segment factor and gained the input side. The
mend moved each sigma at 10 % by at most 0.005 % and at full scale by at most 0.02 %. The width term is now about 0.24 % in x10 to
x1000, and the cascode amplifier's offset adds only about 0.001 %, because gds/ID of the long
small devices is below 0.005 /V. The systematic error stays far below the 0.5 % rows except at
10 nA at the fast corner, where the idle ranges' input devices leak 35 pA into WE at 70 C.

Comparison with the Monte Carlo
-------------------------------

The Monte Carlo rows take the sigma of N I(IOUT) / I(WE) - 1 over 30 samples of the whole macro,
with fixed seeds that are the same at every corner, so the three corners see one draw of the
mirror. The command

.. code-block:: text

   python3 -m kuras.model table build/signoff/kuras/spec/values.csv doc/records/model_mc.csv --run "RUN"

pairs every model row with its Monte Carlo row in the values table of a sign-off run and writes
the model, the Monte Carlo, the sample count and their ratio for every range and level at every
corner. It also takes several values tables (the ``spec/values.csv`` of separate ``signoff sim``
runs) and stops on a missing, repeated or unreadable row. The first line of the CSV names the
command and the run given with ``--run``.

The table below comes from the CI run of commit 86bd83d (``.ci/run``, ``signoff run
signoff/kuras.toml``): the model bench and the 30-sample Monte Carlo at tt, slow and fast, with
the mirror as its merged extraction and the other blocks as schematics.

.. include:: records/model_mc.csv
   :literal:

Every range lies within 25 % of the Monte Carlo at every level and corner: the model is 0.87 to
1.01 times the Monte Carlo, lowest for x10 and x1000 at 10 % of full scale. Before the
amplifiers were reworked, the same seeds drew other values (the kit draws mismatch instance by
instance, so added devices move every later draw), and x10 then read 25 to 39 % below the model
at every corner while the other ranges agreed within 9 %. The rest of this section is that
earlier comparison, from our own runs on commit 3223a60 (``signoff sim`` of ``model`` and ``mc``
at each corner), which explains the x10 gap as a property of that draw.

We looked for a term of the model that is wrong for x10 and found none that accounts for the gap.

- The mirror alone agrees with the model. A scratch deck outside the repository placed 400 copies
  of the x10 and x100 devices of the merged extraction, each with its own draw of the kit's
  mismatch models at tt, with WE and X at 1.45 V and the gate at the 100 nA and 1 uA points of the
  model's mirror sweep. It gave 1.025 % for x10 and 1.029 % for x100 at 10 % of full scale, and
  0.465 and 0.456 % at full scale, against 1.003, 1.005, 0.446 and 0.447 % from the model. A
  400-sample sigma has a standard error of 3.5 %. With only one kind of draw switched on (the
  other coefficients set to zero in a copy of the kit's mismatch parameters), x10 at 10 % gave
  0.976 % from VT (model 0.968 %), 0.116 % from beta (0.112 %) and 0.249 % from the drawn width
  (0.238 %).
- Another draw of the macro agrees too. ``signoff sim signoff/kuras.toml mc --corner tt --seed 2
  --samples 60`` gave 1.087, 0.733 and 0.489 % for x10 at 10, 30 and 100 %, so the model lies 8
  to 9 % below it. In that draw x100 is the range that reads low, with the model 27, 22 and 12 %
  above. ``doc/records/model_mc_tt_seed2.csv`` holds that table.
- The default draw is low for x10 in two ways. We fitted the three errors of every sample as a
  part proportional to gm/ID (the VT draws) plus a constant part (width and beta), a scratch fit on
  the post logs of the mc runs. For x10 at tt the VT part has a sigma of 0.85 % at 10 % (model
  0.97 %) and the constant part 0.25 % (model 0.26 %), and the two correlate at -0.33, although the
  kit draws them independently. A negative correlation takes the most off at full scale, where
  the constant part weighs most, which is why the gap grows from 25 to 39 %. The seed-2 draw gives
  1.00 %, 0.28 % and +0.18.

A 30-sample sigma has a standard error of about 13 %. For one range at one level, a circuit whose
true sigma is the model's reads outside 0.8 to 1.25 times the model in about one draw of ten, so
about one draw in three has some range off at 10 %. Every range within 25 % at every level would
need about 100 samples, whose standard error is 7 %.

One term was wrong, though by little. The width term carried the segment factor of the VT term
and left out the input's instances. The scratch deck with only the width draw switched on gave
0.237 % for x100 at 10 % and 0.233 % at full scale, against 0.238 % from the mended term and 0.259
and 0.272 % from the old one. The mend is in the budget's ``width_variance``, which the model
calls with the input's width and instance count traced from the netlist (parameter file format
2). It lowers x10 by 0.002 % at 10 % and by 0.011 % at full scale, so it leaves the x10 gap as it
was.

Noise
-----

The noise spectrum at 100 nA in x1 at tt is compared in ``doc/model_noise.png`` with the
transistors' ``.noise`` spectrum of the noise bench. That spectrum comes from a copy of the noise
bench's run deck that also writes ``inoise_spectrum`` (made by ``make model-records``, outside
CI).

.. image:: model_noise.png
   :width: 90%

Both curves agree within about 20 % from 0.1 Hz to 1 kHz (read from the plot). The amplifiers' noise across the cell
dominates above about 250 Hz and the mirror's flicker noise below. In the model the amplifiers
give 10.4 pA (9.1 from ``ota_we`` and 5.1 from ``ota_ctrl``), the mirror 7.1 pA and the shot noise
5.7 pA, 13.8 pA in all; the noise bench prints 13.1 pA, without shot noise. The model lies above
the transistors around 100 Hz by the shot noise that the bench does not carry. The Noise page
splits the transistors' figure by block and device.

Records
-------

``make model-records`` (outside CI, about 4 CPU-minutes) runs the bench at tt, slow and fast and
the noise bench at tt, and writes:

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - ``doc/records/model_sigma.csv``
     - mismatch sigma of every range from 1 % to 100 % of its full scale at each corner, with the
       range that the controller would choose marked
   * - ``doc/records/model_transfer.csv``
     - systematic error on the same points
   * - ``doc/records/model_noise.csv``
     - model noise densities by part and the transistors' ``.noise`` spectrum, 100 nA in x1, tt
   * - ``doc/model_error.png``, ``doc/model_noise.png``
     - the plots on this page

.. image:: model_error.png
   :width: 90%

Across the ranges the sigma is a sawtooth: from 1.4 % at 10 nA down to 0.27 % at 1 uA in x1, and
in each higher range from about 1.0 % just above 10 % of its full scale down to 0.45 % at full
scale (tt).

Planted fault and tests
-----------------------

The fault ``tests/faults/x1000_short_fingers.patch`` shortens every x1000 finger from 7.9 um to
2 um on both sides of the ratio, and ``make layout`` draws, extracts and merges the mirror again.
The ratio still holds, so only the mismatch figures can catch it. On a scratch copy of the
repository with the patch applied and ``make layout`` run, ``signoff sim signoff/kuras.toml model
--corner tt,slow,fast`` gave 3.68, 3.91 and 3.34 % for x1000 at 10 %, and row ``model_sigma``
failed at every corner.

``tests/test_model.py`` checks the sigma of the hand-written case against the equation worked by
hand, that doubling A_VT or gm/ID quadruples the VT term, the width term with its input side and
without the segment factor, the segment factor, the cascode term, the systematic error and the
sign of each leakage, the shot noise and the noise across the cell, the choice of the worst range
in either order, the tracing of the mirror netlist, and that a missing, garbled or incomplete
parameter file fails. It also checks the table against the hand-made values case
``tests/cases/model_mc_values.csv``, read from one file or split over two, the row
farthest apart in either order, and that a missing file or a missing, repeated, unreadable or
wrongly labelled row fails.
