/* hand-written in the form yosys writes */

module tiny(a, b, y, z);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  output z;
  wire z;
  wire _0_;
  wire _1_;
  wire \n[0] ;
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(a),
    .B(_0_),
    .Y(\n[0] )
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(\n[0] ),
    .Y(y)
  );
  sky130_fd_sc_hd__conb_1 _4_ (
    .HI(_0_)
  );
  sky130_fd_sc_hd__inv_1 _5_ (.A(b), .Y(_1_));
  assign z = _1_;
endmodule
