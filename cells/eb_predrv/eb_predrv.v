// eb_predrv: pre-driver for the switch gates of eb_tx_x1

module eb_predrv (A, DP_PMOS, DN_PMOS, DP_NMOS, DN_NMOS, VDD, VSS);
  input A;
  output DP_PMOS;
  output DN_PMOS;
  output DP_NMOS;
  output DN_NMOS;
  inout VDD;
  inout VSS;

  assign DP_PMOS = A;
  assign DN_PMOS = ~A;
  assign DP_NMOS = A;
  assign DN_NMOS = ~A;
endmodule
