module aoi_nor_mux (a1, a2, b1, b2, c1, d, e, f, s, g, y, z, w);
  input a1, a2, b1, b2, c1, d, e, f, s, g;
  output y, z, w;
  assign y = ~((a1 & a2) | (b1 & b2) | c1);
  assign z = ~(d | e | f);
  assign w = ~(s ? g : d);
endmodule
