module clock_fanout (clock, branch);
  input clock;
  output [3:0] branch;
  assign branch = {4{clock}};
endmodule
