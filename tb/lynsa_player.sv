// Decoder with its own code list, for co-simulation in ngspice.

`timescale 1ns / 1ps

module lynsa_player (
    input  logic        CLKC,
    input  logic        RSTN,
    output logic [16:0] EN,
    output logic [16:0] HI
);

`ifdef PLAY_STAIRCASE
  localparam int LENGTH = 16;

  function automatic logic [6:0] code_at(input int index);
    code_at = 7'(56 + index);
  endfunction
`elsif PLAY_CHIP
  localparam int LENGTH = 12;

  function automatic logic [6:0] code_at(input int index);
    case (index)
      0:       code_at = 7'd52;
      1:       code_at = 7'd126;
      2:       code_at = 7'd8;
      3:       code_at = 7'd89;
      4:       code_at = 7'd63;
      5:       code_at = 7'd64;
      6:       code_at = 7'd20;
      7:       code_at = 7'd110;
      8:       code_at = 7'd32;
      9:       code_at = 7'd100;
      10:      code_at = 7'd75;
      default: code_at = 7'd40;
    endcase
  endfunction
`else
  $error("define PLAY_STAIRCASE or PLAY_CHIP");
`endif

  logic [4:0] index;
  logic [6:0] code;

  // One code a cycle, then hold the last
  always_ff @(posedge CLKC) begin
    if (!RSTN)
      index <= '0;
    else if (index < 5'(LENGTH - 1))
      index <= index + 5'd1;
  end

  assign code = code_at(int'(index));

  lynsa_decoder decoder (
      .CLKC(CLKC),
      .RSTN(RSTN),
      .CODE(code),
      .EN  (EN),
      .HI  (HI)
  );

endmodule
