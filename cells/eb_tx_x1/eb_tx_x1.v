// eb_tx_x1: current-steering H-bridge driver, 1 mA

module eb_tx_x1 (DP, DN, OUTP, OUTN, IBIAS, VCMB, CMS, VDD, VSS);
  input DP;
  input DN;
  output OUTP;
  output OUTN;
  inout IBIAS;
  inout VCMB;
  inout CMS;
  inout VDD;
  inout VSS;

  assign OUTP = DP;
  assign OUTN = DN;
endmodule
