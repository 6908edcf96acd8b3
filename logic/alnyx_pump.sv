// Charge-pump control

module alnyx_pump (
  input  logic        divclk,
  input  logic        rst_n,
  input  logic [1:0]  mode,
  input  logic        burst_request,
  input  logic [9:0]  burst_packets,
  input  logic        burst_up,
  input  logic        lost,
  input  logic        centre_force,
  input  logic        centre_fdir,
  input  logic        centre_hold,
  output logic        burst_acknowledge,
  output logic        hold,
  output logic        force_pump,
  output logic        fdir
);

  localparam logic [1:0] MODE_HOLD   = 2'd0;
  localparam logic [1:0] MODE_BURST  = 2'd1;
  localparam logic [1:0] MODE_CENTRE = 2'd2;
  localparam logic [1:0] MODE_TRACK  = 2'd3;

  logic [1:0]  mode_sync;
  logic        request_sync;
  logic [9:0]  remaining;
  logic        bursting;
  logic        burst_hold;

  alnyx_sync #(.WIDTH(3)) u_mode_sync (
    .clk  (divclk),
    .rst_n(rst_n),
    .d    ({mode, burst_request}),
    .q    ({mode_sync, request_sync})
  );

  // Load the packets left as each burst starts, which needs no reset
  always_ff @(posedge divclk) begin
    if (mode_sync == MODE_BURST && !bursting && request_sync && !burst_acknowledge)
      remaining <= burst_packets - 10'd1;
    else if (bursting)
      remaining <= remaining - 10'd1;
  end

  // Open the pump for exactly the requested number of packets
  always_ff @(posedge divclk or negedge rst_n) begin
    if (!rst_n) begin
      bursting          <= 1'b0;
      burst_acknowledge <= 1'b0;
      burst_hold        <= 1'b1;
    end else if (mode_sync != MODE_BURST) begin
      bursting          <= 1'b0;
      burst_acknowledge <= request_sync;
      burst_hold        <= 1'b1;
    end else if (bursting) begin
      if (remaining == 10'd0) begin
        bursting          <= 1'b0;
        burst_acknowledge <= 1'b1;
        burst_hold        <= 1'b1;
      end
    end else if (request_sync && !burst_acknowledge) begin
      if (burst_packets == 10'd0) begin
        burst_acknowledge <= 1'b1;
      end else begin
        bursting   <= 1'b1;
        burst_hold <= 1'b0;
      end
    end else if (!request_sync) begin
      burst_acknowledge <= 1'b0;
    end
  end

  // Select the pump's source, and close it while the clock is lost
  always_comb begin
    case (mode_sync)
      MODE_BURST: begin
        hold       = burst_hold;
        force_pump = 1'b1;
        fdir       = burst_up;
      end
      MODE_CENTRE: begin
        hold       = centre_hold || lost;
        force_pump = centre_force;
        fdir       = centre_fdir;
      end
      MODE_TRACK: begin
        hold       = lost;
        force_pump = 1'b0;
        fdir       = 1'b0;
      end
      MODE_HOLD: begin
        hold       = 1'b1;
        force_pump = 1'b0;
        fdir       = 1'b0;
      end
      default: begin
        hold       = 1'b1;
        force_pump = 1'b0;
        fdir       = 1'b0;
      end
    endcase
  end

endmodule
