Autoranging controller
======================

The controller is not built yet. This page holds the rules that it must follow, so that its
bench and its blanking count can be written against them.

The controller runs on the core supply (VDDD, 1.2 V) from the chip's clock and watches the ADC
code of the output current. It steps one range at a time along the Gray sequence
x1, x10, x100, x1000 (RNG1 RNG0 = 00, 01, 11, 10), so every step changes exactly one bit.
It moves up a range when the code stays above its upper threshold and down when it stays below
its lower threshold, with hysteresis between the two so that a current near a boundary does not
toggle the range.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk, rst_n
     - in
     - core clock, asynchronous reset (low)
   * - adc_code[11:0], adc_valid
     - in
     - ADC sample of the output current and its strobe
   * - rng[1:0]
     - out
     - range code to RNG1 and RNG0 of the macro, Gray
   * - current word, valid
     - out
     - sensor current scaled by the range, and its flag

Blanking after a range change
-----------------------------

After every range change the controller ignores ADC samples for a blanking count, and it
neither flags a current word valid nor takes another range decision until the count has run out.
The count is set per destination range. It must exceed the worst settling time to 1 % over the
CI corners of every neighbouring change into that range, measured in both directions at the
lowest current of the pair's ranges with Cdl = 1 nF. The settling limit of the specification
covers only x100 to x1000 at 100 uA and must not be used for the other changes, because the WE
loop in x1 and x10 is far slower (with a crossover near 1 krad/s, settling to 1 % takes several
milliseconds).

The controller's bench must therefore take these settling times from a transistor bench of all
six changes, not from an assumed figure, and must fail when a current word is flagged valid
inside the blanking time.
