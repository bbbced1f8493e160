// Testbench of cml_block
`timescale 1ns / 1ps

module cml_block_tb;

  // eight bits of 4 ns, so that the middle of a bit lies well after the ten stages of YA
  localparam real BIT = 4.0;
  localparam [7:0] PATTERN = 8'b10110010;
  localparam [7:0] C_BITS = 8'b11001010;
  localparam [7:0] D_BITS = 8'b10100110;

  reg A_P, A_N, C, D;
  wire YA_P, YA_N, YB_P, YB_N, Z;
  integer passed = 0;
  integer failed = 0;
  integer bit_index;

  cml_block dut (
    .A_P(A_P), .A_N(A_N), .YA_P(YA_P), .YA_N(YA_N), .YB_P(YB_P), .YB_N(YB_N),
    .C(C), .D(D), .Z(Z),
    .VBN(1'bz), .VBP(1'bz), .VBPT(1'bz)
  );

  task check(input [8*4-1:0] name, input found, input expected);
    begin
      if (found === expected) passed = passed + 1;
      else failed = failed + 1;
      $display("bit %0d at %.3f ns: %0s %b, expected %b, %0s", bit_index, $realtime, name, found, expected,
               found === expected ? "pass" : "FAIL");
    end
  endtask

  initial begin
    for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin
      // Drive both phases in one assignment: while they differ in time, the models drive x.
      {A_P, A_N} = {PATTERN[7 - bit_index], ~PATTERN[7 - bit_index]};
      {C, D} = {C_BITS[7 - bit_index], D_BITS[7 - bit_index]};
      #(BIT / 2);

      check("YA_P", YA_P, A_P);
      check("YA_N", YA_N, A_N);
      check("YB_P", YB_P, A_P);
      check("YB_N", YB_N, A_N);
      check("Z", Z, ~(~C & D));
      #(BIT / 2);
    end

    $display("cml_block_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "cml_block_tb: %0d checks failed", failed);
    $finish;
  end

endmodule
