module pair(a, b, y);
  input a;
  input b;
  output y;
  wire n;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a),
    .B(b),
    .Y(n)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(n),
    .Y(y)
  );
endmodule
