// Reset test of the control logic

`timescale 1ns / 1ps

module tb_reset;

  logic       REFCLK = 1'b0;
  logic       DIVCLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       SAMPLE = 1'b0;
  logic       PRESCK = 1'b0;
  logic [1:0] SLIPA = 2'd0;
  logic [1:0] SLIPB = 2'd0;
  logic       PSEL = 1'b0;
  logic       PENABLE = 1'b0;
  logic       PWRITE = 1'b0;
  logic [3:0] PADDR = 4'd0;
  logic [7:0] PWDATA = 8'd0;
  logic [7:0] PRDATA;
  logic       PREADY;
  logic       BIAS_EN;
  logic       INJ_EN;
  logic [2:0] BAND;
  logic       HOLD;
  logic       FORCE;
  logic       FDIR;
  logic       PRESET;
  logic [1:0] ICP;
  logic [7:0] TRIM;
  logic [6:0] PICODE;
  logic       LOCKED;
  logic       LOST;
  logic       CAL_FAIL;

  alnyx_ctrl dut (.*);

  // Clocks at 100 MHz, 47.5 MHz and 25 MHz
  always #5 REFCLK = ~REFCLK;
  always #10.526 DIVCLK = ~DIVCLK;
  always #20 PRESCK = ~PRESCK;

  logic [42:0] outputs;
  logic [42:0] unknown;
  integer      checks;

  assign outputs = {PRDATA, PREADY, BIAS_EN, INJ_EN, BAND, HOLD, FORCE, FDIR, PRESET, ICP, TRIM,
                    PICODE, LOCKED, LOST, CAL_FAIL};

  // Accumulate every output bit that is x or z at a check
  task automatic check_outputs(input string when);
    integer i;
    integer count;
    count = 0;
    for (i = 0; i < 43; i = i + 1) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        unknown[i] = 1'b1;
        count = count + 1;
      end
    end
    checks = checks + 1;
    $display("check %0d %s: %0d unknown bits (%b)", checks, when, count, outputs);
  endtask

  integer n;
  integer total;

  initial begin
    unknown = '0;
    checks = 0;

    // Hold reset through clock edges, then release it away from an edge
    #203;
    check_outputs("in reset");
    RST_N = 1'b1;
    $display("reset released at %0t", $time);

    // Check at every reference cycle for the next 2 us, with reads on the bus
    for (n = 0; n < 200; n = n + 1) begin
      @(negedge REFCLK);
      if (n % 20 == 0) begin
        PSEL = 1'b1;
        PADDR = 4'(n / 20);
      end else if (n % 20 == 1) begin
        PENABLE = 1'b1;
      end else if (n % 20 == 2) begin
        PSEL = 1'b0;
        PENABLE = 1'b0;
      end
      if (n % 10 == 9) check_outputs("after release");
    end

    total = 0;
    for (n = 0; n < 43; n = n + 1) total = total + unknown[n];
    $display("checks = %0d", checks);
    $display("reset_unknown = %0d", total);
    $finish;
  end

endmodule
