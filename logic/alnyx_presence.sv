// Forwarded-clock presence

module alnyx_presence (
  input  logic clk,
  input  logic rst_n,
  input  logic presck,
  output logic present
);

  logic [2:0] presck_sync;
  logic [3:0] age [3];
  logic       toggled;

  // Synchronise PRESCK and keep one more stage to find its edges
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) presck_sync <= 3'd0;
    else presck_sync <= {presck_sync[1:0], presck};
  end

  assign toggled = presck_sync[2] ^ presck_sync[1];

  // Age the last three edges in cycles, saturating at 15, so the clock is present while three edges lie within
  // a sliding window of 16 cycles
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      age[0]  <= 4'd15;
      age[1]  <= 4'd15;
      age[2]  <= 4'd15;
      present <= 1'b0;
    end else begin
      for (int i = 0; i < 3; i++) begin
        if (toggled) age[i] <= (i == 0) ? 4'd0 : (age[i - 1] == 4'd15) ? 4'd15 : age[i - 1] + 4'd1;
        else if (age[i] != 4'd15) age[i] <= age[i] + 4'd1;
      end
      present <= toggled ? age[1] < 4'd14 : age[2] < 4'd14;
    end
  end

endmodule
