// Model amplitude and phase at every code through the decoder.

`timescale 1ns / 1ps

module lynsa_model_sweep_tb;

  localparam real PERIOD = 3.333;
  localparam int FULL_SCALE = 126;

  logic        CLKC;
  logic        RSTN = 1'b0;
  logic [6:0]  CODE = '0;
  logic [16:0] EN;
  logic [16:0] HI;
  real         amplitude;
  real         phase;

  lynsa_decoder decoder (.CLKC(CLKC), .RSTN(RSTN), .CODE(CODE), .EN(EN), .HI(HI));
  lynsa_model model (.EN(EN), .HI(HI), .amplitude(amplitude), .phase(phase));

  initial begin
    CLKC = 1'b0;
    forever #(PERIOD / 2) CLKC = ~CLKC;
  end

  initial begin
    string path;
    int table_file;

    if (!$value$plusargs("model_table=%s", path))
      $fatal(1, "lynsa_model_sweep_tb: no table file, give +model_table=PATH");
    table_file = $fopen(path, "w");
    if (table_file == 0) $fatal(1, "lynsa_model_sweep_tb: cannot write %s", path);

    // Reset
    repeat (2) @(negedge CLKC);
    RSTN = 1'b1;

    // Every code, applied on a falling edge and read on the next
    for (int code = 0; code <= FULL_SCALE; code++) begin
      CODE = 7'(code);
      @(negedge CLKC);
      $fwrite(table_file, "%0d %.9e %.6f\n", code, amplitude, phase);
    end

    $fclose(table_file);
    $finish;
  end

endmodule
