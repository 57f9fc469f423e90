// Reset test of the envelope decoder from unknown state and inputs.

`timescale 1ns / 1ps

module lynsa_decoder_reset_tb;

  localparam real PERIOD = 3.333;
  localparam int HELD_CYCLES = 8;

  logic        CLKC;
  logic        RSTN;
  logic [6:0]  CODE;
  logic [16:0] EN;
  logic [16:0] HI;

  int unknown_outputs = 0;
  int seed = 7;

  lynsa_decoder dut (.CLKC(CLKC), .RSTN(RSTN), .CODE(CODE), .EN(EN), .HI(HI));

  function automatic int count_unknown(input logic [33:0] bits);
    int count = 0;
    for (int k = 0; k < 34; k++)
      if (bits[k] !== 1'b0 && bits[k] !== 1'b1) count++;
    return count;
  endfunction

  // Random code with some bits unknown or floating
  function automatic logic [6:0] noisy_code(input int value, input int mask);
    logic [6:0] code = 7'(value);
    for (int k = 0; k < 7; k++)
      case ((mask >> (2 * k)) & 3)
        1:       code[k] = 1'bx;
        2:       code[k] = 1'bz;
        default: ;
      endcase
    return code;
  endfunction

  initial begin
    // Everything unknown, then reset for one clock
    #(PERIOD);
    CLKC = 1'b0;
    CODE = 'x;
    RSTN = 1'b0;
    #(PERIOD / 2) CLKC = 1'b1;
    #(PERIOD / 4) CODE = noisy_code($random(seed), $random(seed));
    #(PERIOD / 4) CLKC = 1'b0;

    // Reset held, code moving
    for (int cycle = 0; cycle < HELD_CYCLES; cycle++) begin
      unknown_outputs += count_unknown({EN, HI});
      CODE = (cycle % 2) ? 'x : noisy_code($random(seed), $random(seed));
      #(PERIOD / 2) CLKC = 1'b1;
      #(PERIOD / 4) CODE = 7'($random(seed));
      #(PERIOD / 4) CLKC = 1'b0;
    end
    unknown_outputs += count_unknown({EN, HI});

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
