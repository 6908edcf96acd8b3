// Start-up sequencer

module alnyx_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       start,
  input  logic       centring_on,
  input  logic       present,
  input  logic       lost,
  input  logic       band_idle,
  input  logic       band_finished,
  input  logic       band_fail,
  input  logic       band_bursting,
  input  logic       centring_done,
  input  logic       centring_fail,
  output logic       band_request,
  output logic [2:0] band_command,
  output logic       centring_start,
  output logic [1:0] pump_mode,
  output logic       bias_en,
  output logic       inj_en,
  output logic       preset,
  output logic       armed,
  output logic       lock_enable,
  output logic       centring,
  output logic       cal_fail
);

  localparam logic [3:0] IDLE          = 4'd0;
  localparam logic [3:0] SEARCH        = 4'd1;
  localparam logic [3:0] CENTRE_WAIT   = 4'd2;
  localparam logic [3:0] CENTRE        = 4'd3;
  localparam logic [3:0] CENTRE_LOST   = 4'd4;
  localparam logic [3:0] CENTRE_REFINE = 4'd5;
  localparam logic [3:0] CLOSE         = 4'd6;
  localparam logic [3:0] HANDOVER      = 4'd7;
  localparam logic [3:0] TRACK         = 4'd8;
  localparam logic [3:0] TRACK_LOST    = 4'd9;
  localparam logic [3:0] TRACK_REFINE  = 4'd10;
  localparam logic [3:0] FAILED        = 4'd11;
  localparam logic [3:0] CENTRE_CHECK  = 4'd12;

  localparam logic [2:0] COMMAND_SEARCH  = 3'd0;
  localparam logic [2:0] COMMAND_FINE    = 3'd1;
  localparam logic [2:0] COMMAND_CLOSE   = 3'd2;
  localparam logic [2:0] COMMAND_CONFIRM = 3'd3;
  localparam logic [2:0] COMMAND_CHECK   = 3'd4;

  localparam logic [1:0] MODE_HOLD   = 2'd0;
  localparam logic [1:0] MODE_BURST  = 2'd1;
  localparam logic [1:0] MODE_CENTRE = 2'd2;
  localparam logic [1:0] MODE_TRACK  = 2'd3;

  // A loss of 1000 reference cycles (10 us) counts as long
  localparam logic [9:0] LONG_LOSS = 10'd999;

  logic [3:0] state;
  logic [9:0] loss_timer;
  logic       long_loss;
  logic       clock_back;
  logic       centred;

  assign clock_back = present && !lost;
  assign centring   = state == CENTRE_WAIT || state == CENTRE || state == CENTRE_LOST || state == CENTRE_CHECK;

  // Time each loss of the clock, and the first 15 cycles of centring while the clock is there. The timer has no
  // reset, because the idle state clears it.
  always_ff @(posedge clk) begin
    if (state == IDLE || state == CENTRE_REFINE || state == TRACK_REFINE) begin
      loss_timer <= 10'd0;
    end else if (lost) begin
      if (state == CENTRE) loss_timer <= 10'd1;
      else if (loss_timer != LONG_LOSS) loss_timer <= loss_timer + 10'd1;
    end else if (state == CENTRE) begin
      if (loss_timer != 10'd15) loss_timer <= loss_timer + 10'd1;
    end else begin
      loss_timer <= 10'd0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) long_loss <= 1'b0;
    else if (state == IDLE || state == CENTRE_REFINE || state == TRACK_REFINE) long_loss <= 1'b0;
    else if (lost && state != CENTRE && loss_timer == LONG_LOSS) long_loss <= 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      band_request   <= 1'b0;
      band_command   <= COMMAND_SEARCH;
      centring_start <= 1'b0;
      pump_mode      <= MODE_HOLD;
      bias_en        <= 1'b0;
      inj_en         <= 1'b0;
      preset         <= 1'b1;
      armed          <= 1'b0;
      lock_enable    <= 1'b0;
      centred        <= 1'b0;
      cal_fail       <= 1'b0;
    end else begin
      bias_en <= enable;
      if (inj_en) armed <= 1'b1;
      pump_mode <= band_bursting ? MODE_BURST : MODE_HOLD;

      // Preset VCTRL from the tenth microsecond of a loss until the fine step reruns
      if (long_loss && (state == CENTRE_LOST || state == HANDOVER || state == TRACK_LOST))
        preset <= 1'b1;

      if (!enable) begin
        state          <= IDLE;
        band_request   <= 1'b0;
        centring_start <= 1'b0;
        inj_en         <= 1'b0;
        lock_enable    <= 1'b0;
        preset         <= 1'b1;
      end else begin
        case (state)
          IDLE: begin
            preset <= 1'b1;
            inj_en <= 1'b0;
            if (start) begin
              state    <= SEARCH;
              cal_fail <= 1'b0;
              armed    <= 1'b0;
            end
          end

          // Band search and fine step with injection off
          SEARCH: begin
            if (band_idle && !band_request) begin
              band_request <= 1'b1;
              band_command <= COMMAND_SEARCH;
              preset       <= 1'b0;
            end else if (band_request && band_finished) begin
              band_request <= 1'b0;
              if (band_fail) state <= FAILED;
              else if (centring_on) state <= CENTRE_WAIT;
              else state <= CLOSE;
            end
          end

          // Centring waits for the clock, then walks with injection on
          CENTRE_WAIT: begin
            if (clock_back) begin
              state          <= CENTRE;
              inj_en         <= 1'b1;
              centring_start <= 1'b1;
            end
          end

          CENTRE: begin
            pump_mode <= MODE_CENTRE;
            if (lost) begin
              state          <= CENTRE_LOST;
              centring_start <= 1'b0;
            end else if (loss_timer == 10'd15 && centring_fail) begin
              state          <= FAILED;
              centring_start <= 1'b0;
            end else if (loss_timer == 10'd15 && centring_done) begin
              state <= CENTRE_CHECK;
            end
          end

          // Count the locked ring at the centre with the pump held, to reject a walk misled by a fast slip
          CENTRE_CHECK: begin
            pump_mode <= MODE_CENTRE;
            if (lost) begin
              state          <= CENTRE_LOST;
              centring_start <= 1'b0;
              band_request   <= 1'b0;
            end else if (band_idle && !band_request) begin
              band_request <= 1'b1;
              band_command <= COMMAND_CHECK;
            end else if (band_request && band_finished) begin
              band_request   <= 1'b0;
              centring_start <= 1'b0;
              if (band_fail) begin
                state <= FAILED;
              end else begin
                state   <= CLOSE;
                centred <= 1'b1;
                inj_en  <= 1'b0;
              end
            end
          end

          // Restart centring when the clock returns, after the fine step if the loss was long
          CENTRE_LOST: begin
            pump_mode <= MODE_CENTRE;
            if (clock_back && band_idle) begin
              if (long_loss) begin
                state  <= CENTRE_REFINE;
                inj_en <= 1'b0;
              end else begin
                state <= CENTRE_WAIT;
              end
            end
          end

          CENTRE_REFINE: begin
            if (band_idle && !band_request) begin
              band_request <= 1'b1;
              band_command <= COMMAND_FINE;
              preset       <= 1'b0;
            end else if (band_request && band_finished) begin
              band_request <= 1'b0;
              state        <= band_fail ? FAILED : CENTRE_WAIT;
            end
          end

          // Closing count with injection off and the pump held
          CLOSE: begin
            inj_en <= 1'b0;
            if (band_idle && !band_request) begin
              band_request <= 1'b1;
              band_command <= COMMAND_CLOSE;
            end else if (band_request && band_finished) begin
              band_request <= 1'b0;
              if (band_fail) state <= FAILED;
              else state <= HANDOVER;
            end
          end

          // Hand the pump to the sampler once the clock is there
          HANDOVER: begin
            if (centring_on && !centred) begin
              state <= CENTRE_WAIT;
            end else if (clock_back && long_loss) begin
              state <= TRACK_REFINE;
            end else if (clock_back && band_idle) begin
              state        <= TRACK;
              inj_en       <= 1'b1;
              lock_enable  <= 1'b1;
              band_request <= 1'b1;
              band_command <= COMMAND_CONFIRM;
              pump_mode    <= MODE_TRACK;
            end
          end

          TRACK: begin
            pump_mode <= MODE_TRACK;
            if (lost) begin
              state       <= TRACK_LOST;
              lock_enable <= 1'b0;
            end
          end

          // Hold the codes through a loss
          TRACK_LOST: begin
            pump_mode <= MODE_TRACK;
            if (clock_back) begin
              if (long_loss) begin
                state        <= TRACK_REFINE;
                inj_en       <= 1'b0;
                band_request <= 1'b0;
              end else begin
                state       <= TRACK;
                lock_enable <= 1'b1;
              end
            end
          end

          // Rerun the fine step and the centring after a long loss
          TRACK_REFINE: begin
            inj_en  <= 1'b0;
            centred <= 1'b0;
            if (band_idle && !band_request) begin
              band_request <= 1'b1;
              band_command <= COMMAND_FINE;
              preset       <= 1'b0;
            end else if (band_request && band_finished) begin
              band_request <= 1'b0;
              state        <= band_fail ? FAILED : HANDOVER;
            end
          end

          FAILED: begin
            cal_fail <= 1'b1;
            inj_en   <= 1'b0;
            if (start) begin
              state    <= SEARCH;
              cal_fail <= 1'b0;
              armed    <= 1'b0;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
