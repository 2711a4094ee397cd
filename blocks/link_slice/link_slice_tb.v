// link_slice gate-level testbench

`timescale 1ns/10ps

module link_slice_tb;
  parameter CYCLES = 300;
  // -1 leaves the first lane's Y alone, 0 or 1 holds it there from the
  // cycle STUCK_FROM after reset
  parameter STUCK = -1;
  parameter STUCK_FROM = 0;
  // a cycle at which the first lane's Y is inverted for one bit, or -1
  parameter FLIP_AT = -1;

  reg clk = 1'b0;
  reg rst_n = 1'b0;
  wire [7:0] error_count;
  wire locked;
  integer cycle;
  reg wrong_bit;

  link_slice dut (
    .clk(clk), .rst_n(rst_n), .lane_select(1'b0),
    .error_count(error_count), .locked(locked), .lane2_y(1'b0));

  always #0.5 clk = ~clk;

  initial begin
    // release reset away from the clock edge
    #2.25 rst_n = 1'b1;

    for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
      // hold Y on request, as a dead lane does
      if (cycle == STUCK_FROM && STUCK == 0)
        force dut.lane1_y = 1'b0;
      else if (cycle == STUCK_FROM && STUCK == 1)
        force dut.lane1_y = 1'b1;

      @(posedge clk);

      // send one wrong bit on request, away from the lane's edges
      if (FLIP_AT >= 0 && cycle == FLIP_AT) begin
        #0.25 wrong_bit = ~dut.lane1_y;
        force dut.lane1_y = wrong_bit;
      end else if (FLIP_AT >= 0 && cycle == FLIP_AT + 1) begin
        #0.25 release dut.lane1_y;
      end
    end
    #0.25;
    $display("link_slice: cycles=%0d errors=%0d locked=%0d", CYCLES, error_count, locked);
    $finish;
  end
endmodule
