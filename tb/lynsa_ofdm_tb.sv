// OFDM-like envelope codes through the decoder and the model at 20 MS/s.

`timescale 1ns / 1ps

module lynsa_ofdm_tb;

  localparam real PERIOD = 50.0;
  localparam int MOST_SAMPLES = 1 << 16;

  logic        CLKC;
  logic        RSTN = 1'b0;
  logic [6:0]  CODE = '0;
  logic [16:0] EN;
  logic [16:0] HI;
  real         amplitude;
  real         phase;
  logic [6:0]  codes [MOST_SAMPLES];

  lynsa_decoder decoder (.CLKC(CLKC), .RSTN(RSTN), .CODE(CODE), .EN(EN), .HI(HI));
  lynsa_model model (.EN(EN), .HI(HI), .amplitude(amplitude), .phase(phase));

  initial begin
    CLKC = 1'b0;
    forever #(PERIOD / 2) CLKC = ~CLKC;
  end

  initial begin
    string codes_path;
    string played_path;
    int samples;
    int played_file;

    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "lynsa_ofdm_tb: no codes, give +codes=PATH");
    if (!$value$plusargs("samples=%d", samples) || samples < 1 || samples > MOST_SAMPLES)
      $fatal(1, "lynsa_ofdm_tb: give +samples=N with N from 1 to %0d", MOST_SAMPLES);
    if (!$value$plusargs("played=%s", played_path))
      $fatal(1, "lynsa_ofdm_tb: no output file, give +played=PATH");

    // $readmemh leaves X where the file ends early, so check every code read.
    $readmemh(codes_path, codes, 0, samples - 1);
    for (int index = 0; index < samples; index++)
      if (^codes[index] === 1'bx || codes[index] > 7'd126)
        $fatal(1, "lynsa_ofdm_tb: %s holds no code 0 to 126 at sample %0d", codes_path, index);
    played_file = $fopen(played_path, "w");
    if (played_file == 0) $fatal(1, "lynsa_ofdm_tb: cannot write %s", played_path);

    // Reset
    repeat (2) @(negedge CLKC);
    RSTN = 1'b1;

    // Each code applied on a falling edge and read on the next, after the rising edge registers it
    for (int index = 0; index < samples; index++) begin
      CODE = codes[index];
      @(negedge CLKC);
      if (amplitude != amplitude)
        $fatal(1, "lynsa_ofdm_tb: the model gives no amplitude at sample %0d, code %0d", index, CODE);
      $fwrite(played_file, "%0d %0d %.9e %.6f\n", index, CODE, amplitude, phase);
    end

    $fclose(played_file);
    $finish;
  end

endmodule
