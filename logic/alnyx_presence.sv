// Forwarded-clock presence

module alnyx_presence (
  input  logic clk,
  input  logic rst_n,
  input  logic presck,
  output logic present
);

  logic [2:0] presck_sync;
  logic [3:0] cycle;
  logic [1:0] edges;
  logic       toggled;

  // Synchronise PRESCK and keep one more stage to find its edges
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) presck_sync <= 3'd0;
    else presck_sync <= {presck_sync[1:0], presck};
  end

  assign toggled = presck_sync[2] ^ presck_sync[1];

  // Count both edges over each window of 16 cycles, saturating at 3
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle   <= 4'd0;
      edges   <= 2'd0;
      present <= 1'b0;
    end else begin
      cycle <= cycle + 4'd1;
      if (cycle == 4'd15) begin
        present <= edges == 2'd3 || (edges == 2'd2 && toggled);
        edges   <= 2'd0;
      end else if (toggled && edges != 2'd3) begin
        edges <= edges + 2'd1;
      end
    end
  end

endmodule
