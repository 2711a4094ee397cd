// eb_rx_cmp with the lane's latency, for gate-level runs

`timescale 1ns / 1ps

`ifndef LANE_EARLY_PS
  `define LANE_EARLY_PS 0
`endif
`ifndef LANE_LATE_PS
  `define LANE_LATE_PS `LANE_EARLY_PS
`endif
`ifndef LANE_SEED
  `define LANE_SEED 1
`endif

module eb_rx_cmp (INP, INN, Y, IBIAS, VDD, VSS);
  input INP;
  input INN;
  output Y;
  inout IBIAS;
  inout VDD;
  inout VSS;

  reg level;
  integer seed = `LANE_SEED;
  integer delay_ps;

  assign Y = level;

  // The whole lane's delay sits here, because the other models have none. Each
  // edge takes a fixed-seed draw from the window, so that a sampler whose edge
  // falls inside it reads the old or the new bit, as a flop inside its setup
  // time does.
  always @(INP or INN) begin
    delay_ps = $dist_uniform(seed, `LANE_EARLY_PS, `LANE_LATE_PS);
    level <= #(delay_ps / 1000.0) ((INP > INN) ? 1'b1 : (INP < INN) ? 1'b0 : 1'bx);
  end
endmodule
