// Centring walk and trim search

module alnyx_centring (
  input  logic        divclk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        lost,
  input  logic [15:0] limit,
  input  logic        sample,
  input  logic        slip,
  input  logic [1:0]  flagged,
  output logic        walking,
  output logic        learn,
  output logic        tap,
  output logic        force_pump,
  output logic        fdir,
  output logic        hold,
  output logic [7:0]  trim,
  output logic [15:0] edges,
  output logic        done,
  output logic        fail
);

  localparam logic [3:0] IDLE      = 4'd0;
  localparam logic [3:0] SETTLE    = 4'd1;
  localparam logic [3:0] UP        = 4'd2;
  localparam logic [3:0] DOWN      = 4'd3;
  localparam logic [3:0] MIDPOINT  = 4'd4;
  localparam logic [3:0] TRIM_LOW  = 4'd5;
  localparam logic [3:0] TRIM_HIGH = 4'd6;
  localparam logic [3:0] TRIM_MID  = 4'd7;
  localparam logic [3:0] FINISHED  = 4'd8;
  localparam logic [3:0] FAILED    = 4'd9;

  logic [3:0]  state;
  logic [15:0] counter;
  logic [6:0]  ones;
  logic        reading;
  logic [15:0] counter_next;
  logic        low_decision;
  logic [2:0]  bit_index;
  logic [7:0]  trial;
  logic [1:0]  moved;
  logic        reading_done;
  logic        decision;

  assign walking = state == SETTLE || state == UP || state == DOWN;
  assign learn   = state == IDLE || state == SETTLE;
  assign done    = state == FINISHED;
  assign fail    = state == FAILED;

  // Discard the first 64 divided cycles after a code step (over 1 us in lock), then read 64
  assign reading_done = counter[6:0] == 7'd127;
  assign decision     = ones[6] || ones[5] || (&ones[4:0] && sample);

  // Keep the count of high decisions above the trim's cycle count, where one adder serves both
  assign reading      = state == TRIM_LOW || state == TRIM_HIGH || state == TRIM_MID;
  assign ones         = counter[13:7];
  assign counter_next = counter + {8'd0, reading && counter[6] && sample, 7'd1};
  assign trial        = 8'd1 << bit_index;

  // Count without reset, because the idle state clears the counter
  always_ff @(posedge divclk) begin
    if (!start || lost || state == IDLE) begin
      counter <= 16'd0;
    end else begin
      case (state)
        SETTLE:   counter <= (counter[5:0] == 6'd63) ? 16'd0 : counter_next;
        UP:       counter <= slip ? 16'd0 : counter_next;
        DOWN:     counter <= slip ? ~(counter_next >> 1) : counter_next;
        MIDPOINT: counter <= (&counter[15:1]) ? 16'd0 : counter_next;
        TRIM_LOW, TRIM_HIGH, TRIM_MID: counter <= reading_done ? 16'd0 : counter_next;
        default: ;
      endcase
    end
  end

  always_ff @(posedge divclk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      low_decision <= 1'b0;
      bit_index    <= 3'd7;
      moved        <= 2'b00;
      tap          <= 1'b0;
      trim         <= 8'h80;
      edges        <= 16'd0;
      force_pump   <= 1'b0;
      fdir         <= 1'b0;
      hold         <= 1'b1;
    end else if (!start || lost) begin
      state      <= IDLE;
      force_pump <= 1'b0;
      fdir       <= 1'b0;
      hold       <= 1'b1;
    end else begin
      // Mark a tap that leaves its reference alone, before the other confirms a slip
      if ((state == UP || state == DOWN) && !slip && flagged != 2'b00 && flagged != 2'b11)
        moved <= moved | flagged;

      case (state)
        // Let the ring pull in with the pump held
        IDLE: begin
          state <= SETTLE;
          moved <= 2'b00;
          hold  <= 1'b1;
        end

        SETTLE: begin
          if (counter[5:0] == 6'd63) begin
            state      <= UP;
            force_pump <= 1'b1;
            fdir       <= 1'b1;
            hold       <= 1'b0;
          end
        end

        // Walk VCTRL up, a packet a cycle, to the first slip
        UP: begin
          if (slip) begin
            state <= DOWN;
            fdir  <= 1'b0;
          end else if (counter >= limit) begin
            state <= FAILED;
            hold  <= 1'b1;
          end
        end

        // Walk down to the other edge, counting packets, and load the complement of half the count, so that
        // the return counts up to all ones on the same incrementer
        DOWN: begin
          if (slip) begin
            state <= MIDPOINT;
            edges <= counter_next;
            fdir  <= 1'b1;
            tap   <= moved[0] && !moved[1];
          end else if (counter >= limit) begin
            state <= FAILED;
            hold  <= 1'b1;
          end
        end

        // Return half way
        MIDPOINT: begin
          if (&counter[15:1]) begin
            state      <= TRIM_LOW;
            hold       <= 1'b1;
            force_pump <= 1'b0;
            fdir       <= 1'b0;
            trim       <= 8'h00;
          end
        end

        // Read both ends of the trim range
        TRIM_LOW: begin
          if (reading_done) begin
            low_decision <= decision;
            state        <= TRIM_HIGH;
            trim         <= 8'hff;
          end
        end

        TRIM_HIGH: begin
          if (reading_done) begin
            bit_index <= 3'd7;
            if (decision == low_decision) begin
              state <= FAILED;
              trim  <= 8'h80;
            end else begin
              state <= TRIM_MID;
              trim  <= 8'h80;
            end
          end
        end

        // Find the last code that reads as code 0 does, a bit at a time, and keep the code above it
        TRIM_MID: begin
          if (reading_done) begin
            bit_index <= bit_index - 3'd1;
            if (bit_index == 3'd0) begin
              state <= FINISHED;
              trim  <= (decision == low_decision && trim != 8'hff) ? trim + 8'd1 : trim;
            end else begin
              trim <= (decision == low_decision ? trim : trim & ~trial) | (trial >> 1);
            end
          end
        end

        FINISHED: hold <= 1'b1;

        FAILED: begin
          hold       <= 1'b1;
          force_pump <= 1'b0;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
