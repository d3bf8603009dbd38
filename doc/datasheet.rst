KURAS potentiostat datasheet
============================

KURAS is a current-mirror potentiostat macro on IHP SG13G2 for a point-of-care amperometric
sensor ASIC. It holds the cell potential V(RE) - V(WE) at 0.5 V (set by VRE_SET and VWE_SET) and
passes the sensor current, 10 nA to 1 mA flowing from CE through the cell into WE, to the chip's
ADC scaled into 0 to 1 uA. Four ranges divide the current by 1, 10, 100 or 1000 in a programmable
NMOS mirror whose devices follow ratio-dependent sizing. The analog blocks use the kit's sg13_hv
devices on a 3.0 to 3.6 V supply. An autoranging controller in the core's standard cells picks
the range from the ADC code and turns each good sample into a current word.

Unless a line says otherwise, every figure below comes from one ``.ci/run`` on a clean clone of
commit 86bd83d with an empty HOME (2026-12-24), which ran ``signoff run`` on both configurations
and ended SIGNOFF PASS for both.
In that run the leaf cells were simulated from their schematics and the mirror from its merged
extraction (one instance per drawn unit, Magic's capacitances kept). "Model" marks a figure of
the Python model, and "RTL" one of the controller's logic.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - type
     - function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V analog supply and ground
   * - VDDD
     - supply
     - 1.08 to 1.32 V core supply of the range inputs
   * - IBIAS
     - analog in
     - 5 uA bias current, sunk by the macro
   * - VRE_SET, VWE_SET
     - analog in
     - set points of RE and WE, VRE_SET = VWE_SET + 0.5 V, VWE_SET 1.2 to 1.7 V (1.45 V nominal)
   * - CE, RE, WE
     - analog
     - counter, reference and working electrodes
   * - IOUT
     - analog out
     - scaled output current into the ADC's input node (2.6 V)
   * - RNG1, RNG0
     - digital in
     - range code at VDDD levels, Gray

.. list-table:: Range code
   :header-rows: 1

   * - RNG1 RNG0
     - range
     - full scale of the sensor current
     - output at full scale
   * - 00
     - x1
     - 1 uA
     - 1 uA
   * - 01
     - x10
     - 10 uA
     - 1 uA
   * - 11
     - x100
     - 100 uA
     - 1 uA
   * - 10
     - x1000
     - 1 mA
     - 1 uA

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - VDD
     - 3.0 to 3.6 V
   * - VDDD
     - 1.08 to 1.32 V
   * - temperature
     - 0 to 70 C
   * - sensor current
     - 10 nA to 1 mA, from CE through the cell into WE
   * - cell (Randles)
     - Rs 100 ohm to 10 kohm with Rs x full scale at most 0.1 V, Cdl up to 1 nF. The sensor's
       Faradaic branch is Rct beside Cdl, with Rs + Rct = 0.5 V / I at the sensor current I;
       every bench of the project sets the current this way. A sensor that acts as a current
       source is not covered: no bench runs it, and the WE loop in x1000 near full scale is then
       unstable at small Cdl.
   * - ADC input node
     - 2.6 V behind 1 kohm and 1 pF

The corners of CI are tt (3.3 V, 27 C), slow (ss, 3.0 V, 0 C, passives wcs) and fast (ff, 3.6 V,
70 C, passives bcs). The Corner crossings page has the other pairings, run outside CI.

Results
-------

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - source
   * - current error sigma, x1 at 10 / 30 / 100 % (30 samples)
     - 1.5 %
     - 0.67 / 0.45 / 0.29 %
     - 0.69 / 0.46 / 0.30 %
     - 0.64 / 0.43 / 0.28 %
     - extracted mirror
   * - current error sigma, x10
     - 1.5 %
     - 1.15 / 0.76 / 0.49 %
     - 1.18 / 0.78 / 0.50 %
     - 1.09 / 0.72 / 0.47 %
     - extracted mirror
   * - current error sigma, x100
     - 1.5 %
     - 1.07 / 0.70 / 0.45 %
     - 1.10 / 0.72 / 0.46 %
     - 1.01 / 0.66 / 0.43 %
     - extracted mirror
   * - current error sigma, x1000
     - 1.5 %
     - 1.14 / 0.76 / 0.50 %
     - 1.17 / 0.78 / 0.51 %
     - 1.08 / 0.72 / 0.47 %
     - extracted mirror
   * - the drawn mirror alone, x1000 at 10 %, per-finger extraction
     - 1.5 %
     - 0.88 %
     - 0.90 %
     - 0.84 %
     - extracted layout
   * - systematic ratio error, worst range, V(WE) 1.2 to 1.7 V
     - 0.5 %
     - 0.00028 %
     - 0.00020 %
     - 0.0035 %
     - extracted mirror
   * - transfer error, worst of 12 points
     - 0.5 %
     - 0.0016 %
     - 0.00045 %
     - 0.035 %
     - extracted mirror
   * - cell-potential sigma
     - 3 mV
     - 1.17 mV
     - 1.11 mV
     - 1.26 mV
     - extracted mirror
   * - phase margin, control loop
     - 50 deg
     - 71.2 deg
     - 81.0 deg
     - 61.2 deg
     - extracted mirror
   * - phase margin, WE loop
     - 45 deg
     - 59.7 deg
     - 52.2 deg
     - 51.0 deg
     - extracted mirror
   * - phase margin, regulated cascode
     - 45 deg
     - 78.3 deg
     - 80.0 deg
     - 76.2 deg
     - extracted mirror
   * - x100 to x1000 at 100 uA, settling to 1 % / back (a return 100 us after the change)
     - 50 us
     - 18.1 / 2.9 us
     - 22.6 / 3.7 us
     - 14.2 / 1.8 us
     - extracted mirror
   * - quiescent supply current, no sensor current
     - 150 uA
     - 94.4 uA
     -
     -
     - extracted mirror
   * - power-up, output against the op / GIN ripple, worst range
     - 1 % / 10 mV
     - 0.26 % / 0.62 mV
     - 0.38 % / 1.10 mV
     - 0.098 % / 0.41 mV
     - extracted mirror
   * - third gate during a two-bit range change (VDD 3.6 V, VDDD 1.08 V)
     - 300 mV
     - 4.3 mV
     - 3.8 mV
     - 4.8 mV
     - extracted mirror
   * - model sigma, worst range at 10 %
     - 1.5 %
     - 1.01 %
     - 1.03 %
     - 0.95 %
     - model
   * - controller: testbench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     -
     - RTL (Icarus)
   * - controller: setup / hold slack at the slow and fast Liberty corners, 5 % derate
     - 0 ns
     - slow 65.8 / 0.42 ns, fast 68.0 / 0.18 ns
     -
     -
     - routed block
   * - controller: routing violations
     - 0
     - 0
     -
     -
     - routed block
   * - macro and controller together: worst valid word against the sensor current
     - 2 %
     - 0.12 %
     - 0.14 %
     - 0.019 %
     - extracted mirror and RTL

From a settled x1000 the return to x100 is as slow as the x1000 to x100 row of the neighbouring
changes below, and fails 50 us at every corner.

The model's worst sigma agrees with the worst Monte Carlo sigma within 12.9 % (goal
``model_agreement_pct``, at most 25 %), and every range and level within 0.87 to 1.01 times the
Monte Carlo (Mirror error model page). Stretch rows: input noise 13.1, 12.6 and 13.9 pA rms from
0.1 Hz to 1 kHz at 100 nA in x1 against 15 pA (met, Noise page), current error sigma at 10 nA in
x1 at 70 C 1.34 % against 2.5 % (met), cell error at zero current in x1 0.07 to 0.14 mV against
10 mV (met), recovery in x1 after a step from zero to 100 nA within 843 us at worst (met) and
after a 3 uA over-range within 962, 298 and 1189 us at tt, slow and fast (missed at fast against
our own 1000 us), and the supply rejection (met, see Supply rejection). The pending list in
``signoff/pending`` gives every open row with its reason. Every figure of this table is from the
CI run of commit 86bd83d, with the leaf cells as schematics and the mirror as its merged
extraction (the drawn mirror's own row from its per-finger extraction).

.. image:: sigma.png

The Monte Carlo points (tt circles, slow and fast triangles) are those of the CI run of 86bd83d
(``make plots`` with its values table); the model's curves lie at 0.87 to 1.01 times them in
every range (the Mirror error model page). The sawtooth across the ranges comes from the
ratio-dependent sizing. The model curves come
from ``make model-records`` (doc/records/model_sigma.csv).

.. image:: transfer_error.png

The model's systematic error stays within 0.02 % except in x1 below about 100 nA at fast, where
the idle ranges' leakage takes it to -0.35 % at 10 nA (doc/records/model_transfer.csv).

.. image:: loop_gains.png

The worst loop gain of each loop over the cases that CI runs, from the loop benches' runs of
``make plots`` on the circuit of the CI run above (the same margins).

Area
----

The macro takes at least 0.298 mm2, more than twice the technique's paper, which estimates its
whole potentiostat at less than 0.14 mm2 (Mismatch Reduction Techniques for Current-Mirror Based
Potentiostats, Section IV). The MIM capacitors take 0.130 mm2 of it, nearly all in the
amplifiers' compensation, and the drawn mirror 0.113 mm2. The WE amplifier's x1 capacitor C0 is
three 147 um squares (64,800 um2, about 97 pF), one unit fewer than before the x1 loop was set
again for noise, and its 20 pF capacitor on WE takes 13,200 um2. Without the controller the
analog blocks take 0.258 mm2.

.. list-table::
   :header-rows: 1

   * - block
     - devices (um2)
     - MIM (um2)
     - resistor (um2)
     - area (um2)
     - source
   * - bias (``bias``)
     - 300
     - 0
     - 0
     - 300
     - schematic
   * - control amplifier (``ota_ctrl``)
     - 6,520
     - 12,996
     - 2
     - 19,518
     - schematic
   * - regulated cascode amplifier (``ota_rgc``)
     - 176
     - 2,025
     - 0
     - 2,201
     - schematic
   * - WE amplifier (``ota_we``)
     - 4,005
     - 114,603
     - 3,014
     - 121,622
     - schematic
   * - range select (``range_sel``)
     - 53
     - 676
     - 864
     - 1,593
     - schematic
   * - mirror core (``mirror_array``)
     - 22,398
     - 0
     - 0
     - 112,745 (399.3 x 282.4 um)
     - drawn layout, devices from the schematic
   * - controller (``kuras_ctrl``)
     -
     -
     -
     - 40,300, the die (core 26,800 um2, 975 cells)
     - routed block
   * - macro
     - 33,452
     - 130,300
     - 3,880
     - 298,279
     - sum of the blocks

Devices is the gate area, W x L of every MOS device. MIM is w x l of every cap_cmim and resistor
the body w x l of every rhigh. Each device is counted with its multiplier m and once per bit of
a bus instance, and each block as many times as the macro's netlist places it (once each today).
The mirror's area is the bounding box of its drawn layout and the controller's the die of its
routed block. The controller's figures agree with a run of ``flow/run.sh`` on commit 9857206,
which gave a die of 40,335 um2 (200.8 um square), a core of 26,839 um2 and 975 cells.

The amplifiers, the bias and the range select are not drawn. Their area is the sum of the
devices, MIM and resistors in their netlists, which is a lower bound for their layout, because
it leaves out wells, guard rings, spacing and wiring.

``make area`` printed this table and wrote its record, doc/records/area.csv, from the netlists of
the commit named in the record. The figures change with every schematic, so the table is
regenerated rather than edited by hand. ``make area CTRL_AREA=build/flow/area.log`` takes the
controller from a fresh run of ``flow/run.sh`` instead.

Quiescent current
-----------------

With no sensor current the macro draws 86.5 uA from VDD at tt, including the 5 uA bias input,
against 150 uA. The range inputs draw no static current from VDDD.

Supply rejection
----------------

Bench ``psrr`` applies AC on VDD, and separately on VDDD, at 100 uA in x100 (Rs 1 kohm, Cdl
1 nF). DC is taken at 1 mHz, because ngspice's transfer-function analysis stops with a
segmentation fault on this circuit. The targets are our own. A change of VDD over its whole
range (0.6 V) should move the cell by at most 1 mV and the output by at most 0.1 %, and 10 mV of
ripple should move them by at most 0.1 mV and 0.05 % at 1 kHz (the top of the measurement band)
and by at most 1 mV and 0.5 % at 100 kHz.

.. list-table::
   :header-rows: 1

   * - from VDD
     - target
     - tt
     - slow
     - fast
   * - cell potential, DC
     - 1.7 mV/V
     - 0.058
     - 0.11
     - 0.025
   * - cell potential, 1 kHz
     - 10 mV/V
     - 3.2
     - 3.4
     - 3.2
   * - cell potential, 100 kHz
     - 100 mV/V
     - 47
     - 71
     - 26
   * - output, DC
     - 0.17 %/V
     - 0.011
     - 0.021
     - 0.0056
   * - output, 1 kHz
     - 5 %/V
     - 0.65
     - 0.69
     - 0.64
   * - output, 100 kHz
     - 50 %/V
     - 25
     - 37
     - 15

VDDD reaches neither the cell nor the output (below 1e-20 in every unit). From VDD every target
is met. The path is the control amplifier's PMOS output stage, whose gate the Miller capacitor
holds to CE above the first pole; since the control amplifier's pair was reworked for noise, its
higher gm gives the loop enough gain at 1 kHz and 100 kHz to hold the cell (Design failures
page). In practice 10 mV of VDD ripple at 1 kHz moves the cell by about 0.034 mV and the output
by about 0.007 %.

Noise
-----

The input-referred noise at 100 nA in x1 (Rs 1 kohm, Cdl 1 nF) is 13.1 pA rms from 0.1 Hz to 1 kHz
at tt (12.6 pA slow, 13.9 pA fast), from ``.noise`` on the schematic blocks with the merged
extracted mirror (``make noise-record``), within the stretch row's 15 pA. The WE amplifier gives
9.3 pA of it, the mirror 7.1 pA and the control amplifier 5.1 pA at tt. The model gives 13.8 pA at
tt with the sensor's shot noise, 12.6 pA without. The Noise page has the contributions by block
and device and the budget.

.. image:: model_noise.png

Start-up and range changes
--------------------------

After a power-up with the supplies ramped from 0 in 20 us, x1000 comes within 1 % of its operating
point after at most 105 us and x1 after at most 0.70 ms with Cdl 100 pF, and after at most 103 us
and 1.25 ms (x1 at 100 nA, fast) with Cdl 1 nF (``make startup-record``, schematic blocks and
merged extracted mirror). The x100 to x1000 change at 100 uA settles within 23 us (slow):

.. image:: range_change.png

Every neighbouring change, timed at the lowest current that the destination reports as valid
with Cdl 1 nF and the largest Rs that both ranges allow (``make settle-all``,
doc/records/settle_all.csv):

.. list-table::
   :header-rows: 1

   * - change
     - current, Rs
     - tt
     - slow
     - fast
   * - x1 to x10
     - 0.8 uA, 10 k
     - 787 us
     - 641 us
     - 1397 us
   * - x10 to x1
     - 10 nA, 10 k
     - 2.92 ms
     - 3.64 ms
     - 7.80 ms
   * - x10 to x100
     - 8 uA, 1 k
     - 127 us
     - 112 us
     - 210 us
   * - x100 to x10
     - 0.8 uA, 1 k
     - 804 us
     - 661 us
     - 1413 us
   * - x100 to x1000
     - 80 uA, 100
     - 21.5 us
     - 16.2 us
     - 37.4 us
   * - x1000 to x100
     - 8 uA, 100
     - 126 us
     - 111 us
     - 215 us

The controller blanks 11.7 ms after a change into x1, 2.12 ms into x10, 0.33 ms into x100 and
60 us into x1000 (the Autoranging controller page).

Integration
-----------

The chip's ADC must take 0 to 1 uA into a node near 2.6 V and deliver a 12-bit code rounded to
the nearest of 4096 steps, one sample every 10 us, with a one-clock strobe on ``adc_valid``
synchronous to the controller's 10 MHz clock. The blanking counts are in samples, so another
sample rate needs the counts generated again (``SAMPLE_US`` in ``kuras/blanking.py``).
``rng[1:0]`` of the controller drives RNG1 and RNG0 directly at VDDD levels.

A consumer latches ``current[21:0]`` on ``valid``. The word is the code times the range ratio in
steps of 1 uA/4096 (244.14 pA), so code 2000 in x100 gives 200000, which is 48.8 uA. Code 4095 is
never valid, because the ADC clips there and 1 mA in x1000 already reads 4096 steps. The top
valid reading is therefore about 0.99 mA, lower by the mirror's error, and above it ``overrange``
is asserted in x1000. Below 10 nA in x1 no word is valid.

Reset loads x1000 by default, with a start-up count of 0.16 ms. In x1000 a sensor current near
10 nA or below is less than the selected input sinks with its gate on the clamp's floor, so the
cell potential sits well above 0.5 V until the controller has stepped down; the reading itself
is made later in x1. A sensor that must not see this needs ``RESET_RANGE`` x1, with a start-up
count of 1.88 ms, which covers Cdl up to 1 nF. The mixed-signal bench uses that option.

Every valid word is a sample taken after the blanking of its range. A step of the sensor current
within a range is not blanked, so the words that follow it trace the macro's own response. In
x1 with Cdl 1 nF that takes milliseconds.

The layouts of the mirror core and the controller:

.. image:: mirror_array.png
   :width: 60%

.. image:: ctrl_layout.png
   :width: 40%

The plots on this page were drawn by ``python3 -m kuras.plots`` from the folders of the CI run
above and the model's records. ``make plots`` draws them again from fresh runs of the loop and
settle benches and the ``values.csv`` of the last ``make test``.
