// Self-checking bench of the envelope decoder against the class-G sequence,
// with the array model on its outputs.

`timescale 1ns / 1ps

module lynsa_decoder_tb;

  localparam int UNITS = 17;
  localparam int FULL_SCALE = 126;
  localparam int ARRAY_CU = 63;
  localparam real PERIOD = 3.333;

  logic        CLKC = 1'b0;
  logic        RSTN = 1'b0;
  logic [6:0]  CODE = '0;
  logic [16:0] EN;
  logic [16:0] HI;
  real         amplitude;
  real         phase;

  int failures = 0;
  int weight [UNITS];

  lynsa_decoder dut (.CLKC(CLKC), .RSTN(RSTN), .CODE(CODE), .EN(EN), .HI(HI));
  lynsa_model model (.EN(EN), .HI(HI), .amplitude(amplitude), .phase(phase));

  always #(PERIOD / 2) CLKC = ~CLKC;

  // Cells for a weight, unary units first, by greedy fill
  function automatic logic [16:0] cells_for(input int amount);
    logic [16:0] cells = '0;
    int left = amount;
    for (int unit = 2; unit < UNITS; unit++)
      if (left >= weight[unit]) begin
        cells[unit] = 1'b1;
        left -= weight[unit];
      end
    for (int unit = 1; unit >= 0; unit--)
      if (left >= weight[unit]) begin
        cells[unit] = 1'b1;
        left -= weight[unit];
      end
    return cells;
  endfunction

  function automatic int weighted(input logic [16:0] cells);
    int sum = 0;
    for (int unit = 0; unit < UNITS; unit++)
      if (cells[unit] === 1'b1) sum += weight[unit];
    return sum;
  endfunction

  // Expected outputs from the sequence table
  task automatic expected(input int code, output logic [16:0] enable, output logic [16:0] high);
    int level = (code > FULL_SCALE) ? FULL_SCALE : code;
    if (level <= ARRAY_CU) begin
      enable = cells_for(level);
      high   = '0;
    end else begin
      enable = '1;
      high   = cells_for(level - ARRAY_CU);
    end
  endtask

  task automatic fail(input string what, input int code);
    failures++;
    if (failures <= 20)
      $display("mismatch at code %0d: %s (EN %b, HI %b)", code, what, EN, HI);
  endtask

  // Outputs against one code, sampled after its clock edge
  task automatic check(input int code);
    logic [16:0] enable, high;
    int level = (code > FULL_SCALE) ? FULL_SCALE : code;
    expected(code, enable, high);
    // Icarus 13 gives $isunknown as 1 inside an automatic task, so reduce instead
    if (^{EN, HI} === 1'bx) fail("unknown output", code);
    if (EN !== enable) fail("EN differs from the table", code);
    if (HI !== high) fail("HI differs from the table", code);
    if (weighted(EN) + weighted(HI) != level) fail("weighted sum differs from the code", code);
    if ((HI & ~EN) != '0) fail("a VDD2 cell is not enabled", code);
  endtask

  // Apply on a falling edge, check on the next one
  task automatic play(input int code);
    logic [33:0] held;
    held = {EN, HI};
    CODE = 7'(code);
    #0.1;
    if ({EN, HI} !== held) fail("outputs moved before the clock edge", code);
    @(negedge CLKC);
    check(code);
  endtask

  initial begin
    int code;
    int seed;
    real below;

    weight[0] = 1;
    weight[1] = 2;
    for (int unit = 2; unit < UNITS; unit++) weight[unit] = 4;

    // Reset
    repeat (2) @(negedge CLKC);
    if (EN !== '0 || HI !== '0) fail("not idle in reset", 0);
    RSTN = 1'b1;

    // Every code, up and down, the model rising with the code
    for (code = 0; code < 128; code++) begin
      play(code);
      // Compare so that NaN from unknown outputs also fails.
      if (code > 0 && code <= FULL_SCALE && !(amplitude > below))
        fail($sformatf("model amplitude %.6e V at %.3f deg does not rise over %.6e V of the code below",
                       amplitude, phase, below), code);
      below = amplitude;
    end
    for (code = 127; code >= 0; code--) play(code);

    // Random jumps, fixed seed
    seed = 20261219;
    for (int step = 0; step < 512; step++) begin
      code = $unsigned($random(seed)) % 128;
      play(code);
    end

    // Reset from full scale
    play(126);
    RSTN = 1'b0;
    CODE = 7'd100;
    @(negedge CLKC);
    if (EN !== '0 || HI !== '0) fail("not idle after reset", 100);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
