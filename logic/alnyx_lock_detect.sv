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

  // Count the window's cycles and toggles, which the disabled detector clears, so they need no reset
  always_ff @(posedge divclk) begin
    if (!enable || slip || unsteady || cycle == 6'd63) begin
      cycle   <= 6'd0;
      toggles <= 7'd0;
    end else begin
      cycle   <= cycle + 6'd1;
      toggles <= toggles_next;
    end
  end

  // Judge each window of 64 divided cycles
  always_ff @(posedge divclk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= 1'b0;
      started  <= 1'b0;
      locked   <= 1'b0;
    end else if (!enable) begin
      previous <= sample;
      started  <= 1'b0;
      locked   <= 1'b0;
    end else begin
      previous <= sample;
      started  <= 1'b1;
      if (slip || unsteady) locked <= 1'b0;
      else if (cycle == 6'd63) locked <= armed && toggles_next >= toggles_min;
    end
  end

endmodule
