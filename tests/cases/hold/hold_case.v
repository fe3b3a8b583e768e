// Two paths of two ebd_inv_1 each, from input ports to output ports; the SDC's min output delays make hold
// violations of two sizes.
module hold_case (a, b, y, z);
  input a, b;
  output y, z;
  wire n1, n2;
  ebd_inv_1 u1 (.A(a), .Y(n1));
  ebd_inv_1 u2 (.A(n1), .Y(y));
  ebd_inv_1 u3 (.A(b), .Y(n2));
  ebd_inv_1 u4 (.A(n2), .Y(z));
endmodule
