// Controller of the mixed-signal bench: kuras_ctrl with one ADC strobe a clock, reset into x1
// The shim between ngspice and Icarus reports an error when the analog solver backs up by more
// than one time unit after the digital side has advanced. Backups stay below the analog step of
// 1 us, so the whole design (kuras_ctrl has no timescale of its own) runs in units of 1 us.
`timescale 1us / 1us

module kuras_mixed (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [11:0] adc_code,
    output logic [1:0]  rng
);

  logic [21:0] current;
  logic        valid;
  logic        overrange;
  integer      words;
  time         sampled = 0;

  kuras_ctrl #(
      .RESET_RANGE(2'b00)
  ) controller (
      .clk      (clk),
      .rst_n    (rst_n),
      .adc_code (adc_code),
      .adc_valid(1'b1),
      .rng      (rng),
      .current  (current),
      .valid    (valid),
      .overrange(overrange)
  );

  // The controller registers its word from the ADC code at the rising edge; the bench compares
  // the word with the sensor current at that instant, so the edge's time is logged with it
  always @(posedge clk) sampled <= $time;

  // outputs at the falling edge, when the registers are stable
  initial begin
    words = $fopen("words.txt", "w");
    $fdisplay(words, "# time_us sampled_us rng adc_code current valid overrange");
  end

  always @(negedge clk) begin
    $fdisplay(words, "%0t %0t %0d %0d %0d %0d %0d", $time, sampled, rng, adc_code, current, valid,
              overrange);
    $fflush(words);
  end

endmodule
