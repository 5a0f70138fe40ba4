// One word of the register file: its pulse generator and eight bits on the P and PN lines.
module enlat_word (CLK, WE, DN, Q);
  input CLK, WE;
  input [7:0] DN;
  output [7:0] Q;
  wire P, PN;

  enlat_pgen gen (.CLK(CLK), .WE(WE), .P(P), .PN(PN));
  enlat_bit bit0 (.DN(DN[0]), .P(P), .PN(PN), .Q(Q[0]));
  enlat_bit bit1 (.DN(DN[1]), .P(P), .PN(PN), .Q(Q[1]));
  enlat_bit bit2 (.DN(DN[2]), .P(P), .PN(PN), .Q(Q[2]));
  enlat_bit bit3 (.DN(DN[3]), .P(P), .PN(PN), .Q(Q[3]));
  enlat_bit bit4 (.DN(DN[4]), .P(P), .PN(PN), .Q(Q[4]));
  enlat_bit bit5 (.DN(DN[5]), .P(P), .PN(PN), .Q(Q[5]));
  enlat_bit bit6 (.DN(DN[6]), .P(P), .PN(PN), .Q(Q[6]));
  enlat_bit bit7 (.DN(DN[7]), .P(P), .PN(PN), .Q(Q[7]));
endmodule
