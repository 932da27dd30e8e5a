// rhbd.v: written by rhbd.verilog from rhbd_tt_1p20V_25C.lib. Do not edit.
`timescale 1ns / 1ps

`celldefine
module rhbd_antenna (A);
  input  A;
endmodule
`endcelldefine

`celldefine
module rhbd_aoi21_x1 (A1, A2, B1, Y);
  input  A1;
  input  A2;
  input  B1;
  output Y;

  assign Y = ~((A1 & A2) | B1);

  specify
    (A1 => Y) = (0.209, 0.164);
    (A2 => Y) = (0.215, 0.166);
    (B1 => Y) = (0.206, 0.108);
  endspecify
endmodule
`endcelldefine

`celldefine
module rhbd_buf_x2 (A, X);
  input  A;
  output X;

  assign X = A;

  specify
    (A => X) = (0.124, 0.126);
  endspecify
endmodule
`endcelldefine

`celldefine
module rhbd_buf_x4 (A, X);
  input  A;
  output X;

  assign X = A;

  specify
    (A => X) = (0.122, 0.110);
  endspecify
endmodule
`endcelldefine

`celldefine
module rhbd_dffdice_x1 (CLK, D, Q);
  input  CLK;
  input  D;
  output Q;
  reg    Q;

  always @(posedge CLK)
    Q <= D;

  specify
    (posedge CLK => (Q +: D)) = (0.381, 0.391);
    $setup(D, posedge CLK, 0.599);
    $hold(posedge CLK, D, -0.174);
  endspecify
endmodule
`endcelldefine

`celldefine
module rhbd_dffdicecom_x1 (CLK, D, Q);
  input  CLK;
  input  D;
  output Q;
  reg    Q;

  always @(posedge CLK)
    Q <= D;

  specify
    (posedge CLK => (Q +: D)) = (0.377, 0.390);
    $setup(D, posedge CLK, 0.533);
    $hold(posedge CLK, D, -0.148);
  endspecify
endmodule
`endcelldefine

`celldefine
module rhbd_fill_x1 ();
endmodule
`endcelldefine

`celldefine
module rhbd_fill_x2 ();
endmodule
`endcelldefine

`celldefine
module rhbd_fill_x4 ();
endmodule
`endcelldefine

`celldefine
module rhbd_inv_x1 (A, Y);
  input  A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.116, 0.104);
  endspecify
endmodule
`endcelldefine

`celldefine
module rhbd_inv_x2 (A, Y);
  input  A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.083, 0.077);
  endspecify
endmodule
`endcelldefine

`celldefine
module rhbd_inv_x4 (A, Y);
  input  A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.064, 0.060);
  endspecify
endmodule
`endcelldefine

`celldefine
module rhbd_mux2_x1 (A0, A1, S, X);
  input  A0;
  input  A1;
  input  S;
  output X;

  assign X = (A0 & ~S) | (A1 & S);

  specify
    (A0 => X) = (0.177, 0.199);
    (A1 => X) = (0.178, 0.200);
    (S => X) = (0.223, 0.242);
  endspecify
endmodule
`endcelldefine

`celldefine
module rhbd_nand2_x1 (A, B, Y);
  input  A;
  input  B;
  output Y;

  assign Y = ~(A & B);

  specify
    (A => Y) = (0.122, 0.158);
    (B => Y) = (0.125, 0.160);
  endspecify
endmodule
`endcelldefine

`celldefine
module rhbd_nand3_x1 (A, B, C, Y);
  input  A;
  input  B;
  input  C;
  output Y;

  assign Y = ~(A & B & C);

  specify
    (A => Y) = (0.124, 0.211);
    (B => Y) = (0.125, 0.215);
    (C => Y) = (0.128, 0.217);
  endspecify
endmodule
`endcelldefine

`celldefine
module rhbd_nor2_x1 (A, B, Y);
  input  A;
  input  B;
  output Y;

  assign Y = ~(A | B);

  specify
    (A => Y) = (0.199, 0.109);
    (B => Y) = (0.198, 0.107);
  endspecify
endmodule
`endcelldefine

`celldefine
module rhbd_nor3_x1 (A, B, C, Y);
  input  A;
  input  B;
  input  C;
  output Y;

  assign Y = ~(A | B | C);

  specify
    (A => Y) = (0.299, 0.110);
    (B => Y) = (0.295, 0.109);
    (C => Y) = (0.289, 0.108);
  endspecify
endmodule
`endcelldefine

`celldefine
module rhbd_oai21_x1 (A1, A2, B1, Y);
  input  A1;
  input  A2;
  input  B1;
  output Y;

  assign Y = ~((A1 | A2) & B1);

  specify
    (A1 => Y) = (0.252, 0.168);
    (A2 => Y) = (0.248, 0.162);
    (B1 => Y) = (0.139, 0.163);
  endspecify
endmodule
`endcelldefine

`celldefine
module rhbd_tap ();
endmodule
`endcelldefine

`celldefine
module rhbd_tiehi (L_HI);
  output L_HI;

  assign L_HI = 1'b1;
endmodule
`endcelldefine

`celldefine
module rhbd_tielo (L_LO);
  output L_LO;

  assign L_LO = 1'b0;
endmodule
`endcelldefine

`celldefine
module rhbd_xnor2_x1 (A, B, Y);
  input  A;
  input  B;
  output Y;

  assign Y = ~(A ^ B);

  specify
    (A => Y) = (0.210, 0.205);
    (B => Y) = (0.207, 0.202);
  endspecify
endmodule
`endcelldefine

`celldefine
module rhbd_xor2_x1 (A, B, X);
  input  A;
  input  B;
  output X;

  assign X = A ^ B;

  specify
    (A => X) = (0.249, 0.189);
    (B => X) = (0.247, 0.184);
  endspecify
endmodule
`endcelldefine
