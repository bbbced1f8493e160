// Pair states of CML_BUF_X1
`timescale 1ns / 1ps

module pair_tb;

  reg A_P, A_N, bias;
  wire Y_P, Y_N;

  CML_BUF_X1 dut (.A_P(A_P), .A_N(A_N), .Y_P(Y_P), .Y_N(Y_N), .VBN(bias), .VBP(bias), .VBPT(bias));

  task step(input true_phase, input complement, input level);
    begin
      {A_P, A_N, bias} = {true_phase, complement, level};
      #1;
      $display("A %b%b bias %b Y %b%b", A_P, A_N, bias, Y_P, Y_N);
    end
  endtask

  initial begin
    step(1'b1, 1'b0, 1'bz);
    step(1'b0, 1'b1, 1'bz);
    step(1'b1, 1'b0, 1'b0);
    step(1'b0, 1'b1, 1'b1);
    step(1'b1, 1'b0, 1'bx);
    step(1'b1, 1'b1, 1'bz);
    step(1'b0, 1'b1, 1'b0);
    step(1'b0, 1'b0, 1'b1);
    step(1'bx, 1'b0, 1'bz);
    step(1'b0, 1'bz, 1'bz);
    step(1'b1, 1'b0, 1'bz);
    $finish;
  end

endmodule
