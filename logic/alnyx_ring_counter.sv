// Divided-ring counter

module alnyx_ring_counter (
  input  logic        divclk,
  input  logic        rst_n,
  input  logic        window,
  output logic        busy,
  output logic [11:0] count
);

  logic window_sync;

  alnyx_sync u_window_sync (
    .clk  (divclk),
    .rst_n(rst_n),
    .d    (window),
    .q    (window_sync)
  );

  always_ff @(posedge divclk or negedge rst_n) begin
    if (!rst_n) busy <= 1'b0;
    else busy <= window_sync;
  end

  // Count divided cycles while the window is open. The count has no reset, because it is loaded as the window
  // opens and read only after the window has closed.
  always_ff @(posedge divclk) begin
    if (window_sync && !busy)
      count <= 12'd1;
    else if (window_sync && count != 12'hfff)
      count <= count + 12'd1;
  end

endmodule
