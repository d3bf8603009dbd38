Controller flow
===============

The autoranging controller (``rtl/kuras_ctrl.sv``) is placed and routed with the kit's standard
cells by the stock OpenROAD flow scripts (ORFS, from ``$FLOW_HOME``) on the ``ihp-sg13g2``
platform. We keep only its settings in ``flow/``, and ``flow/run.sh`` runs it from synthesis to
the final GDS in ``build/flow/``, times the routed block with OpenSTA at each Liberty corner and
prints the figures of the ``ctrl_flow`` bench. ``make ctrl-flow`` runs the same script.

.. image:: ctrl_layout.png
   :width: 60%

The picture is made by ``make ctrl-picture`` (``flow/picture.py`` in KLayout) from the final GDS
and shows the routing layers only: Metal1 in blue, Metal3 in red, Metal4 in green and the
TopMetal1 and TopMetal2 supply ring and stripes in orange and pale yellow.

.. list-table:: Files
   :header-rows: 1

   * - file
     - contents
   * - ``flow/config.mk``
     - the flow's design configuration
   * - ``flow/kuras_ctrl.sdc``
     - clock, port delays, loads and derate
   * - ``flow/tracks.tcl``, ``flow/fastroute.tcl``
     - routing tracks and global routing capacity
   * - ``flow/sta.tcl``
     - OpenSTA on the routed netlist at one Liberty corner
   * - ``flow/area.tcl``
     - die and core area and cell count from the final database
   * - ``kuras/flow.py``
     - reads the reports and prints the bench's figures

Setup
-----

Yosys reads the RTL through its built-in slang front end, with ``rtl/`` as the include folder
for the generated blanking counts. The block is floorplanned at 40 % core utilization with the
platform's 17.5 um margin for the supply ring, and placed at a density of 0.6. The flow repairs
timing at both Liberty corners of the platform at once (``CORNERS = slow fast``): slow is
``sg13g2_stdcell_slow_1p08V_125C`` and fast is ``sg13g2_stdcell_fast_1p32V_m40C``, around the core
supply of 1.2 V. Both lie outside the macro's 0 to 70 C, so the result is on the safe side. Timing
repair stops at a setup margin of 0.5 ns and a hold margin of 0.1 ns.

A few settings differ from the platform's defaults because of known traps of the kit:

* The Liberty fanout limit of 8 also binds the clock tree, so ``CTS_CLUSTER_SIZE`` is 8 and the
  root is buffered every 100 um (``CTS_BUF_DISTANCE``).
* The platform's routing tracks do not lie on the cells' grid. Metal1 to Metal5 get tracks of
  0.48 um in x and 0.42 um in y, and global routing keeps 30 % of each layer's capacity free.
  With the platform's own tracks and capacity (``MAKE_TRACKS`` and ``FASTROUTE_TCL`` set back to
  its files on the make command line) the same RTL took 63 s in global and 209 s in detailed
  routing, against 10 s and 96 s with ours, the two runs side by side on this machine.
* The gaps between cells are filled with ``sg13g2_fill_1`` and ``sg13g2_fill_2`` only, because
  decap cells placed there break the Metal1 spacing rule M1.b.

Every OpenROAD step runs on two threads (``NUM_CORES``), which can be raised from the command line.

Constraints
-----------

The block runs from the chip's 10 MHz core clock, so ``clk`` has a period of 100 ns with a setup
uncertainty of 0.5 ns for the clock's jitter. The ADC code, its strobe and the reset come from
registers of the core on the same clock, and every output is read by registers there or at the
macro. Each side outside the block is given 30 % of the period (30 ns input and output delay),
which leaves the controller 40 ns. The inputs are driven by ``sg13g2_buf_2``. ``rng[1:0]`` runs to
the macro's RNG0 and RNG1 at the block's edge and is loaded with 50 fF, and the current word,
``valid`` and ``overrange`` with 20 fF each. ``rst_n`` is timed as a synchronous input, so its
recovery and removal checks are included.

Every cell and net delay is derated by 5 % (``set_timing_derate``, 0.95 early and 1.05 late), in
the flow and in the final check alike.

Timing check
------------

After the flow, ``flow/sta.tcl`` loads one Liberty corner at a time into OpenSTA, reads the routed
netlist, the SDC and the flow's SPEF from OpenRCX, propagates the clock and prints the worst
setup and hold slack. The same SPEF serves both corners, because the platform has a single RC
corner. The slacks agree with the flow's own final report, which loads both corners in one
session, within 2 ps. ``route_violations`` counts the entries of the detailed router's DRC report,
which must agree with the last count in the router's log. The bench fails, and prints no figure,
when the flow stops, a report is missing or a line cannot be read.

Results
-------

These figures were printed by ``signoff sim signoff/kuras.toml ctrl_flow`` on the controller's
first RTL (commit 3190857), from the routed layout with its extracted parasitics. A second run
gave the same figures.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - slow
     - fast
   * - setup slack
     - at least 0 ns
     - 65.62 ns
     - 67.90 ns
   * - hold slack
     - at least 0 ns
     - 0.413 ns
     - 0.174 ns

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - routing violations (limit 0)
     - 0
   * - die area
     - 39361 um2 (198.4 x 198.4 um)
   * - core area
     - 25833 um2
   * - standard cells, without fill
     - 940 (47 registers, 9 clock buffers, 143 repair buffers)

Most of the die is the supply ring and its margin. Synthesis gives 875 cells (10679 um2), most of
them the scaling of the code by 10, 100 and 1000.

The whole bench took 168 s of wall time on this machine and 3.8 minutes of CPU (208 s user, 18 s
system, from ``/usr/bin/time``), of which the flow's detailed routing took 86 s. ``flow/run.sh``
alone took 149 s and 3.3 CPU-minutes.

Not covered
-----------

The routed block is not checked with the kit's DRC or LVS decks here (the flow's own ``make lvs``
does not run as installed), and no metal fill is added. Power is not analysed.
