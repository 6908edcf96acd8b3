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

  // The preset and fine-step states are kept contiguous, because the outputs decode them as ranges
  localparam logic [5:0] IDLE              = 6'd0;
  localparam logic [5:0] SAR               = 6'd1;
  localparam logic [5:0] SAR_WAIT          = 6'd2;
  localparam logic [5:0] BEST              = 6'd3;
  localparam logic [5:0] BEST_WAIT         = 6'd4;
  localparam logic [5:0] BEST_ABS          = 6'd5;
  localparam logic [5:0] NEIGHBOUR         = 6'd6;
  localparam logic [5:0] NEIGHBOUR_WAIT    = 6'd7;
  localparam logic [5:0] NEIGHBOUR_COMPARE = 6'd8;
  localparam logic [5:0] FINE_START        = 6'd9;
  localparam logic [5:0] FINE_COUNT        = 6'd10;
  localparam logic [5:0] FINE_WAIT         = 6'd11;
  localparam logic [5:0] FINE_DECIDE       = 6'd12;
  localparam logic [5:0] FINE_ABS          = 6'd13;
  localparam logic [5:0] FINE_SHIFT        = 6'd14;
  localparam logic [5:0] FINE_TOTAL        = 6'd15;
  localparam logic [5:0] FINE_LIMIT_ABS    = 6'd16;
  localparam logic [5:0] FINE_LIMIT        = 6'd17;
  localparam logic [5:0] FINE_PUMP         = 6'd18;
  localparam logic [5:0] FINE_RELEASE      = 6'd19;
  localparam logic [5:0] FINE_MOVED        = 6'd20;
  localparam logic [5:0] FINE_MOVED_ABS    = 6'd21;
  localparam logic [5:0] CLOSE_COUNT       = 6'd22;
  localparam logic [5:0] CLOSE_WAIT        = 6'd23;
  localparam logic [5:0] CLOSE_ABS         = 6'd24;
  localparam logic [5:0] CLOSE_TOTAL       = 6'd25;
  localparam logic [5:0] CLOSE_MULTIPLY    = 6'd26;
  localparam logic [5:0] CONFIRM_COUNT     = 6'd27;
  localparam logic [5:0] CONFIRM_WAIT      = 6'd28;
  localparam logic [5:0] CHECK_COUNT       = 6'd29;
  localparam logic [5:0] CHECK_WAIT        = 6'd30;
  localparam logic [5:0] DONE              = 6'd31;
  localparam logic [5:0] FAILED            = 6'd32;

  localparam logic [1:0] WINDOW_IDLE  = 2'd0;
  localparam logic [1:0] WINDOW_OPEN  = 2'd1;
  localparam logic [1:0] WINDOW_CLOSE = 2'd2;

  logic [5:0]  state;
  logic        busy_sync;
  logic [1:0]  window_state;
  logic        window_long;
  logic        window_start;
  logic        busy_seen;
  logic        count_valid;
  logic [15:0] timer;

  // Datapath registers
  logic signed [17:0] accumulator;
  logic signed [17:0] total;
  logic [13:0] stored;

  // Fine-step and search control
  logic [1:0]  bit_index;
  logic [2:0]  best_band;
  logic [2:0]  gain_shift;
  logic        previous_up;
  logic        first;
  logic [4:0]  iteration;
  logic        previous_ok;

  alnyx_sync u_busy_sync (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (ring_busy),
    .q    (busy_sync)
  );

  // Shared adder
  logic [11:0] measured;
  logic [13:0] scaled;
  logic [17:0] operand_a;
  logic [17:0] operand_b;
  logic        invert;
  logic [17:0] sum;

  logic        negative;
  logic        near_zero;
  logic        positive;
  logic        sign_change;
  logic [2:0]  shift_now;
  logic [9:0]  packets;
  logic [15:0] packets_per;
  logic [11:0] counts_per;
  logic [7:0]  asym_byte;
  logic [13:0] saturated;
  logic        closing_passed;
  logic        closing_failed;
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [13:0] error;
  logic [15:0] fine_packets;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [11:0] fine_counts;

  assign measured = (busy_seen && !busy_sync) ? ring_count : 12'd0;
  assign scaled   = window_long ? {2'b00, measured} : {measured, 2'b00};

  always_comb begin
    operand_a = 18'd0;
    operand_b = 18'd0;
    invert    = 1'b0;
    if (window_state == WINDOW_CLOSE) begin
      operand_a = {4'd0, scaled};
      operand_b = {2'b00, target};
      invert    = 1'b1;
    end else begin
      case (state)
        BEST_ABS, FINE_ABS, FINE_MOVED_ABS: begin
          operand_b = accumulator;
          invert    = negative;
        end
        NEIGHBOUR_COMPARE: begin
          operand_a = accumulator;
          operand_b = {4'd0, stored};
          invert    = !negative;
        end
        FINE_MOVED: begin
          operand_a = accumulator;
          operand_b = {{4{stored[13]}}, stored};
          invert    = 1'b1;
        end
        FINE_SHIFT: begin
          operand_a = accumulator;
          operand_b = accumulator;
        end
        FINE_TOTAL: begin
          operand_a = total;
          operand_b = {8'd0, packets};
          invert    = !burst_up;
        end
        FINE_LIMIT_ABS, CLOSE_TOTAL: begin
          operand_b = total;
          invert    = total[17];
        end
        FINE_LIMIT: begin
          operand_a = accumulator;
          operand_b = {2'b00, limit};
          invert    = 1'b1;
        end
        CLOSE_ABS: begin
          operand_b = {{10{asymmetry[7]}}, asymmetry};
          invert    = asymmetry[7];
        end
        CLOSE_MULTIPLY: begin
          operand_a = accumulator;
          operand_b = positive ? {6'd0, counts_per} : {2'b00, packets_per};
          invert    = positive;
        end
        default: ;
      endcase
    end
  end

  assign sum = operand_a + (operand_b ^ {18{invert}}) + {17'd0, invert};

  // Keep each count as its signed distance from the target, saturated to 14 bits
  assign saturated = (sum[17:13] == {5{sum[17]}}) ? sum[13:0] : {sum[17], {13{!sum[17]}}};

  // Name the count's error and the fine step's gain, which the testbench reads
  assign error        = accumulator[13:0];
  assign fine_packets = total[17] ? 16'(-total) : 16'(total);
  assign fine_counts  = stored[11:0];

  assign negative   = accumulator[17];
  assign near_zero  = accumulator[17:1] == 17'd0 || &accumulator;
  assign positive   = !negative && accumulator != 18'sd0;

  // Halve the fine step's gain each time the error changes sign
  assign sign_change = !first && (previous_up == negative);
  assign shift_now   = (sign_change && gain_shift != 3'd0) ? gain_shift - 3'd1 : gain_shift;

  // Pump at most 512 packets between windows, so a far target cannot overshoot the limit in one step
  assign packets = (accumulator[17:9] != 9'd0) ? 10'd512 : {1'b0, accumulator[8:0]};

  // Use 16 packets a count when the fine step measured no gain
  assign packets_per = (total == 18'sd0 || fine_counts == 12'd0) ? 16'd16 : total[15:0];
  assign counts_per  = (total == 18'sd0 || fine_counts == 12'd0) ? 12'd1 : fine_counts;

  // Saturate the closing count's distance from the target to a signed byte
  assign asym_byte = (!accumulator[13] && accumulator[12:7] != 6'd0) ? 8'h7f
                   : (accumulator[13] && accumulator[12:7] != 6'h3f) ? 8'h80 : accumulator[7:0];

  // Compare the distance times the packets with the width times the counts by adding the packets and taking off
  // the counts in turn, which keeps the balance between minus one count and one packet
  assign closing_passed = burst_packets == 10'd0 && !positive;
  assign closing_failed = timer == 16'd0 && positive;

  assign searching      = state >= SAR && state <= FINE_MOVED_ABS;
  assign bursting_phase = state >= FINE_START && state <= FINE_MOVED_ABS;
  assign preset         = state >= SAR && state <= NEIGHBOUR_COMPARE;
  assign idle           = state == IDLE;
  assign finished       = state == DONE || state == FAILED;
  assign fail           = state == FAILED;

  // Datapath registers, without reset, because every step loads them before it reads them
  always_ff @(posedge clk) begin
    case (window_state)
      WINDOW_IDLE:  if (window_start && !busy_sync) timer <= window_long ? 16'd1023 : 16'd255;
      WINDOW_OPEN:  timer <= (timer == 16'd0) ? 16'd255 : timer - 16'd1;
      WINDOW_CLOSE: begin
        timer <= timer - 16'd1;
        if (!busy_seen || !busy_sync || timer == 16'd0) accumulator <= {{4{saturated[13]}}, saturated};
      end
      default: ;
    endcase

    case (state)
      BEST_ABS:   stored <= sum[13:0];
      FINE_START: total <= 18'sd0;

      // Keep the first error, then the counts that the fine step moved once it is done
      FINE_DECIDE: begin
        if (near_zero) begin
          if (first) stored <= 14'd0;
        end else begin
          if (first) stored <= accumulator[13:0];
          timer <= {13'd0, shift_now};
        end
      end
      FINE_MOVED_ABS: stored <= {2'b00, sum[11:0]};

      // Double the distance once for each step of the gain shift
      FINE_SHIFT: begin
        if (timer[2:0] == 3'd0) begin
          burst_packets <= packets;
        end else begin
          accumulator <= sum;
          timer       <= timer - 16'd1;
        end
      end
      FINE_ABS, FINE_LIMIT_ABS, FINE_MOVED: accumulator <= sum;
      FINE_TOTAL: total <= sum;
      FINE_LIMIT: timer <= {3'd0, burst_packets + 10'd8, 3'b000};
      FINE_PUMP:  timer <= timer - 16'd1;

      // Count the closing distance down in the burst size register, which no burst needs until the next fine step
      CLOSE_ABS: begin
        burst_packets <= {2'b00, sum[7:0]};
        timer         <= edges;
      end

      // Keep the pump total as its size, which is all the check needs
      CLOSE_TOTAL: begin
        total       <= sum;
        accumulator <= 18'sd0;
      end
      CLOSE_MULTIPLY: begin
        if (!closing_passed && !closing_failed) begin
          accumulator <= sum;
          if (positive) timer <= timer - 16'd1;
          else burst_packets <= burst_packets - 10'd1;
        end
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      window_state  <= WINDOW_IDLE;
      window_start  <= 1'b0;
      window_long   <= 1'b0;
      window        <= 1'b0;
      busy_seen     <= 1'b0;
      count_valid   <= 1'b0;
      bit_index     <= 2'd2;
      band          <= 3'd0;
      best_band     <= 3'd0;
      gain_shift    <= 3'd4;
      previous_up   <= 1'b0;
      first         <= 1'b1;
      iteration     <= 5'd0;
      burst_request <= 1'b0;
      burst_up      <= 1'b0;
      asymmetry     <= 8'd0;
      confirmed     <= 1'b0;
      previous_ok   <= 1'b0;
    end else begin
      window_start <= 1'b0;
      count_valid  <= 1'b0;

      // Close the window after 256 or 1024 cycles, and give up on a stopped ring
      case (window_state)
        WINDOW_IDLE: begin
          if (window_start && !busy_sync) begin
            window_state <= WINDOW_OPEN;
            window       <= 1'b1;
            busy_seen    <= 1'b0;
          end
        end
        WINDOW_OPEN: begin
          if (busy_sync) busy_seen <= 1'b1;
          if (timer == 16'd0) begin
            window_state <= WINDOW_CLOSE;
            window       <= 1'b0;
          end
        end
        WINDOW_CLOSE: begin
          if (!busy_seen || !busy_sync || timer == 16'd0) begin
            window_state <= WINDOW_IDLE;
            count_valid  <= 1'b1;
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
          if (count_valid) state <= near_zero ? DONE : FAILED;
        end

        // Binary search, keeping each bit whose band still runs at or above the target
        SAR: begin
          window_start <= 1'b1;
          window_long  <= 1'b0;
          state        <= SAR_WAIT;
        end

        SAR_WAIT: begin
          if (count_valid) begin
            if (negative) band[bit_index] <= 1'b0;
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
          if (count_valid) state <= BEST_ABS;
        end

        BEST_ABS: begin
          best_band <= band;
          band      <= (band == 3'd7) ? 3'd6 : band + 3'd1;
          state     <= NEIGHBOUR;
        end

        NEIGHBOUR: begin
          window_start <= 1'b1;
          state        <= NEIGHBOUR_WAIT;
        end

        NEIGHBOUR_WAIT: begin
          if (count_valid) state <= NEIGHBOUR_COMPARE;
        end

        // Compare the distance with the stored one by adding or subtracting it, as the count's sign asks
        NEIGHBOUR_COMPARE: begin
          if (negative ? (sum[17] || sum == 18'd0) : !sum[17]) band <= best_band;
          state <= FINE_START;
        end

        // Pump between full windows until the count is within one of the target
        FINE_START: begin
          gain_shift <= 3'd4;
          first      <= 1'b1;
          iteration  <= 5'd0;
          state      <= FINE_COUNT;
        end

        FINE_COUNT: begin
          window_start <= 1'b1;
          window_long  <= 1'b1;
          state        <= FINE_WAIT;
        end

        FINE_WAIT: begin
          if (count_valid) state <= FINE_DECIDE;
        end

        // Keep the counts that the fine step moved, in place of the first error, once it is done
        FINE_DECIDE: begin
          if (near_zero) begin
            state <= first ? DONE : FINE_MOVED;
          end else if (iteration == 5'd31) begin
            state <= FAILED;
          end else begin
            first       <= 1'b0;
            previous_up <= !negative;
            iteration   <= iteration + 5'd1;
            gain_shift  <= shift_now;
            burst_up    <= !negative;
            state       <= FINE_ABS;
          end
        end

        FINE_ABS:       state <= FINE_SHIFT;
        FINE_SHIFT:     if (timer[2:0] == 3'd0) state <= FINE_TOTAL;
        FINE_TOTAL:     state <= FINE_LIMIT_ABS;
        FINE_LIMIT_ABS: state <= FINE_LIMIT;

        // Fail when the net pump total would reach the limit, or else burst
        FINE_LIMIT: begin
          if (!sum[17]) begin
            state <= FAILED;
          end else begin
            burst_request <= 1'b1;
            state         <= FINE_PUMP;
          end
        end

        // Fail when the ring stops, because a stopped ring gives the pump no window to bring it back
        FINE_PUMP: begin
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

        FINE_MOVED:     state <= FINE_MOVED_ABS;
        FINE_MOVED_ABS: state <= DONE;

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
            asymmetry <= asym_byte;
            state     <= CLOSE_ABS;
          end
        end

        CLOSE_ABS:   state <= CLOSE_TOTAL;
        CLOSE_TOTAL: state <= CLOSE_MULTIPLY;

        // Without centring there is no lock width to hold the count to
        CLOSE_MULTIPLY: begin
          if (closing_passed) state <= DONE;
          else if (closing_failed) state <= centring_on ? FAILED : DONE;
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
            previous_ok <= near_zero;
            confirmed   <= previous_ok && near_zero;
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
