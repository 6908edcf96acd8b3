// Gray phase count and slip detector

module alnyx_slip (
  input  logic divclk,
  input  logic rst_n,
  input  logic clear,
  input  logic present_a,
  input  logic quarter,
  output logic slip_up,
  output logic slip_down,
  output logic jump,
  output logic wander
);

  logic [1:0] position;
  logic [1:0] previous;
  logic [1:0] older;
  logic       history;
  logic [1:0] delta;
  logic       valid;
  logic       last_up;
  logic [2:0] rise;
  logic [2:0] fall;
  logic [2:0] step_up;
  logic [2:0] step_down;
  logic [3:0] rise_next;
  logic [3:0] fall_next;

  // Decode the Gray pair 00, 01, 11, 10 into a quarter-period position
  assign position = {present_a, present_a ^ quarter};
  assign delta    = position - previous;

  // Count a jump of two quarters in the direction of the last step
  always_comb begin
    step_up   = 3'd0;
    step_down = 3'd0;
    if (valid) begin
      case (delta)
        2'd1: step_up = 3'd1;
        2'd3: step_down = 3'd1;
        2'd2: begin
          if (last_up) step_up = 3'd2;
          else step_down = 3'd2;
        end
        default: ;
      endcase
    end
    rise_next = {1'b0, rise} + {1'b0, step_up};
    fall_next = {1'b0, fall} + {1'b0, step_down};
    if (step_up != 3'd0)
      fall_next = (fall > step_up) ? {1'b0, fall - step_up} : 4'd0;
    if (step_down != 3'd0)
      rise_next = (rise > step_down) ? {1'b0, rise - step_down} : 4'd0;
  end

  // Track the rise above the running minimum and the fall below the running maximum
  always_ff @(posedge divclk or negedge rst_n) begin
    if (!rst_n) begin
      previous  <= 2'd0;
      older     <= 2'd0;
      history   <= 1'b0;
      wander    <= 1'b0;
      valid     <= 1'b0;
      last_up   <= 1'b1;
      rise      <= 3'd0;
      fall      <= 3'd0;
      slip_up   <= 1'b0;
      slip_down <= 1'b0;
      jump      <= 1'b0;
    end else if (clear) begin
      previous  <= position;
      older     <= position;
      history   <= 1'b0;
      wander    <= 1'b0;
      valid     <= 1'b1;
      rise      <= 3'd0;
      fall      <= 3'd0;
      slip_up   <= 1'b0;
      slip_down <= 1'b0;
      jump      <= 1'b0;
    end else begin
      previous <= position;
      older    <= previous;
      history  <= valid;
      valid    <= 1'b1;
      jump     <= valid && delta == 2'd2;

      // Flag three different quarters in three cycles, which a ring in lock never shows, because the fast
      // part of a slip can move more than two quarters in one divided cycle and alias into a step back
      wander <= history && position != previous && previous != older && position != older;
      if (step_up != 3'd0) last_up <= 1'b1;
      if (step_down != 3'd0) last_up <= 1'b0;

      // Flag a full turn one way and restart from here
      slip_up   <= rise_next >= 4'd4;
      slip_down <= fall_next >= 4'd4;
      if (rise_next >= 4'd4 || fall_next >= 4'd4) begin
        rise <= 3'd0;
        fall <= 3'd0;
      end else begin
        rise <= rise_next[2:0];
        fall <= fall_next[2:0];
      end
    end
  end

endmodule
