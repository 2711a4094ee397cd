// link_slice: PRBS7 through one lane of the ebterm link

module link_slice (
  input  clk,
  input  rst_n,
  input  lane_select,
  output [7:0] error_count,
  output locked,

  // the first termination's centre tap
  inout  lane1_ct,

  // second lane: its receiver is not drawn yet, so the link nets, the
  // receiver's bias and its output end at pins
  inout  lane2_link_p,
  inout  lane2_link_n,
  inout  lane2_ct,
  inout  lane2_rx_ibias,
  input  lane2_y
);

  wire data;
  wire dp_pmos, dn_pmos, dp_nmos, dn_nmos;
  wire link_p, link_n;
  wire tx_ibias, rx_ibias;
  wire lane1_vcmb, lane1_cms, lane1_icm;
  wire dp2_pmos, dn2_pmos, dp2_nmos, dn2_nmos;
  wire tx2_ibias, lane2_vcmb, lane2_cms, lane2_icm;
  wire lane1_y;
  wire lane1_rise, lane1_fall, lane2_rise, lane2_fall;
  reg  select;

  // pattern
  prbs7_generator pattern (.clk(clk), .rst_n(rst_n), .data(data));

  // first lane
  eb_predrv predrv (
    .A(data), .DP_PMOS(dp_pmos), .DN_PMOS(dn_pmos), .DP_NMOS(dp_nmos), .DN_NMOS(dn_nmos));
  eb_tx_x1 tx (
    .DP_PMOS(dp_pmos), .DN_PMOS(dn_pmos), .DP_NMOS(dp_nmos), .DN_NMOS(dn_nmos),
    .OUTP(link_p), .OUTN(link_n), .IBIAS(tx_ibias), .VCMB(lane1_vcmb), .CMS(lane1_cms), .ICM(lane1_icm));
  eb_cmfb cmfb (.CMS(lane1_cms), .ICM(lane1_icm), .VCMB(lane1_vcmb));
  eb_rterm_s term (.P(link_p), .N(link_n), .CT(lane1_ct));
  eb_rx_cmp rx (.INP(link_p), .INN(link_n), .Y(lane1_y), .IBIAS(rx_ibias));

  // bias for both lanes
  eb_bias_ref bias (
    .IOUT0(tx_ibias), .IOUT1(rx_ibias), .IOUT2(tx2_ibias), .IOUT3(lane2_rx_ibias));

  // second lane, from the same pattern
  eb_predrv predrv2 (
    .A(data), .DP_PMOS(dp2_pmos), .DN_PMOS(dn2_pmos), .DP_NMOS(dp2_nmos), .DN_NMOS(dn2_nmos));
  eb_tx_x2 tx2 (
    .DP_PMOS(dp2_pmos), .DN_PMOS(dn2_pmos), .DP_NMOS(dp2_nmos), .DN_NMOS(dn2_nmos),
    .OUTP(lane2_link_p), .OUTN(lane2_link_n), .IBIAS(tx2_ibias), .VCMB(lane2_vcmb), .CMS(lane2_cms), .ICM(lane2_icm));
  eb_cmfb cmfb2 (.CMS(lane2_cms), .ICM(lane2_icm), .VCMB(lane2_vcmb));
  eb_rterm_b term2 (.P(lane2_link_p), .N(lane2_link_n), .CT(lane2_ct));

  // sample each lane's output on both clock edges
  // The lane select follows the samplers, so that no path from the select
  // flop ends at a falling-edge sampler half a clock later.
  lane_sampler sample1 (.clk(clk), .rst_n(rst_n), .y(lane1_y), .rise(lane1_rise), .fall(lane1_fall));
  lane_sampler sample2 (.clk(clk), .rst_n(rst_n), .y(lane2_y), .rise(lane2_rise), .fall(lane2_fall));

  // lane select
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      select <= 1'b0;
    else
      select <= lane_select;

  // checker
  prbs7_checker check (
    .clk(clk), .rst_n(rst_n),
    .rise(select ? lane2_rise : lane1_rise), .fall(select ? lane2_fall : lane1_fall),
    .error_count(error_count), .locked(locked));

endmodule

module prbs7_generator (
  input  clk,
  input  rst_n,
  output data
);

  reg [6:0] state;

  // x^7 + x^6 + 1
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      state <= 7'h7f;
    else
      state <= {state[5:0], state[6] ^ state[5]};
  assign data = state[6];

endmodule

module lane_sampler (
  input  clk,
  input  rst_n,
  input  y,
  output reg rise,
  output reg fall
);

  reg fall_sample;

  // sample on the rising and on the falling edge
  // The lane's latency spans most of a clock over the corners, so one of the
  // two phases always lies inside the eye.
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      rise <= 1'b0;
    else
      rise <= y;

  always @(negedge clk or negedge rst_n)
    if (!rst_n)
      fall_sample <= 1'b0;
    else
      fall_sample <= y;

  // retime the falling-edge sample to the rising edge
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      fall <= 1'b0;
    else
      fall <= fall_sample;

endmodule

module prbs7_checker (
  input  clk,
  input  rst_n,
  input  rise,
  input  fall,
  output reg [7:0] error_count,
  output reg locked
);

  reg  [4:0] waited;
  reg  valid, overdue;
  wire rise_error, fall_error, rise_locked, fall_locked;
  reg  chosen, decided;
  wire counted = decided ? (chosen ? fall_error : rise_error) : (rise_error && fall_error);

  // time since reset, to 31 clocks
  // The samples of the first two clocks are the samplers' reset values, and
  // after 31 clocks the pattern's first zero is overdue at any lane latency.
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      waited <= 5'd0;
      valid <= 1'b0;
      overdue <= 1'b0;
    end else begin
      if (waited != 5'd31)
        waited <= waited + 5'd1;
      valid <= waited >= 5'd1;
      overdue <= waited >= 5'd30;
    end

  // one check on each phase
  prbs7_check rise_check (
    .clk(clk), .rst_n(rst_n), .sampled(rise), .valid(valid), .overdue(overdue),
    .error(rise_error), .locked(rise_locked));
  prbs7_check fall_check (
    .clk(clk), .rst_n(rst_n), .sampled(fall), .valid(valid), .overdue(overdue),
    .error(fall_error), .locked(fall_locked));

  // keep the first phase to lock, the rising edge on a tie
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      decided <= 1'b0;
      chosen <= 1'b0;
    end else if (!decided && (rise_locked || fall_locked)) begin
      decided <= 1'b1;
      chosen <= !rise_locked;
    end

  // saturating error count
  // Until a phase is kept, a clock counts only when both phases see an error.
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      error_count <= 8'd0;
    else if (counted && error_count != 8'hff)
      error_count <= error_count + 8'd1;

  // lock of the kept phase
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      locked <= 1'b0;
    else
      locked <= decided && (chosen ? fall_locked : rise_locked);

endmodule

module prbs7_check (
  input  clk,
  input  rst_n,
  input  sampled,
  input  valid,
  input  overdue,
  output reg error,
  output locked
);

  reg  [6:0] history;
  reg        primed;
  reg        compared;
  reg  [4:0] good_run;
  wire       compare = valid && (primed || !sampled);
  wire       wrong = sampled != (history[6] ^ history[5]);

  // The generator sends ones while it is held in reset, so the history starts
  // as all ones and the compare starts at the first zero, whatever the lane's
  // latency. An all-zero history predicts a zero, so seven zeros with a zero
  // sampled are an error of their own, because PRBS7 never sends more than
  // six. A lane that sends no zero has errors once the first is overdue.
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      error <= 1'b0;
      compared <= 1'b0;
    end else begin
      error <= compare ? (wrong || (history == 7'd0 && !sampled)) : (valid && overdue);
      compared <= compare;
    end

  // self-synchronising history of received bits
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= 7'h7f;
      primed <= 1'b0;
    end else if (valid) begin
      history <= {history[5:0], sampled};
      if (!sampled)
        primed <= 1'b1;
    end

  // lock after 31 good bits in a row, lost on any error
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      good_run <= 5'd0;
    else if (error)
      good_run <= 5'd0;
    else if (compared && good_run != 5'd31)
      good_run <= good_run + 5'd1;
  assign locked = good_run == 5'd31;

endmodule
