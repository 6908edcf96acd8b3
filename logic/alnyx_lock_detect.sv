// Lock detector

module alnyx_lock_detect (
  input  logic       divclk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       sample,
  input  logic       slip,
  input  logic       unsteady,
  input  logic       armed,
  input  logic [6:0] toggles_min,
  output logic       locked
);

  logic [5:0] cycle;
  logic [6:0] toggles;
  logic       previous;
  logic       started;
  logic       toggled;
  logic [6:0] toggles_next;

  assign toggled      = started && (sample != previous);
  assign toggles_next = (toggles == 7'h7f) ? toggles : toggles + {6'd0, toggled};

  // Judge each window of 64 divided cycles
  always_ff @(posedge divclk or negedge rst_n) begin
    if (!rst_n) begin
      cycle    <= 6'd0;
      toggles  <= 7'd0;
      previous <= 1'b0;
      started  <= 1'b0;
      locked   <= 1'b0;
    end else if (!enable) begin
      cycle    <= 6'd0;
      toggles  <= 7'd0;
      previous <= sample;
      started  <= 1'b0;
      locked   <= 1'b0;
    end else begin
      previous <= sample;
      started  <= 1'b1;
      if (slip || unsteady) begin
        cycle   <= 6'd0;
        toggles <= 7'd0;
        locked  <= 1'b0;
      end else if (cycle == 6'd63) begin
        cycle   <= 6'd0;
        toggles <= 7'd0;
        locked  <= armed && toggles_next >= toggles_min;
      end else begin
        cycle   <= cycle + 6'd1;
        toggles <= toggles_next;
      end
    end
  end

endmodule
