// eb_bias_ref: 50 uA bias reference, no logic

module eb_bias_ref (IOUT0, IOUT1, IOUT2, IOUT3, VDD, VSS);
  inout IOUT0;
  inout IOUT1;
  inout IOUT2;
  inout IOUT3;
  inout VDD;
  inout VSS;
endmodule
