// Forwarded-clock loss detector

module alnyx_loss (
  input  logic divclk,
  input  logic rst_n,
  input  logic armed,
  input  logic present_a,
  input  logic present_b,
  output logic present,
  output logic lost
);

  logic [3:0] absent_cycles;
  logic [1:0] present_cycles;

  // Count absent and present divided cycles
  always_ff @(posedge divclk or negedge rst_n) begin
    if (!rst_n) begin
      absent_cycles  <= 4'd0;
      present_cycles <= 2'd0;
      present        <= 1'b0;
      lost           <= 1'b0;
    end else begin
      if (present_a ^ present_b) begin
        absent_cycles <= 4'd0;
        if (present_cycles != 2'd3) present_cycles <= present_cycles + 2'd1;
      end else begin
        present_cycles <= 2'd0;
        if (absent_cycles != 4'd8) absent_cycles <= absent_cycles + 4'd1;
      end

      // Declare the clock present after four cycles, and lost after eight without it
      if (present_a ^ present_b) begin
        if (present_cycles == 2'd3) begin
          present <= 1'b1;
          lost    <= 1'b0;
        end
      end else begin
        present <= 1'b0;
        if (absent_cycles >= 4'd7 && armed) lost <= 1'b1;
      end
      if (!armed) lost <= 1'b0;
    end
  end

endmodule
