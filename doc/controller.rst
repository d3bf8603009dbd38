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
     - ``RESET_RANGE``, 10 (x1000) by default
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
and rounded up. ``python3 -m kuras.blanking`` reads the settling record
(``doc/records/settle_all.csv``, made by ``make settle-all``) and the power-up record
(``doc/records/startup.csv``, made by ``make startup-record``) and writes the counts into
``rtl/kuras_ctrl_blanking.svh`` and the worst settling times into ``tb/kuras_ctrl_settle.svh``
for the testbench (``make blanking``). Both records come from the transistor macro (schematic
blocks, merged extracted mirror) at tt, slow and fast.

.. list-table:: Blanking counts
   :header-rows: 1

   * - destination
     - worst settling to 1 %
     - timed at
     - count (samples)
     - blanking
   * - x1
     - 7795 us (fast, from x10)
     - 10 nA, Rs 10 k
     - 1170
     - 11.7 ms
   * - x10
     - 1413 us (fast, from x100)
     - 0.8 uA, Rs 1 k
     - 212
     - 2.12 ms
   * - x100
     - 214.5 us (fast, from x1000)
     - 8 uA, Rs 100
     - 33
     - 0.33 ms
   * - x1000
     - 37 us (fast, from x100)
     - 80 uA, Rs 100
     - 6
     - 60 us
   * - start-up in x1000
     - 105 us (slow, Cdl 100 pF)
     - power-up at 1 mA
     - 16
     - 0.16 ms
   * - start-up in x1
     - 1249 us (fast, Cdl 1 nF)
     - power-up at 100 nA
     - 188
     - 1.88 ms

The change from x10 to x1 at the fast corner starts from a cell about 58 mV high, because x10 at
70 C cannot sink less than about 14 nA. That state is real, so the record starts the change from
it, and this case sets the x1 count. The power-up record holds the startup bench's cell (Cdl
100 pF) and the same bench with Cdl 1 nF (``startup_cdl``), the largest of the specification.
With 1 nF, x1 at 100 nA sets the x1 start-up count at fast; x1000 comes within 1 % after at
most 103 us with 1 nF and 105 us with 100 pF. The counts follow the x1 loop as reworked for
noise and for margin from 10 nA, which settles about three times faster into x1 at 10 nA and
about four times faster after a power-up than the loop that the earlier counts were taken on.

Reset
-----

Reset loads the range of the parameter ``RESET_RANGE`` with its start-up count and drops the
first strobe after its release. The default is x1000, because the highest current of the
specification would overload x1 500-fold, while in x1000 any current reads valid, steps the
range down or asserts ``overrange``. A chip whose sensor always starts at low current can choose
x1 (``RESET_RANGE = 2'b00``), and the mixed-signal bench does so to climb through every range.
No other range has a start-up count. The dropped strobe keeps a sample taken before the release,
possibly in another range, from being read with the new ratio.

A reset during operation jumps to x1000 from whatever range was selected. In transistor runs of
that jump at the fast corner (x1 at 0.25 uA, x10 at 5 uA and x100 at 50 uA) and at the slow corner
(x1 at 0.25 uA), the output fell below the x1000 DOWN code within 6 us, because the range switch
cuts the old output path and the WE loop slews. These were scratch copies of the settle_all deck
with the ranges and the current changed, not a bench of the project. The start-up count (0.11 ms then,
0.16 ms now) covers them.

Testbench
---------

``tb/kuras_ctrl_tb.sv`` runs the RTL in Icarus (``make ctrl-sim``, or the ``ctrl_sim`` bench of
``signoff/kuras.toml``) against a behavioural model of the macro and the ADC. The macro's output
is the sensor current divided by the ratio times (1 + e), with a fixed error e of +1 sigma of the
range's mismatch at 10 % of full scale (0.71, 1.05, 1.05 and 1.04 % for x1 to x1000). After a
range change the output moves exponentially from its old value to the new one. The time constant
takes a neighbouring step to within 1 % in the record's worst settling time at the record's
current, and grows as 1/I below that current, except after a reset, when the output slews to the
new range in the record's time (see Reset). Power-up reaches 1 % in the start-up time. A change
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

``make ctrl-sim`` with the counts of the records above (Icarus 13.0) checked 110538 valid words and
51 range changes, and printed ``failures = 0`` and
``unknown_outputs = 0``. Cases that change range last 2.5 times the sum of the worst settling
times, so they follow the counts when the record changes. The command exits non-zero when
iverilog or vvp fails or when the log lacks either figure. The planted fault
``tests/faults/ctrl_x1_blanking_short.patch`` gives a change into x1 the count of x10, and the same
bench run on a patched copy then reported 30780 failures.

Before the testbench's reset jumps followed the transistor runs, the model's 1/I approach made the
bench's own reset in x10 at 5 uA, and resets in x1 at 0.2 to 0.3 uA in a sweep of the reset
current, read above DOWN in x1000 after the 0.11 ms start-up count. The transistor runs under Reset show the output below
DOWN within 6 us, so the model was at fault there, not the count.

Mixed-signal bench
------------------

The bench ``mixed`` runs the RTL in Icarus inside ngspice (d_cosim) against the transistor macro
at tt, slow and fast in CI. ``tb/kuras_mixed.sv`` wraps the controller with ``RESET_RANGE`` at x1,
one strobe every clock of 10 us, and logs every output at the falling edge together with the time
of the rising edge at which the word's ADC code was taken. The bench's ADC rounds I(IOUT) to the
nearest of 4096 codes and feeds them through bridges, and the range bits follow VDDD through the
fixture's 1 kohm. The sensor is a Randles cell (Rs 100 ohm, Cdl 1 nF) whose Rct is stepped, so that
the cell at 0.5 V carries 0.5 uA from the power-up, then 5 uA, 50 uA, 500 uA and 50 uA; the
controller must pass x1, x10, x100, x1000 and x100 in turn. The x1 stage lasts 2.3 ms, past the
x1 start-up count. Every word flagged valid is compared with the sensor current at the edge that
sampled it, except the words sampled between a step of the sensor current and the range change
that it causes. Those follow the macro's own response to the step, which the controller cannot
see, and the bench prints them apart. The word of the edge that changes the range is the last of
the old range and is judged. The rows hold the worst word within 2 %, the sequence of ranges, and
at least one valid word in every range of it. Before the sensor was a Randles cell and the words
were judged at their sampling edge, the bench missed at fast (Design failures page). In the CI
run of commit d70d67b the worst word was 0.023 % at tt, 0.040 % at slow and 1.14 % at fast, where
it is the word taken at the change from x10 to x100, and the ranges came in the expected order
with 20 to 37 valid words in each. A run takes about 6.2 ms of simulated time.
