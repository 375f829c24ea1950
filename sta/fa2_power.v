module fa2_power (A, B, CIN, SUM, COUT);
  input A, B, CIN;
  output SUM, COUT;
  sky130_fd_sc_hd__fa_2 cell (.A(A), .B(B), .CIN(CIN), .SUM(SUM), .COUT(COUT));
endmodule
