// Band search, fine step and closing count

module alnyx_band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        request,
  input  logic [2:0]  command,
  input  logic        manual,
  input  logic        centring_on,
  input  logic [2:0]  manual_band,
  input  logic [15:0] target,
  input  logic [15:0] limit,
  input  logic [15:0] edges,
  input  logic        ring_busy,
  input  logic [11:0] ring_count,
  input  logic        burst_acknowledge,
  output logic        window,
  output logic        burst_request,
  output logic [9:0]  burst_packets,
  output logic        burst_up,
  output logic        bursting_phase,
  output logic        preset,
  output logic [2:0]  band,
  output logic        searching,
  output logic        idle,
  output logic        finished,
  output logic        fail,
  output logic [7:0]  asymmetry,
  output logic        confirmed
);

  localparam logic [2:0] COMMAND_SEARCH  = 3'd0;
  localparam logic [2:0] COMMAND_FINE    = 3'd1;
  localparam logic [2:0] COMMAND_CLOSE   = 3'd2;
  localparam logic [2:0] COMMAND_CONFIRM = 3'd3;
  localparam logic [2:0] COMMAND_CHECK   = 3'd4;

  localparam logic [4:0] IDLE         = 5'd0;
  localparam logic [4:0] SAR          = 5'd1;
  localparam logic [4:0] SAR_WAIT     = 5'd2;
  localparam logic [4:0] BEST         = 5'd3;
  localparam logic [4:0] BEST_WAIT    = 5'd4;
  localparam logic [4:0] NEIGHBOUR    = 5'd5;
  localparam logic [4:0] NEIGHBOUR_WAIT = 5'd6;
  localparam logic [4:0] FINE_START   = 5'd7;
  localparam logic [4:0] FINE_COUNT   = 5'd8;
  localparam logic [4:0] FINE_WAIT    = 5'd9;
  localparam logic [4:0] FINE_PUMP    = 5'd10;
  localparam logic [4:0] FINE_RELEASE = 5'd11;
  localparam logic [4:0] CLOSE_COUNT  = 5'd12;
  localparam logic [4:0] CLOSE_WAIT   = 5'd13;
  localparam logic [4:0] CLOSE_MULTIPLY = 5'd14;
  localparam logic [4:0] CONFIRM_COUNT  = 5'd15;
  localparam logic [4:0] CONFIRM_WAIT   = 5'd16;
  localparam logic [4:0] DONE         = 5'd17;
  localparam logic [4:0] FAILED       = 5'd18;
  localparam logic [4:0] CHECK_COUNT  = 5'd19;
  localparam logic [4:0] CHECK_WAIT   = 5'd20;

  localparam logic [1:0] WINDOW_IDLE  = 2'd0;
  localparam logic [1:0] WINDOW_OPEN  = 2'd1;
  localparam logic [1:0] WINDOW_CLOSE = 2'd2;

  // Count window and handshake
  logic        busy_sync;
  logic [1:0]  window_state;
  logic [15:0] timer;
  logic        window_long;
  logic        window_start;
  logic        busy_seen;
  logic        count_valid;
  logic [11:0] measured;
  logic signed [17:0] difference;
  logic signed [17:0] accumulator;
  logic signed [13:0] error;
  logic [13:0] distance;

  // Keep each count as its signed distance from the target, saturated to 14 bits, because every step needs
  // only that
  assign measured   = (busy_seen && !busy_sync) ? ring_count : 12'd0;
  assign difference = $signed({4'd0, window_long ? {2'b00, measured} : {measured, 2'b00}}) - $signed({2'b00, target});
  assign error      = accumulator[13:0];
  assign distance   = error[13] ? 14'(-error) : error;

  alnyx_sync u_busy_sync (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (ring_busy),
    .q    (busy_sync)
  );

  // Sequence. The stored register holds the best distance during the search, the first error during the fine
  // step and the counts that the fine step moved after it. One down-counter times the count windows, the
  // burst time-out and the closing check's lock width, and the accumulator holds each count's error and then
  // the closing check's balance.
  logic [4:0]  state;
  logic [1:0]  bit_index;
  logic [2:0]  best_band;
  logic signed [14:0] count_change;
  logic signed [17:0] total;
  logic signed [17:0] total_next;
  logic [2:0]  gain_shift;
  logic        previous_up;
  logic        first;
  logic [4:0]  iteration;
  logic [13:0] stored;
  logic [15:0] fine_packets;
  logic [15:0] packets_per;
  logic [11:0] counts_per;
  logic [11:0] fine_counts;
  logic [7:0]  asym_byte;
  logic [7:0]  distance_left;
  logic        previous_ok;
  logic [15:0] packets_wide;
  logic [12:0] packets_shifted;
  logic        sign_change;
  logic [2:0]  shift_now;

  assign fine_counts      = stored[11:0];
  assign count_change     = 15'(error) - 15'($signed(stored));
  // Halve the fine step's gain each time the error changes sign
  assign sign_change      = !first && (previous_up == error[13]);
  assign shift_now        = (sign_change && gain_shift != 3'd0) ? gain_shift - 3'd1 : gain_shift;
  assign packets_shifted  = {4'd0, distance[8:0]} << shift_now;
  // Pump at most 512 packets between windows, so a far target cannot overshoot the limit in one step
  assign packets_wide     = (distance >= 14'd512 || packets_shifted > 13'd512) ? 16'd512
                                                                                     : {3'd0, packets_shifted};
  assign total_next       = error[13] ? total - $signed({2'b00, packets_wide})
                                      : total + $signed({2'b00, packets_wide});
  // The fine step's net packets are its pump total, and 16 packets a count stand in when it measured no gain
  assign fine_packets     = total[17] ? 16'(-total) : 16'(total);
  assign packets_per      = (fine_packets == 16'd0 || fine_counts == 12'd0) ? 16'd16 : fine_packets;
  assign counts_per       = (fine_packets == 16'd0 || fine_counts == 12'd0) ? 12'd1 : fine_counts;

  // Saturate the closing count's distance from the target to a signed byte
  assign asym_byte        = (!error[13] && error[12:7] != 6'd0) ? 8'h7f
                          : (error[13] && error[12:7] != 6'h3f) ? 8'h80 : error[7:0];
  assign searching        = state >= SAR && state <= FINE_RELEASE;
  assign bursting_phase   = state >= FINE_START && state <= FINE_RELEASE;
  assign preset           = state >= SAR && state <= NEIGHBOUR_WAIT;
  assign idle             = state == IDLE;
  assign finished         = state == DONE || state == FAILED;
  assign fail             = state == FAILED;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      window_start   <= 1'b0;
      window_long    <= 1'b0;
      bit_index      <= 2'd2;
      band           <= 3'd0;
      best_band      <= 3'd0;
      total          <= 18'sd0;
      gain_shift     <= 3'd4;
      previous_up    <= 1'b0;
      first          <= 1'b1;
      iteration      <= 5'd0;
      stored         <= 14'd0;
      burst_request  <= 1'b0;
      burst_packets  <= 10'd0;
      burst_up       <= 1'b0;
      asymmetry      <= 8'd0;
      distance_left  <= 8'd0;
      window_state   <= WINDOW_IDLE;
      timer          <= 16'd0;
      window         <= 1'b0;
      busy_seen      <= 1'b0;
      count_valid    <= 1'b0;
      accumulator    <= 18'sd0;
      confirmed      <= 1'b0;
      previous_ok    <= 1'b0;
    end else begin
      window_start <= 1'b0;
      count_valid  <= 1'b0;

      // Close the window after 256 or 1024 cycles, and give up on a stopped ring
      case (window_state)
        WINDOW_IDLE: begin
          if (window_start && !busy_sync) begin
            window_state <= WINDOW_OPEN;
            timer        <= window_long ? 16'd1023 : 16'd255;
            window       <= 1'b1;
            busy_seen    <= 1'b0;
          end
        end
        WINDOW_OPEN: begin
          timer <= timer - 16'd1;
          if (busy_sync) busy_seen <= 1'b1;
          if (timer == 16'd0) begin
            window_state <= WINDOW_CLOSE;
            timer        <= 16'd255;
            window       <= 1'b0;
          end
        end
        WINDOW_CLOSE: begin
          timer <= timer - 16'd1;
          if (!busy_seen || !busy_sync || timer == 16'd0) begin
            window_state <= WINDOW_IDLE;
            count_valid  <= 1'b1;
            accumulator  <= (difference > 18'sd8191) ? 18'sd8191 : (difference < -18'sd8192) ? -18'sd8192
                                                                                             : difference;
          end
        end
        default: window_state <= WINDOW_IDLE;
      endcase

      case (state)
        IDLE: begin
          if (request) begin
            case (command)
              COMMAND_SEARCH: begin
                if (manual) begin
                  band  <= manual_band;
                  state <= FINE_START;
                end else begin
                  band      <= 3'b100;
                  bit_index <= 2'd2;
                  state     <= SAR;
                end
              end
              COMMAND_FINE:  state <= FINE_START;
              COMMAND_CLOSE: state <= CLOSE_COUNT;
              COMMAND_CHECK: state <= CHECK_COUNT;
              COMMAND_CONFIRM: begin
                previous_ok <= 1'b0;
                confirmed   <= 1'b0;
                state       <= CONFIRM_COUNT;
              end
              default: state <= FAILED;
            endcase
          end
        end

        // Count the injected ring at the centre, which must run at the target when locked
        CHECK_COUNT: begin
          window_start <= 1'b1;
          window_long  <= 1'b1;
          state        <= CHECK_WAIT;
        end

        CHECK_WAIT: begin
          if (count_valid) state <= (distance <= 14'd1) ? DONE : FAILED;
        end

        // Binary search, keeping each bit whose band still runs at or above the target
        SAR: begin
          window_start <= 1'b1;
          window_long  <= 1'b0;
          state        <= SAR_WAIT;
        end

        SAR_WAIT: begin
          if (count_valid) begin
            if (error[13]) band[bit_index] <= 1'b0;
            if (bit_index == 2'd0) begin
              state <= BEST;
            end else begin
              band[bit_index - 2'd1] <= 1'b1;
              bit_index <= bit_index - 2'd1;
              state     <= SAR;
            end
          end
        end

        // Count the band found and its slower neighbour, and keep the closer
        BEST: begin
          window_start <= 1'b1;
          state        <= BEST_WAIT;
        end

        BEST_WAIT: begin
          if (count_valid) begin
            best_band     <= band;
            stored        <= distance;
            band          <= (band == 3'd7) ? 3'd6 : band + 3'd1;
            state         <= NEIGHBOUR;
          end
        end

        NEIGHBOUR: begin
          window_start <= 1'b1;
          state        <= NEIGHBOUR_WAIT;
        end

        NEIGHBOUR_WAIT: begin
          if (count_valid) begin
            if (distance >= stored) band <= best_band;
            state <= FINE_START;
          end
        end

        // Pump between full windows until the count is within one of the target
        FINE_START: begin
          total       <= 18'sd0;
          gain_shift  <= 3'd4;
          first       <= 1'b1;
          iteration   <= 5'd0;
          state       <= FINE_COUNT;
        end

        FINE_COUNT: begin
          window_start <= 1'b1;
          window_long  <= 1'b1;
          state        <= FINE_WAIT;
        end

        FINE_WAIT: begin
          if (count_valid) begin
            if (first) stored <= error;
            first       <= 1'b0;
            previous_up <= !error[13];
            iteration   <= iteration + 5'd1;
            // Keep the counts that the fine step moved, in place of the first error, once it is done
            if (distance <= 14'd1) begin
              stored <= first ? 14'd0 : {2'b00, count_change[14] ? 12'(-count_change) : count_change[11:0]};
              state  <= DONE;
            end else if (iteration == 5'd31) begin
              state <= FAILED;
            end else if ((total_next[17] ? 18'(-total_next) : 18'(total_next)) >= {2'b00, limit}) begin
              state <= FAILED;
            end else begin
              gain_shift    <= shift_now;
              burst_packets <= packets_wide[9:0];
              total         <= total_next;
              burst_up      <= !error[13];
              burst_request <= 1'b1;
              timer         <= {3'd0, packets_wide[9:0], 3'b000} + 16'd64;
              state         <= FINE_PUMP;
            end
          end
        end

        // Fail when the ring stops, because a stopped ring gives the pump no window to bring it back
        FINE_PUMP: begin
          timer <= timer - 16'd1;
          if (burst_acknowledge) begin
            burst_request <= 1'b0;
            state         <= FINE_RELEASE;
          end else if (timer == 16'd0) begin
            burst_request <= 1'b0;
            state         <= FAILED;
          end
        end

        FINE_RELEASE: begin
          if (!burst_acknowledge) state <= FINE_COUNT;
        end

        FAILED: begin
          burst_request <= 1'b0;
          if (!request) state <= IDLE;
        end

        // Closing count, then compare its distance with the lock width in counts
        CLOSE_COUNT: begin
          window_start <= 1'b1;
          window_long  <= 1'b1;
          state        <= CLOSE_WAIT;
        end

        CLOSE_WAIT: begin
          if (count_valid) begin
            asymmetry     <= asym_byte;
            distance_left <= asym_byte[7] ? 8'(-asym_byte) : asym_byte;
            timer         <= edges;
            accumulator   <= 18'sd0;
            state <= CLOSE_MULTIPLY;
          end
        end

        // Compare the distance times the packets with the width times the counts by adding the packets and
        // taking off the counts in turn, which keeps the balance between minus one count and one packet
        CLOSE_MULTIPLY: begin
          // Without centring there is no lock width to hold the count to
          if (distance_left == 8'd0 && accumulator <= 18'sd0) begin
            state <= DONE;
          end else if (timer == 16'd0 && accumulator > 18'sd0) begin
            state <= centring_on ? FAILED : DONE;
          end else if (accumulator <= 18'sd0) begin
            accumulator   <= accumulator + $signed({2'b00, packets_per});
            distance_left <= distance_left - 8'd1;
          end else begin
            accumulator <= accumulator - $signed({6'd0, counts_per});
            timer <= timer - 16'd1;
          end
        end

        // Confirm the tracking count in two windows
        CONFIRM_COUNT: begin
          if (!request) begin
            state <= IDLE;
          end else begin
            window_start <= 1'b1;
            window_long  <= 1'b1;
            state        <= CONFIRM_WAIT;
          end
        end

        CONFIRM_WAIT: begin
          if (count_valid) begin
            previous_ok <= distance <= 14'd1;
            confirmed   <= previous_ok && distance <= 14'd1;
            state       <= CONFIRM_COUNT;
          end
        end

        DONE: begin
          if (!request) state <= IDLE;
        end

        default: state <= IDLE;
      endcase
      if (state == IDLE && !request) confirmed <= 1'b0;
    end
  end

endmodule
