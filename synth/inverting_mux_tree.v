module inverting_mux_tree (d, s, y);
  input [7:0] d;
  input [2:0] s;
  output y;
  wire [3:0] first;
  wire [1:0] second;
  assign first[0] = ~(s[0] ? d[1] : d[0]);
  assign first[1] = ~(s[0] ? d[3] : d[2]);
  assign first[2] = ~(s[0] ? d[5] : d[4]);
  assign first[3] = ~(s[0] ? d[7] : d[6]);
  assign second[0] = ~(s[1] ? first[1] : first[0]);
  assign second[1] = ~(s[1] ? first[3] : first[2]);
  assign y = ~(s[2] ? second[1] : second[0]);
endmodule
