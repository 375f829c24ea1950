module ripple_adder (a, b, cin, sum, cout);
  input [3:0] a, b;
  input cin;
  output [3:0] sum;
  output cout;
  wire [4:0] carry;
  assign carry[0] = cin;
  assign sum = a ^ b ^ carry[3:0];
  assign carry[4:1] = (a & b) | (a & carry[3:0]) | (b & carry[3:0]);
  assign cout = carry[4];
endmodule
