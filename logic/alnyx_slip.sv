// Slip detector on the sampled Gray counts

module alnyx_slip (
  input  logic       divclk,
  input  logic       rst_n,
  input  logic       learn,
  input  logic [1:0] use_tap,
  input  logic [1:0] slip_a,
  input  logic [1:0] slip_b,
  output logic       armed,
  output logic [1:0] flagged,
  output logic       unsteady,
  output logic       slip
);

  logic [3:0] seen_a;
  logic [3:0] seen_b;
  logic [3:0] state_a;
  logic [3:0] state_b;
  logic [3:0] grown_a;
  logic [3:0] grown_b;
  logic [4:0] clean;
  logic [1:0] outside;
  logic [1:0] outside_q;
  logic [1:0] flagged_next;
  logic       unclean;
  logic       grew;

  // Decode each Gray pair 00, 01, 11, 10 into a one-hot position around the count
  assign state_a = 4'b0001 << {slip_a[1], ^slip_a};
  assign state_b = 4'b0001 << {slip_b[1], ^slip_b};
  assign grown_a = seen_a | state_a;
  assign grown_b = seen_b | state_b;

  // A locked ring shows at most two adjacent positions, so opposite positions make the reference unclean
  assign unclean = !armed && ((use_tap[0] && ((grown_a[0] && grown_a[2]) || (grown_a[1] && grown_a[3])))
                           || (use_tap[1] && ((grown_b[0] && grown_b[2]) || (grown_b[1] && grown_b[3]))));

  assign outside      = {(seen_b & state_b) == 4'd0, (seen_a & state_a) == 4'd0} & use_tap;
  assign flagged_next = flagged | (outside & outside_q);
  assign slip         = armed && (flagged_next | ~use_tap) == 2'b11;

  // A new state while learning or a single sample outside the reference is not yet a slip, but it is no sign of
  // lock either, because the tail of a slip can carry the count one state further after the slip is flagged
  assign grew         = !armed && ((use_tap[0] && grown_a != seen_a) || (use_tap[1] && grown_b != seen_b));
  assign unsteady     = unclean || grew || (armed && outside != 2'b00);

  // Learn the reference until it has held for 32 clean cycles, then flag a tap seen outside it twice in a row.
  // Only the armed flag is reset, because the centring's idle state asks for learning from reset on.
  always_ff @(posedge divclk or negedge rst_n) begin
    if (!rst_n) armed <= 1'b0;
    else if (learn || slip || unclean) armed <= 1'b0;
    else if (!armed) armed <= !grew && clean == 5'd31;
  end

  always_ff @(posedge divclk) begin
    if (learn || slip || unclean) begin
      seen_a    <= state_a;
      seen_b    <= state_b;
      clean     <= 5'd0;
      outside_q <= 2'b00;
      flagged   <= 2'b00;
    end else if (!armed) begin
      seen_a <= grown_a;
      seen_b <= grown_b;
      clean  <= grew ? 5'd0 : clean + 5'd1;
    end else begin
      outside_q <= outside;
      flagged   <= flagged_next;
    end
  end

endmodule
