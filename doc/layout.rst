Mirror layout
=============

``mirror_array`` (the four ranges' input and output devices and the output cascode) is drawn by
``layout/mirror_array.py``, a KLayout script that places the kit's ``nmosHV`` and ``ptap1``
PCells and draws the wiring around them. ``make layout`` writes ``build/gds/mirror_array.gds``
and, in the same step, Magic's extraction and the merged netlist that the macro simulates.
The cell is 399 x 282 um (0.113 mm2).

.. image:: mirror_array.png
   :width: 100%

The picture is made by ``make picture`` from the GDS. The wide red straps on the left carry WE,
the ones on the right VSS, and the blue bands are substrate ties.

Floorplan
---------

The cell holds two blocks of horizontal rows under a common thick-oxide box, with a tie band
every 12 rows. The lower block holds x100 and x1000, whose fingers are all W 0.63 um and
L 7.9 um. The upper block holds x10 (W 0.66 um, L 8.25 um) and x1 (W 1.41 um, L 8.84 um). Each
block is described in the script by a table of unit letters, one string a row:

.. code-block:: text

   lower block (bottom to top)          upper block (bottom to top)
   D D D        x 1                     D D D            x 1
   D I D        x 50                    D T T T T T D    x 1
   D i D        x 5                     D U D            x 1
   D o D        x 1                     D T T T T T D    x 1
   D O D        x 1                     D Q P Q D        x 1
   D i D        x 5                     D D D            x 1
   D I D        x 50
   D D D        x 1

I and O are the x1000 input and output chains, i and o those of x100, T and U those of x10,
P and Q those of x1, and D a dummy. Every row starts and ends with a dummy, every block starts
and ends with a dummy row, and the space that a short row leaves is filled with dummy fingers
of that row's size. Each block mirrors about its centre, so the inputs and the output of a range
share a centroid. Only x1000 and x100 are a little off, because their output rows are the two
middle rows of the lower block, so each output sits 0.90 um (half a row) above or below the
centroid of its input. A VT gradient would have to reach about 200 mV/mm before that offset
cost 0.1 %.

A chain is one unit of the schematic with its series segments. An x1000 or x100 input chain
fills one row as two diffusions of two 10-finger segments each: A and B share their middle
node, and so do C and D, because an even finger count puts the same node on both outer stripes
of a segment. The single-finger chains (x1 and x10, and every output) share diffusion all along,
and the five x10 input chains of a row alternate in direction so that neighbours share their WE
or VSS stripe. The x1 output is split into two halves on either side of the x1 input, joined by
a first-metal line over the input.

Dummies have their own diffusion and take their gate contacts on top, so the row's gate bar can
pass below them. LVS drops them because their gate, source and drain are all on VSS.

Wiring
------

Every gate finger has a contact on a poly bar below the row, under a first-metal bar that runs
left to the gate's trunk. Local chain nodes use a first-metal comb above the row or a
second-metal track over it. The WE and VSS stripes have a via stack to vertical third-metal
straps, 12 um wide over the x1000 and x100 chains and 1 um elsewhere. WE straps run towards the
WE bar between the blocks, and VSS straps run away from it to a VSS bar at the block's far edge.
The two VSS bars meet in a trunk on the right. X and the four gates leave on the left in
third-metal trunks, and the cascode (W 20 um, L 1 um, two fingers) sits below them with its own
tie, which reaches VSS through the substrate only.

The x1000 and x100 outputs take their source from the middle VSS strap of the x1000 chains, at
mid-height, through a second-metal line. The potential there is close to the mean of the
inputs' source taps, which keeps the IR drop out of the ratio (see below).

.. list-table:: Ports (labelled on metal in the top cell)
   :header-rows: 1

   * - port
     - metal
     - place
   * - WE
     - Metal3
     - left end of the WE bar between the blocks
   * - X, G0, G1, G2, G3
     - Metal3
     - top of the trunks on the left
   * - VSS
     - Metal3
     - foot of the trunk on the right
   * - IOUT
     - Metal2
     - above the cascode's drain
   * - VCAS
     - Metal1
     - left of the cascode's gate bar

Checks
------

``signoff run signoff/mirror.toml`` judges the drawn cell alone (kind analog). The mismatch row
simulates Magic's per-finger extraction with the bench ``mirror``: WE and X are held at 1.45 V,
a bench servo drives G3 until WE sinks 100 uA (10 % of x1000 full scale), and the bench prints
N I(X) / I(WE) - 1.

.. list-table:: ``signoff run signoff/mirror.toml -j 2`` (SIGNOFF PASS, 29 min wall, 57 CPU-minutes)
   :header-rows: 1

   * - check
     - result
   * - drc (the kit's KLayout decks)
     - no error, 33 to 73 s depending on the machine's load
   * - lvs (Magic and Netgen)
     - circuits match uniquely, 26 s
   * - mirror_sigma_x1000_10, limit 1.5 %
     - 0.88 % tt, 0.90 % slow, 0.84 % fast (30 samples each, extracted layout)
   * - fault x1000_output_on_g2
     - caught by lvs (G2 gains four gates and G3 loses them)

The 90 samples take nearly all of the run's time, about 40 s each on the per-finger netlist
against 14 s on the schematic. The same bench on the schematic read 0.94 % over 100 samples at
tt (``make budget-records``), so the drawn cell adds nothing visible to the mismatch.

Extraction and the merged netlist
---------------------------------

Magic's netlist holds one device a finger: 5,154 fingers, of which 684 are dummy fingers, and
1,911 capacitors. ``kuras/merge.py`` joins the fingers of each drawn unit (same channel nets,
gate, bulk, model, L and finger W) into one instance with ng set and w, ad, as, pd and ps summed,
drops the shorted dummies, and keeps every capacitor. That gives 509 instances, exactly the
schematic's count, and ``signoff/kuras.toml`` simulates this netlist through the cell's
``extracted`` key, where signoff matches it to the schematic again.

.. list-table:: Wiring capacitance per net from Magic (sum of its capacitors on the net)
   :header-rows: 1

   * - net
     - capacitance
     - note
   * - G3
     - 12.6 pF
     - 404 units, 31 fF a unit
   * - G2
     - 1.35 pF
     - 44 units, 31 fF a unit
   * - G1
     - 0.21 pF
     -
   * - G0
     - 0.10 pF
     -
   * - WE
     - 0.52 pF
     -
   * - X
     - 0.09 pF
     -
   * - VSS
     - 8.27 pF
     -

The schematic had carried 0.5 pF on G3 and 50 fF on G2, so the gate lines are now about 25
times heavier than the estimates. This is wiring alone, on top of the devices' own gate
capacitance, and it loads ``ota_we`` in x1000 and x100.

.. list-table:: Run times on the merged netlist, one process each, tt
   :header-rows: 1

   * - command
     - wall time
     - figures
   * - ``signoff sim signoff/kuras.toml transfer --corner tt``
     - 131 s (83 s with ``--schematic``)
     - every range measured, worst error 0.0011 %
   * - ``signoff sim signoff/kuras.toml pm_rgc --corner tt``
     - 320 s
     - 86.8 to 87.7 deg over the measured cases; x10 and x100 at 10 % still have no cold
       operating point, as on the schematic
   * - ``signoff sim signoff/kuras.toml pm_we --corner tt``
     - 27 min
     - worst measured case 49.0 deg (x1 at 10 %, Rs 100 ohm, Cdl 1 nF), x1000 at least 69.6 deg;
       the 14 cases of x10 and x100 at 10 % have no cold operating point, as on the schematic

The schematic run of the transfer bench no longer carries the wire loads that the cell had
before it was drawn, so the 83 s is a little optimistic. pm_we was run because G3 now carries
12.6 pF of wiring, and its figures at tt are those of the schematic run. pm_ctrl and the other
corners were not run on the merged netlist here.

IR drop in the straps
---------------------

The extraction is capacitance only, so the metal resistance is worked out here. At x1000 full
scale 1 mA flows from WE through the 100 input chains into the five VSS straps. What matters is
the difference between the input's and the output's source potentials, because 1 mV there
shifts the ratio by about 0.5 % (gm/ID of 5). The kit's figures are 0.088 ohm per square for
Metal2 and Metal3, 9 ohm per via and 17 ohm per contact.

The output's source is taken from the middle one of the five source straps, at mid-height. By
hand, each 12 um strap of Metal3 is 1.66 ohm from the top x1000 row to the VSS bar and carries
200 uA at its foot. With the current fed in evenly along the strap, the mean of the inputs' taps
sits R I H / 3 = 111 uV above the foot and the output's tap at mid-height 3/8 R I H = 124 uV.
The 8 um bar adds 0.18 ohm between neighbouring straps, which puts the five feet at 364, 328,
255, 146 and 0 uV above the trunk, 219 uV on average against 255 uV for the middle strap. The
local path (contact, via stack and, for the output, its 108 um of Metal2) adds 70 uV to each
input chain (10 uA in five stripes of 35 ohm) and 54 uV to the output (1 uA in 54 ohm). The
output's source therefore sits at most (124 - 111) + (255 - 219) + (54 - 70) = 33 uV above the
inputs' mean, which is about -0.02 % at full scale. Taken from the first strap instead, the bar
alone would have cost 145 uV (-0.07 %), which is why the middle strap is used. The drain side
only shifts the inputs' VDS (by at most 0.41 mV) and is far below this.

To back the figure we ran a scratch deck once at tt: the schematic netlist of ``mirror_array``
with the drawn network put in (2,021 resistors: every input chain's source and drain on the
five straps of its row through 35 ohm each, the straps cut at every tapped row, both bars with
their ports, and the output's 54 ohm route to the middle strap), with the bench of
``benches/mirror.sp`` at 1 mA and 100 uA into WE and ``.option reltol=1e-6``.

.. list-table:: ``ngspice -b ir.sp`` and ``ngspice -b plain.sp`` (scratch, tt, schematic with and without the straps)
   :header-rows: 1

   * - current into WE
     - ratio error with the straps
     - ratio error without
     - IR contribution
   * - 1 mA (x1000 full scale)
     - -0.0020 %
     - 0.0000 %
     - -0.0020 %
   * - 100 uA (10 %)
     - -0.0004 %
     - 0.0002 %
     - -0.0006 %

In that run the output's source sat 8 uV above the mean of the inputs' sources (694 against
686 uV), a quarter of the hand estimate, so the hand figure is the safe one and both are far
under the 0.1 % that we allow.

Layout fault
------------

``tests/faults/x1000_output_on_g2.patch`` is a deliberate test bug that the run applies to a
copy: the x1000 output row in the drawing script takes G2 in place of G3, a copy-and-paste slip.
The fault's build is ``make gds``, which redraws the GDS in the copy and removes the merged
netlist, and the lvs check must then fail.

The run above caught it: "caught by lvs: in the layout, port G2 also has 4 sg13_hv_nmos gate;
in the layout, port G3 lacks 4 sg13_hv_nmos gate".
