// One isolation buffer between top-level ports, for the active-cycle energy check.
module cycle (A, SLEEP, X);
  input A;
  input SLEEP;
  output X;

  sky130_fd_sc_hd__lpflow_isobufsrc_8 dut (.A(A), .SLEEP(SLEEP), .X(X));
endmodule
