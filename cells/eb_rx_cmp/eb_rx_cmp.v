// eb_rx_cmp: differential comparator, CMOS output

module eb_rx_cmp (INP, INN, Y, IBIAS, VDD, VSS);
  input INP;
  input INN;
  output Y;
  inout IBIAS;
  inout VDD;
  inout VSS;

  // Equal input levels have no defined result, so Y is unknown there.
  assign Y = (INP > INN) ? 1'b1 : (INP < INN) ? 1'b0 : 1'bx;
endmodule
