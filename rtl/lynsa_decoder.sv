// Envelope decoder for the class-G array. It saturates CODE at 126 and maps it
// with the improved sequence: codes up to 63 enable that many Cu on VDD, and
// codes above 63 enable every cell and move Cu weight CODE - 63 onto VDD2.
// EN and HI are decoded ahead of the register and leave straight from its
// flip-flops, because the unit latches sample them asynchronously to CLKC.

`timescale 1ns / 1ps

module lynsa_decoder (
    input  logic        CLKC,
    input  logic        RSTN,
    input  logic [6:0]  CODE,
    output logic [16:0] EN,
    output logic [16:0] HI
);

  // Unit bits: B0 (1 Cu), B1 (2 Cu), then U0 to U14 (4 Cu each)
  function automatic logic [16:0] array_code(input logic [5:0] weight);
    array_code[1:0] = weight[1:0];
    for (int k = 0; k < 15; k++)
      array_code[k + 2] = (k < weight[5:2]);
  endfunction

  logic [6:0]  level;
  logic        upper_range;
  logic [16:0] enable_next;
  logic [16:0] high_next;

  // Saturate and decode
  assign level       = (CODE == 7'd127) ? 7'd126 : CODE;
  assign upper_range = (level > 7'd63);
  assign enable_next = upper_range ? '1 : array_code(level[5:0]);
  assign high_next   = upper_range ? array_code(6'(level - 7'd63)) : '0;

  // Output register
  always_ff @(posedge CLKC) begin
    if (!RSTN) begin
      EN <= '0;
      HI <= '0;
    end else begin
      EN <= enable_next;
      HI <= high_next;
    end
  end

endmodule
