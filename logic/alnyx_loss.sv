// Forwarded-clock loss detector

module alnyx_loss (
  input  logic divclk,
  input  logic rst_n,
  input  logic armed,
  input  logic present,
  output logic lost
);

  logic [2:0] absent_cycles;

  // Assert LOST after eight divided cycles without the clock, and clear it when the clock is back
  always_ff @(posedge divclk or negedge rst_n) begin
    if (!rst_n) begin
      absent_cycles <= 3'd0;
      lost          <= 1'b0;
    end else if (present || !armed) begin
      absent_cycles <= 3'd0;
      lost          <= 1'b0;
    end else begin
      absent_cycles <= absent_cycles + 3'd1;
      if (absent_cycles == 3'd7) lost <= 1'b1;
    end
  end

endmodule
