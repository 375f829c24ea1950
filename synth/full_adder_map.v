module \$fa (A, B, C, X, Y);
  parameter WIDTH = 1;
  input [WIDTH-1:0] A, B, C;
  output [WIDTH-1:0] X, Y;
  genvar index;
  generate
    for (index = 0; index < WIDTH; index = index + 1) begin : adder
      `FULL_ADDER cell (.A(A[index]), .B(B[index]), .CIN(C[index]), .COUT(X[index]), .SUM(Y[index]));
    end
  endgenerate
endmodule
