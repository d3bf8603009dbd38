Autoranging controller
======================

The controller (``kuras_ctrl`` in ``rtl/kuras_ctrl.sv``) picks the range of the macro from the
ADC code of the output current and turns each good sample into a current word. It runs on the
core supply (VDDD, 1.2 V) from the chip's 10 MHz core clock and judges one ADC sample at each
strobe of ``adc_valid``. It steps one range at a time along the Gray sequence x1, x10, x100,
x1000 (RNG1 RNG0 = 00, 01, 11, 10), so every step changes exactly one bit of ``rng``. Two samples
in a row at or above the upper threshold move it up a range, and two in a row below the lower
threshold move it down. The thresholds sit far enough apart that the code after a step lands
well inside the new range, so a current near a boundary does not toggle the range.

After every range change the macro needs time to settle, and the sample that was in the ADC
when the range changed belongs to the old range. The controller therefore drops the first strobe
after a change, then lets a blanking count of strobes run out before it flags a word valid or
takes another range decision. The count is set per destination range from the transistor
settling bench.

Every output is a register output, and the reset is asynchronous and active low.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``clk``
     - in
     - core clock, 10 MHz
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``adc_code[11:0]``
     - in
     - ADC sample of the output current, 0 to 4095 for 0 to 1 uA
   * - ``adc_valid``
     - in
     - one-clock strobe of each sample, synchronous to ``clk``
   * - ``rng[1:0]``
     - out
     - range code to RNG1 and RNG0 of the macro, Gray
   * - ``current[21:0]``
     - out
     - last valid word, the code times the range ratio, in LSB of x1 (1 uA/4096 = 244.14 pA)
   * - ``valid``
     - out
     - one-clock strobe, asserted the clock after a strobe whose word is good
   * - ``overrange``
     - out
     - asserted while x1000 reads code 4095

The largest valid word is 4094 x 1000, which fits in 22 bits. A consumer latches ``current`` on
``valid``. For example, code 2000 in x100 gives the word 200000, which is 48.8 uA.

.. list-table:: Registers
   :header-rows: 1

   * - register
     - bits
     - reset
     - function
   * - ``rng``
     - 2
     - 10 (x1000)
     - present range
   * - ``drop``
     - 1
     - 1
     - the next strobe is dropped
   * - ``blank``
     - 16
     - start-up count
     - strobes still blanked after the dropped one
   * - ``above``, ``below``
     - 2 each
     - 0
     - consecutive judged samples at or above UP, below DOWN
   * - ``current``
     - 22
     - 0
     - last valid word
   * - ``valid``
     - 1
     - 0
     - word strobe
   * - ``overrange``
     - 1
     - 0
     - x1000 at code 4095

Thresholds and valid words
--------------------------

.. list-table::
   :header-rows: 1

   * - name
     - code
     - rule
   * - UP
     - 3891 (95 % of 4096)
     - two samples in a row at or above it step x1, x10 and x100 up
   * - DOWN
     - 328 (8 %)
     - two samples in a row below it step x10, x100 and x1000 down, and the lowest valid code of
       x10 to x1000
   * - floor
     - 41 (10 nA)
     - lowest valid code of x1, the lowest current of the specification
   * - top
     - 4095
     - over-range in every range, never valid

After an up step the code falls to about a tenth (3891 becomes about 389, above DOWN), and after a
down step it rises tenfold (327 becomes about 3270, below UP), which gives the hysteresis. A word
is flagged valid when the sample is judged (neither dropped nor blanked) and its code lies in the
range's window, from the floor to 4094 in x1 and from DOWN to 4094 in the other ranges. A sample
that steps the range is still judged in its own range, so its word can be valid.

Code 4095 is where the ADC clips, and 1 mA in x1000 already reads 4096 LSB before clipping, so the
code cannot tell 1 mA from 2 mA. Code 4095 is therefore never valid. In x1 to x100 it counts as
above UP and steps the range up. In x1000 it asserts ``overrange``, which is updated on every
judged sample and cleared by a range change or reset. With a mirror error of +1 % the top valid
reading in x1000 is about 0.99 mA.

Clock and sample rate
---------------------

The clock period is 100 ns, which is the chip's core clock. The logic is a few hundred cells and
closes far faster, so no margin is kept in the period. The ADC is assumed to deliver one sample
every 10 us (100 kS/s) with its conversion finished within one sample period. Every count is in
samples, so at another sample rate the counts must be generated again for that period
(``SAMPLE_US`` in ``kuras/blanking.py``). The clock itself does not enter any count.

Blanking after a range change
-----------------------------

After a change the first strobe is dropped, and the next ``blank`` strobes are ignored. The
first judged strobe then carries a sample that was taken at least the count times 10 us after the
change, because the dropped strobe covers the sample that was in conversion. The count is set per
destination range. It must exceed the worst settling time to 1 % over the corners and both
directions of every neighbouring change into that range, measured with Cdl = 1 nF at the lowest
current the destination reports as valid: 10 nA for x1, and the DOWN code for the others
(0.8 uA, 8 uA and 80 uA). The lowest valid current sets the count because the input device is in
weak inversion there, its gm is proportional to the current, and the Cdl-dominated settling time
grows as 1/I. A count taken at a range boundary instead would be an order of magnitude short in
x1. Below the lowest valid current the settling can take longer than the count, but such words
are not valid, and the unsettled output after a down step reads low, so it can only confirm a
further step down. An up step lands at about 389, above DOWN, where the record's time holds.

The settling limit of the specification covers only x100 to x1000 at 100 uA and must not be used
for the other changes, because the WE loop in x1 and x10 is far slower (with a crossover near
1 krad/s, settling to 1 % takes several milliseconds).

Each count is the worst settling time times a margin of 1.5, divided by the 10 us sample period
and rounded up. ``python3 -m kuras.blanking`` reads the settling record and the power-up record
and writes the counts into ``rtl/kuras_ctrl_blanking.svh`` and the worst settling times into
``tb/kuras_ctrl_settle.svh`` for the testbench (``make blanking``). The counts below are
provisional. They come from estimates in ``tests/cases/settle_provisional.csv`` and
``tests/cases/startup_provisional.csv``, not from a simulation, and will be replaced by the
record of ``make settle-all`` at every corner once it holds all six changes.

.. list-table:: Blanking counts (provisional)
   :header-rows: 1

   * - destination
     - worst settling (estimate)
     - timed at
     - count (samples)
     - blanking
   * - x1
     - 16000 us
     - 10 nA
     - 2400
     - 24 ms
   * - x10
     - 1500 us
     - 0.8 uA
     - 225
     - 2.25 ms
   * - x100
     - 200 us
     - 8 uA
     - 30
     - 0.3 ms
   * - x1000
     - 30 us
     - 80 uA
     - 5
     - 50 us
   * - start-up (x1000)
     - 1000 us
     - power-up within 1 %
     - 150
     - 1.5 ms

Reset
-----

Reset loads x1000 with the start-up count and drops the first strobe after its release. We start in
x1000 because the highest current of the specification would overload x1 500-fold, while in x1000
any current reads valid, steps the range down or asserts ``overrange``. A reset to x1 instead, taken
in x1000 at 500 uA, would read the code 2048 of the sample in flight as 0.5 uA. The dropped strobe
keeps such a sample, taken before the release and possibly in another range, from being read with
the new ratio.

Testbench
---------

``tb/kuras_ctrl_tb.sv`` runs the RTL in Icarus (``make ctrl-sim``, or the ``ctrl_sim`` bench of
``signoff/kuras.toml``) against a behavioural model of the macro and the ADC. The macro's output
is the sensor current divided by the ratio times (1 + e), with a fixed error e of +1 sigma of the
range's mismatch at 10 % of full scale (0.71, 1.05, 1.05 and 1.04 % for x1 to x1000). After a
range change the output moves exponentially from its old value to the new one. The time constant
takes a neighbouring step to within 1 % in the record's worst settling time at the record's
current, and grows as 1/I below that current. Power-up reaches 1 % in the start-up time. A change
of the sensor current within a range reaches the output at once. The ADC samples every 10 us on
its own phase, converts for 8 us and rounds: code = round(I_out / 1 uA x 4096), clipped to 0 to
4095.

The testbench fails on each of the following:

- a range that differs from the one the rules give for the steady current at the end of a case,
  or a valid flag or ``overrange`` that does not match that case's last code,
- a change of more than one step of the sequence, a change decided on a sample taken inside the
  blanking, or a change whose last two samples do not both lie beyond the threshold,
- a valid word of a sample taken before the reset was released or less than the record's worst
  settling time after the change into its range (start-up time after power-up),
- a valid word outside the range's window, or a word that is not the code times the ratio,
- a word further from the sensor current than 3 sigma of the range plus half an LSB times the
  ratio (for 100 nA in x1, 2.1 nA plus 0.12 nA),
- ``overrange`` asserted for any code but 4095 in x1000,
- outputs other than x1000 with ``valid`` and ``overrange`` low during reset.

The cases are power-up at 500 uA, steps through all four ranges in both directions (including
500 uA to 100 nA and back to 0.9 mA), logarithmic ramps from 0.9 mA to 20 nA and back in 150 ms
each, each range's thresholds (one code below UP, at UP, at DOWN, one code below DOWN, and in x1
the floor and one code below it), over-range in x1000 (0.98, 0.99, 1.0 and 2 mA), zero current,
a fall from 5 uA to 10 nA, and resets in x1000 at 500 uA, in x100 at 50 uA, in x10 at 5 uA and in
x1 at 500 nA. Currents outside the over-range case stay at or below 0.95 mA. Unknown outputs are
counted at every falling clock edge from the start of the reset.

``make ctrl-sim`` with the provisional counts (Icarus 13.0, and the same figures with the
distribution's Icarus 12.0) checked 186936 valid words and 51 range changes in 2.17 s of simulated
time, about 30 s of CPU, and printed ``failures = 0`` and ``unknown_outputs = 0``. Cases that change
range last 2.5 times the sum of the worst settling times, so they follow the counts when the record
changes. The command exits non-zero when iverilog or vvp fails or when the log lacks either figure.
The planted fault ``tests/faults/ctrl_x1_blanking_short.patch`` gives a change into x1 the count of
x10, and the same bench then reported 17267 failures, the first a word of a sample taken 2.26 ms
after the change into x1.

Open points
-----------

A reset taken while the macro is in x1 at about 0.2 to 0.3 uA is not covered. The range jumps from
x1 to x1000, and in the model x1000's output starts near the old x1 output and decays slowly at that
current (1/I from the 80 uA of the record). It then reads just above DOWN for up to about 0.15 ms
after the start-up count and is flagged valid at about 80 uA. This was seen in a sweep of the reset
current outside the bench (0.5 uA and above and 0.1 uA and below held). It rests on the model's 1/I
extrapolation far below the record's current, which no transistor run has checked for a jump of
three ranges.
