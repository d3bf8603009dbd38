// Self-checking testbench of kuras_ctrl around a behavioural macro and ADC
`timescale 1ns / 1ps

module kuras_ctrl_tb;

  `include "kuras_ctrl_settle.svh"

  // clock and ADC
  localparam real CLOCK_NS = 100.0;
  localparam real SAMPLE_NS = 10000.0;
  localparam real CONVERSION_NS = 8000.0;
  localparam real FIRST_SAMPLE_NS = 3730.0;
  localparam real LSB_A = 1.0e-6 / 4096.0;

  // thresholds in codes
  localparam int UP = 3891;
  localparam int DOWN = 328;
  localparam int FLOOR = 41;
  localparam int TOP = 4095;

  localparam logic [1:0] X1000 = 2'b10;
  localparam int REPORTED = 40;

  // A case that changes range lasts long enough for a descent from x1000 to x1 and for a reset,
  // each with the blanking margin of 1.5 and room to spare.
  localparam real LONG_MS = 2.5e-3 * (SETTLE_X1_US + SETTLE_X10_US + SETTLE_X100_US
                                      + SETTLE_X1000_US + STARTUP_US);

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [11:0] adc_code = 12'd0;
  logic        adc_valid = 1'b0;
  logic [1:0]  rng;
  logic [21:0] current;
  logic        valid;
  logic        overrange;

  kuras_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .adc_code(adc_code),
      .adc_valid(adc_valid),
      .rng(rng),
      .current(current),
      .valid(valid),
      .overrange(overrange)
  );

  always #(CLOCK_NS / 2) clk = ~clk;

  int failures = 0;
  int unknown_outputs = 0;
  int words = 0;
  int changes = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORTED) $display("FAIL at %0.1f us: %s", $realtime / 1000.0, message);
  endtask

  // ranges by index 0..3 (x1, x10, x100, x1000)
  function automatic int index_of(input logic [1:0] code);
    case (code)
      2'b00: index_of = 0;
      2'b01: index_of = 1;
      2'b11: index_of = 2;
      2'b10: index_of = 3;
      default: index_of = -1;
    endcase
  endfunction

  function automatic real ratio(input int index);
    ratio = 10.0 ** index;
  endfunction

  // Mirror error per range at 10 % of full scale (sigma in %). The macro carries +1 sigma, and a
  // word may be off by 3 sigma plus half an LSB times the ratio.
  function automatic real sigma_pct(input int index);
    case (index)
      0: sigma_pct = 0.71;
      1: sigma_pct = 1.05;
      2: sigma_pct = 1.05;
      default: sigma_pct = 1.04;
    endcase
  endfunction

  function automatic real settle_us(input int index);
    case (index)
      0: settle_us = SETTLE_X1_US;
      1: settle_us = SETTLE_X10_US;
      2: settle_us = SETTLE_X100_US;
      default: settle_us = SETTLE_X1000_US;
    endcase
  endfunction

  function automatic real settle_a(input int index);
    case (index)
      0: settle_a = SETTLE_X1_A;
      1: settle_a = SETTLE_X10_A;
      2: settle_a = SETTLE_X100_A;
      default: settle_a = SETTLE_X1000_A;
    endcase
  endfunction

  function automatic real target(input int index, input real sensor);
    target = sensor / ratio(index) * (1.0 + sigma_pct(index) / 100.0);
  endfunction

  // ADC: code = round(I_out / 1 uA * 4096), clipped to 0..4095
  function automatic int adc(input real output_a);
    real scaled;
    scaled = output_a / LSB_A;
    if (scaled <= 0.0) adc = 0;
    else if (scaled >= 4095.0) adc = TOP;
    else adc = $rtoi(scaled + 0.5);
  endfunction

  function automatic bit in_window(input int index, input int code);
    in_window = code != TOP && code >= (index == 0 ? FLOOR : DOWN);
  endfunction

  // range that a steady current ends in from a given range, by the controller's rules
  function automatic int steady_index(input int start, input real sensor);
    int index;
    int code;
    index = start;
    for (int step = 0; step < 4; step++) begin
      code = adc(target(index, sensor));
      if (code >= UP && index < 3) index++;
      else if (code < DOWN && index > 0) index--;
    end
    steady_index = index;
  endfunction

  // Macro: after a change the output leaves its old value and approaches the new range's output
  // exponentially. The record's settling time holds at and above its current and grows as 1/I
  // below it, and the time constant takes it to 1 % from the step of one neighbouring change
  // (10 times the final value down to it, or a tenth up to it).
  real sensor_a = 0.0;
  int  macro_index = 3;
  real change_ns = 0.0;
  real settle_ns = STARTUP_US * 1000.0;
  real deviation_a = 0.0;
  real tau_ns = STARTUP_US * 1000.0 / $ln(100.0);
  real release_ns = 0.0;

  function automatic real macro_output(input real now);
    macro_output = target(macro_index, sensor_a) + deviation_a * $exp(-(now - change_ns) / tau_ns);
  endfunction

  initial deviation_a = -target(3, sensor_a);

  // samples, the latest two presented to the controller
  real word_ns = -1.0, word_change_ns = 0.0, word_settle_ns = 0.0, word_sensor_a = 0.0;
  int  word_code = 0, word_index = 3;
  real last_ns = -1.0, last_change_ns = 0.0, last_settle_ns = 0.0;
  int  last_code = 0, last_index = 3;
  event strobe;
  event answered;

  initial begin : converter
    real next_ns, taken_ns, taken_change_ns, taken_settle_ns, taken_sensor_a;
    int taken_code, taken_index;
    next_ns = FIRST_SAMPLE_NS;
    forever begin
      #(next_ns - $realtime);
      taken_ns = $realtime;
      taken_code = adc(macro_output(taken_ns));
      taken_index = macro_index;
      taken_change_ns = change_ns;
      taken_settle_ns = settle_ns;
      taken_sensor_a = sensor_a;

      #(CONVERSION_NS);
      @(posedge clk);
      last_ns = word_ns;
      last_change_ns = word_change_ns;
      last_settle_ns = word_settle_ns;
      last_code = word_code;
      last_index = word_index;
      word_ns = taken_ns;
      word_change_ns = taken_change_ns;
      word_settle_ns = taken_settle_ns;
      word_code = taken_code;
      word_index = taken_index;
      word_sensor_a = taken_sensor_a;
      adc_code <= taken_code[11:0];
      adc_valid <= 1'b1;
      ->strobe;
      @(posedge clk);
      adc_valid <= 1'b0;
      @(negedge clk);
      ->answered;
      next_ns += SAMPLE_NS;
    end
  end

  // A sample may carry a range decision or a valid word only when it was taken after the reset
  // was released and at least the record's settling time after the last change.
  function automatic bit settled(input real taken, input real changed, input real needed);
    settled = taken > release_ns && taken - changed >= needed;
  endfunction

  // range changes
  always @(rng) begin : range_change
    int from, to;
    real now, leaving_a, slow_us;
    now = $realtime;
    from = macro_index;
    to = index_of(rng);
    if (to >= 0 && to != from) begin
      if (rst_n === 1'b1) begin
        changes++;
        if (to - from != 1 && from - to != 1)
          fail($sformatf("range x%0g to x%0g is not one step of the Gray sequence",
                         ratio(from), ratio(to)));
        if (word_index != from || last_index != from
            || !settled(word_ns, word_change_ns, word_settle_ns)
            || !settled(last_ns, last_change_ns, last_settle_ns))
          fail($sformatf("change from x%0g decided on a sample taken inside the blanking",
                         ratio(from)));
        else if (to > from && (word_code < UP || last_code < UP))
          fail($sformatf("up from x%0g on codes %0d, %0d", ratio(from), last_code, word_code));
        else if (to < from && (word_code >= DOWN || last_code >= DOWN))
          fail($sformatf("down from x%0g on codes %0d, %0d", ratio(from), last_code, word_code));
      end

      // A reset that jumps to x1000 switches the old output path off, and the output falls by
      // slewing, not by the small-signal 1/I approach: in transistor runs from x1 at 0.25 uA,
      // x10 at 5 uA and x100 at 50 uA (fast corner) it read below DOWN within 6 us.
      leaving_a = macro_output(now);
      slow_us = settle_us(to);
      if (sensor_a < settle_a(to) && rst_n === 1'b1)
        slow_us *= settle_a(to) / (sensor_a > 1.0e-15 ? sensor_a : 1.0e-15);
      tau_ns = slow_us * 1000.0 / $ln(to > from ? 900.0 : 90.0);
      deviation_a = leaving_a - target(to, sensor_a);
      macro_index = to;
      change_ns = now;
      settle_ns = settle_us(to) * 1000.0;
    end
  end

  // outputs at every clock
  always @(negedge clk) begin
    // x or z on any bit makes the parity unknown
    if (^{rng, current, valid, overrange} === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= REPORTED)
        $display("UNKNOWN at %0.1f us: rng %b valid %b overrange %b current %h", $realtime / 1000.0,
                 rng, valid, overrange, current);
    end

    if (rst_n === 1'b0 && (rng !== X1000 || valid !== 1'b0 || overrange !== 1'b0))
      fail("outputs in reset are not x1000 with valid and overrange low");

    if (valid === 1'b1) check_word();
  end

  // overrange only for code 4095 in x1000
  always @(answered)
    if (rst_n === 1'b1 && overrange === 1'b1 && !(index_of(rng) == 3 && word_code == TOP))
      fail($sformatf("overrange for code %0d in x%0g", word_code, ratio(index_of(rng))));

  task automatic check_word;
    real reading, tolerance;
    words++;
    reading = current * LSB_A;
    tolerance = 3.0 * sigma_pct(word_index) / 100.0 * word_sensor_a
                + 0.5 * ratio(word_index) * LSB_A;
    if (!settled(word_ns, word_change_ns, word_settle_ns))
      fail($sformatf(
          "valid word of a sample taken %0.1f us after the change into x%0g (settles in %0.1f us)",
          (word_ns - word_change_ns) / 1000.0, ratio(word_index), word_settle_ns / 1000.0));
    if (!in_window(word_index, word_code))
      fail($sformatf("valid word of code %0d in x%0g", word_code, ratio(word_index)));
    if (current != $rtoi(word_code * ratio(word_index)))
      fail($sformatf("word %0d is not code %0d times x%0g", current, word_code, ratio(word_index)));
    if (reading - word_sensor_a > tolerance || word_sensor_a - reading > tolerance)
      fail($sformatf("word reads %0.4g A for %0.4g A (tolerance %0.3g A)",
                     reading, word_sensor_a, tolerance));
  endtask

  // the state once a case has settled: range, valid and overrange of the next strobe
  task automatic expect_settled(input int want, input string label);
    int index;
    bit valid_wanted;
    @(strobe);
    @(negedge clk);
    @(negedge clk);
    index = index_of(rng);
    valid_wanted = word_index == index && in_window(index, word_code);
    if (index != want)
      fail($sformatf("%s: range x%0g, expected x%0g", label, ratio(index), ratio(want)));
    else if (valid !== valid_wanted)
      fail($sformatf("%s: valid %b for code %0d in x%0g", label, valid, word_code, ratio(index)));
    if (overrange !== (index == 3 && word_code == TOP))
      fail($sformatf("%s: overrange %b for code %0d in x%0g",
                     label, overrange, word_code, ratio(index)));
  endtask

  // a steady current held for a time, then checked
  task automatic hold(input real sensor, input real ms, input string label);
    int want;
    want = steady_index(index_of(rng), sensor);
    sensor_a = sensor;
    #(ms * 1.0e6);
    expect_settled(want, label);
  endtask

  // the current that reads a given code in a range
  function automatic real at_code(input int index, input int code);
    at_code = code * LSB_A * ratio(index) / (1.0 + sigma_pct(index) / 100.0);
  endfunction

  task automatic ramp(input real from, input real to, input real ms);
    int steps;
    steps = $rtoi(ms * 1.0e6 / SAMPLE_NS);
    for (int step = 0; step <= steps; step++) begin
      sensor_a = from * (to / from) ** (real'(step) / steps);
      #(SAMPLE_NS);
    end
  endtask

  task automatic reset_pulse(input real ns);
    rst_n = 1'b0;
    #(ns);
    rst_n = 1'b1;
    release_ns = $realtime;
  endtask

  // the thresholds of one range, entered from a mid-scale current and left settled there
  task automatic thresholds(input int index);
    string name;
    name = $sformatf("x%0g", ratio(index));
    hold(at_code(index, 2000), LONG_MS, {name, " mid-scale"});
    hold(at_code(index, UP - 1), 2.0, {name, " one code below UP"});
    hold(at_code(index, DOWN), 2.0, {name, " at DOWN"});
    if (index == 0) begin
      hold(at_code(index, FLOOR), 2.0, "x1 at the floor");
      hold(at_code(index, FLOOR - 1), 2.0, "x1 one code below the floor");
    end
    hold(at_code(index, DOWN - 1), LONG_MS, {name, " one code below DOWN"});
    hold(at_code(index, 2000), LONG_MS, {name, " mid-scale again"});
    hold(at_code(index, UP), LONG_MS, {name, " at UP"});
  endtask

  initial begin
    sensor_a = 500.0e-6;
    deviation_a = -target(3, sensor_a);
    #(1234.0);
    rst_n = 1'b1;
    release_ns = $realtime;
    hold(500.0e-6, LONG_MS, "power-up at 500 uA");

    // steps across the ranges
    hold(200.0e-6, 5.0, "x1000 at 200 uA");
    hold(20.0e-6, LONG_MS, "step to 20 uA");
    hold(2.0e-6, LONG_MS, "step to 2 uA");
    hold(200.0e-9, LONG_MS, "step to 200 nA");
    hold(700.0e-9, 5.0, "step to 700 nA");
    hold(5.0e-6, LONG_MS, "step to 5 uA");
    hold(50.0e-6, LONG_MS, "step to 50 uA");
    hold(500.0e-6, LONG_MS, "step to 500 uA");
    hold(100.0e-9, LONG_MS, "fall from 500 uA to 100 nA");
    hold(900.0e-6, LONG_MS, "rise from 100 nA to 900 uA");

    // ramps
    ramp(900.0e-6, 20.0e-9, 150.0);
    hold(20.0e-9, LONG_MS, "end of the ramp down");
    ramp(20.0e-9, 900.0e-6, 150.0);
    hold(900.0e-6, LONG_MS, "end of the ramp up");

    // thresholds, from the top down
    for (int index = 3; index >= 0; index--) thresholds(index);

    // over-range in x1000
    hold(500.0e-6, LONG_MS, "x1000 at 500 uA");
    hold(980.0e-6, 2.0, "x1000 at 0.98 mA");
    hold(990.0e-6, 2.0, "x1000 at 0.99 mA");
    hold(1.0e-3, 2.0, "x1000 at 1.0 mA");
    hold(2.0e-3, 2.0, "x1000 at 2 mA");
    hold(500.0e-6, 2.0, "x1000 back at 500 uA");

    // zero current and the fall to the lowest current
    hold(0.0, LONG_MS, "zero current");
    hold(5.0e-6, LONG_MS, "x10 at 5 uA");
    hold(10.0e-9, LONG_MS, "fall from 5 uA to 10 nA");

    // resets in every range
    hold(500.0e-6, LONG_MS, "x1000 at 500 uA");
    reset_pulse(1357.0);
    hold(500.0e-6, LONG_MS, "reset in x1000 at 500 uA");
    hold(50.0e-6, LONG_MS, "x100 at 50 uA");
    reset_pulse(777.0);
    hold(50.0e-6, LONG_MS, "reset in x100 at 50 uA");
    hold(5.0e-6, LONG_MS, "x10 at 5 uA");
    reset_pulse(2345.0);
    hold(5.0e-6, LONG_MS, "reset in x10 at 5 uA");
    hold(500.0e-9, LONG_MS, "x1 at 500 nA");
    reset_pulse(911.0);
    hold(500.0e-9, LONG_MS, "reset in x1 at 500 nA");

    $display("# %0d valid words and %0d range changes checked", words, changes);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
