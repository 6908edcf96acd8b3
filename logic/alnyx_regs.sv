// APB register block

module alnyx_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [7:0]  pwdata,
  output logic [7:0]  prdata,
  output logic        pready,
  input  logic        locked,
  input  logic        confirmed,
  input  logic        lost,
  input  logic        cal_fail,
  input  logic        present,
  input  logic        searching,
  input  logic        centring,
  input  logic [2:0]  band,
  input  logic [7:0]  trim,
  input  logic [15:0] edges,
  input  logic [7:0]  asymmetry,
  output logic        enable,
  output logic        start,
  output logic        manual,
  output logic        centring_on,
  output logic [1:0]  icp,
  output logic [15:0] target,
  output logic [2:0]  manual_band,
  output logic [6:0]  picode,
  output logic [7:0]  trim_manual,
  output logic [15:0] limit,
  output logic [6:0]  toggles_min
);

  localparam logic [3:0] ADDR_CTRL     = 4'd0;
  localparam logic [3:0] ADDR_TARGET_L = 4'd1;
  localparam logic [3:0] ADDR_TARGET_H = 4'd2;
  localparam logic [3:0] ADDR_BAND     = 4'd3;
  localparam logic [3:0] ADDR_STATUS   = 4'd4;
  localparam logic [3:0] ADDR_PICODE   = 4'd5;
  localparam logic [3:0] ADDR_TRIM     = 4'd6;
  localparam logic [3:0] ADDR_EDGES_L  = 4'd7;
  localparam logic [3:0] ADDR_EDGES_H  = 4'd8;
  localparam logic [3:0] ADDR_LIMIT_L  = 4'd9;
  localparam logic [3:0] ADDR_LIMIT_H  = 4'd10;
  localparam logic [3:0] ADDR_ASYM     = 4'd11;
  localparam logic [3:0] ADDR_LOCK     = 4'd12;

  logic       write;
  logic       mode;
  logic       read_setup;
  logic [7:0] read_value;

  assign pready     = 1'b1;
  assign write      = psel && penable && pwrite;
  assign read_setup = psel && !penable && !pwrite;

  // Write
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b1;
      start       <= 1'b0;
      manual      <= 1'b0;
      centring_on <= 1'b1;
      mode        <= 1'b0;
      icp         <= 2'b01;
      target      <= 16'd512;
      manual_band <= 3'd0;
      picode      <= 7'd0;
      trim_manual <= 8'h80;
      limit       <= 16'd4096;
      toggles_min <= 7'd8;
    end else begin
      start <= 1'b0;
      if (write) begin
        case (paddr)
          ADDR_CTRL: begin
            enable      <= pwdata[0];
            start       <= pwdata[1];
            manual      <= pwdata[2];
            centring_on <= pwdata[3];
            mode        <= pwdata[4];
            icp         <= pwdata[6:5];
          end
          ADDR_TARGET_L: target[7:0]  <= pwdata;
          ADDR_TARGET_H: target[15:8] <= pwdata;
          ADDR_BAND:     manual_band  <= pwdata[2:0];
          ADDR_PICODE:   picode       <= pwdata[6:0];
          ADDR_TRIM:     if (!centring_on) trim_manual <= pwdata;
          ADDR_LIMIT_L:  limit[7:0]   <= pwdata;
          ADDR_LIMIT_H:  limit[15:8]  <= pwdata;
          ADDR_LOCK:     toggles_min  <= pwdata[6:0];
          default: ;
        endcase
      end
    end
  end

  // Read
  always_comb begin
    case (paddr)
      ADDR_CTRL:     read_value = {1'b0, icp, mode, centring_on, manual, 1'b0, enable};
      ADDR_TARGET_L: read_value = target[7:0];
      ADDR_TARGET_H: read_value = target[15:8];
      ADDR_BAND:     read_value = {1'b0, band, 1'b0, manual_band};
      ADDR_STATUS:   read_value = {1'b0, centring, searching, present, cal_fail, lost, confirmed, locked};
      ADDR_PICODE:   read_value = {1'b0, picode};
      ADDR_TRIM:     read_value = trim;
      ADDR_EDGES_L:  read_value = edges[7:0];
      ADDR_EDGES_H:  read_value = edges[15:8];
      ADDR_LIMIT_L:  read_value = limit[7:0];
      ADDR_LIMIT_H:  read_value = limit[15:8];
      ADDR_ASYM:     read_value = asymmetry;
      ADDR_LOCK:     read_value = {1'b0, toggles_min};
      default:       read_value = 8'd0;
    endcase
  end

  assign prdata = read_setup || (psel && penable) ? read_value : 8'd0;

endmodule
