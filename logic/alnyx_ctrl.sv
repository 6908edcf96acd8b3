// Alnyx calibration and control

module alnyx_ctrl (
  input  logic       REFCLK,
  input  logic       RST_N,
  input  logic       DIVCLK,
  input  logic       SAMPLE,
  input  logic       PRESCK,
  input  logic [1:0] SLIPA,
  input  logic [1:0] SLIPB,
  input  logic       PSEL,
  input  logic       PENABLE,
  input  logic       PWRITE,
  input  logic [3:0] PADDR,
  input  logic [7:0] PWDATA,
  output logic [7:0] PRDATA,
  output logic       PREADY,
  output logic       BIAS_EN,
  output logic       INJ_EN,
  output logic [2:0] BAND,
  output logic       HOLD,
  output logic       FORCE,
  output logic       FDIR,
  output logic       PRESET,
  output logic [1:0] ICP,
  output logic [7:0] TRIM,
  output logic [6:0] PICODE,
  output logic       LOCKED,
  output logic       LOST,
  output logic       CAL_FAIL
);

  // Resets of the two domains
  logic ref_rst_n;
  logic div_rst_n;

  alnyx_reset_sync u_ref_reset (
    .clk     (REFCLK),
    .rst_n_in(RST_N),
    .rst_n   (ref_rst_n)
  );

  alnyx_reset_sync u_div_reset (
    .clk     (DIVCLK),
    .rst_n_in(RST_N),
    .rst_n   (div_rst_n)
  );

  // Registers
  logic        enable;
  logic        start;
  logic        manual;
  logic        centring_on;
  logic [15:0] target;
  logic [2:0]  manual_band;
  logic [7:0]  trim_manual;
  logic [15:0] limit;
  logic [6:0]  toggles_min;

  // Reference-domain status
  logic        present_ref;
  logic        lost_ref;
  logic        locked_ref;
  logic        centring_done_ref;
  logic        centring_fail_ref;

  // Divided-domain status
  logic        present_div;
  logic        lost_div;
  logic        locked_div;
  logic        centring_done_div;
  logic        centring_fail_div;

  // Sequencer and band search
  logic        band_request;
  logic [2:0]  band_command;
  logic        band_finished;
  logic        band_fail;
  logic        band_searching;
  logic        band_bursting;
  logic        band_preset;
  logic        confirmed;
  logic [7:0]  asymmetry;
  logic        window;
  logic        burst_request;
  logic [9:0]  burst_packets;
  logic        burst_up;
  logic        centring_start;
  logic [1:0]  pump_mode;
  logic        sequencer_preset;
  logic        armed;
  logic        lock_enable;
  logic        centring;
  logic        band_idle;

  // Divided-domain control
  logic        ring_busy;
  logic [11:0] ring_count;
  logic        burst_acknowledge;
  logic        walking;
  logic        centre_learn;
  logic        tap;
  logic        slip;
  logic        slip_armed;
  logic [1:0]  slip_flagged;
  logic        unsteady;
  logic        centre_force;
  logic        centre_fdir;
  logic        centre_hold;
  logic [7:0]  centre_trim;
  logic [15:0] edges;
  logic        armed_div;
  logic        lock_enable_div;
  logic        centring_start_div;

  // Capture the tracking sampler in one flop. It comes from a latch clocked by the same ring as DIVCLK, so it
  // needs no synchroniser.
  logic sample_q;

  always_ff @(posedge DIVCLK or negedge div_rst_n) begin
    if (!div_rst_n) sample_q <= 1'b0;
    else sample_q <= SAMPLE;
  end

  // Synchronise the Gray counts, which change just after a ring edge
  logic [1:0] slip_a;
  logic [1:0] slip_b;

  alnyx_sync #(.WIDTH(4)) u_gray_sync (
    .clk  (DIVCLK),
    .rst_n(div_rst_n),
    .d    ({SLIPA, SLIPB}),
    .q    ({slip_a, slip_b})
  );

  alnyx_presence u_presence (
    .clk    (REFCLK),
    .rst_n  (ref_rst_n),
    .presck (PRESCK),
    .present(present_ref)
  );

  alnyx_regs u_regs (
    .clk        (REFCLK),
    .rst_n      (ref_rst_n),
    .psel       (PSEL),
    .penable    (PENABLE),
    .pwrite     (PWRITE),
    .paddr      (PADDR),
    .pwdata     (PWDATA),
    .prdata     (PRDATA),
    .pready     (PREADY),
    .locked     (locked_ref),
    .confirmed  (confirmed && locked_ref),
    .lost       (lost_ref),
    .cal_fail   (CAL_FAIL),
    .present    (present_ref),
    .searching  (band_searching),
    .centring   (centring),
    .band       (BAND),
    .trim       (TRIM),
    .edges      (edges),
    .asymmetry  (asymmetry),
    .enable     (enable),
    .start      (start),
    .manual     (manual),
    .centring_on(centring_on),
    .icp        (ICP),
    .target     (target),
    .manual_band(manual_band),
    .picode     (PICODE),
    .trim_manual(trim_manual),
    .limit      (limit),
    .toggles_min(toggles_min)
  );

  alnyx_sync #(.WIDTH(4)) u_status_sync (
    .clk  (REFCLK),
    .rst_n(ref_rst_n),
    .d    ({lost_div, locked_div, centring_done_div, centring_fail_div}),
    .q    ({lost_ref, locked_ref, centring_done_ref, centring_fail_ref})
  );

  alnyx_sequencer u_sequencer (
    .clk           (REFCLK),
    .rst_n         (ref_rst_n),
    .enable        (enable),
    .start         (start),
    .centring_on   (centring_on),
    .present       (present_ref),
    .lost          (lost_ref),
    .band_idle     (band_idle),
    .band_finished (band_finished),
    .band_fail     (band_fail),
    .band_bursting (band_bursting),
    .centring_done (centring_done_ref),
    .centring_fail (centring_fail_ref),
    .band_request  (band_request),
    .band_command  (band_command),
    .centring_start(centring_start),
    .pump_mode     (pump_mode),
    .bias_en       (BIAS_EN),
    .inj_en        (INJ_EN),
    .preset        (sequencer_preset),
    .armed         (armed),
    .lock_enable   (lock_enable),
    .centring      (centring),
    .cal_fail      (CAL_FAIL)
  );

  alnyx_band_search u_band_search (
    .clk              (REFCLK),
    .rst_n            (ref_rst_n),
    .request          (band_request),
    .command          (band_command),
    .manual           (manual),
    .centring_on      (centring_on),
    .manual_band      (manual_band),
    .target           (target),
    .limit            (limit),
    .edges            (edges),
    .ring_busy        (ring_busy),
    .ring_count       (ring_count),
    .burst_acknowledge(burst_acknowledge),
    .window           (window),
    .burst_request    (burst_request),
    .burst_packets    (burst_packets),
    .burst_up         (burst_up),
    .bursting_phase   (band_bursting),
    .preset           (band_preset),
    .band             (BAND),
    .searching        (band_searching),
    .idle             (band_idle),
    .finished         (band_finished),
    .fail             (band_fail),
    .asymmetry        (asymmetry),
    .confirmed        (confirmed)
  );

  // Preset output straight from flops of the reference domain
  logic preset_q;

  always_ff @(posedge REFCLK or negedge ref_rst_n) begin
    if (!ref_rst_n) preset_q <= 1'b1;
    else preset_q <= sequencer_preset || band_preset;
  end

  assign PRESET = preset_q;

  // Divided domain
  alnyx_sync #(.WIDTH(4)) u_control_sync (
    .clk  (DIVCLK),
    .rst_n(div_rst_n),
    .d    ({armed, lock_enable, centring_start, present_ref}),
    .q    ({armed_div, lock_enable_div, centring_start_div, present_div})
  );

  alnyx_ring_counter u_ring_counter (
    .divclk(DIVCLK),
    .rst_n (div_rst_n),
    .window(window),
    .busy  (ring_busy),
    .count (ring_count)
  );

  alnyx_loss u_loss (
    .divclk (DIVCLK),
    .rst_n  (div_rst_n),
    .armed  (armed_div),
    .present(present_div),
    .lost   (lost_div)
  );

  // Take the slip reference afresh at each edge of the walk, at hand-over and when a lost clock returns
  alnyx_slip u_slip (
    .divclk (DIVCLK),
    .rst_n  (div_rst_n),
    .learn  (lost_div || (walking ? centre_learn : !lock_enable_div)),
    .use_tap(walking ? 2'b11 : {tap, !tap}),
    .slip_a (slip_a),
    .slip_b (slip_b),
    .armed  (slip_armed),
    .flagged(slip_flagged),
    .unsteady(unsteady),
    .slip   (slip)
  );

  alnyx_lock_detect u_lock_detect (
    .divclk     (DIVCLK),
    .rst_n      (div_rst_n),
    .enable     (lock_enable_div && !lost_div),
    .sample     (sample_q),
    .slip       (slip),
    .unsteady   (unsteady),
    .armed      (slip_armed),
    .toggles_min(toggles_min),
    .locked     (locked_div)
  );

  alnyx_centring u_centring (
    .divclk    (DIVCLK),
    .rst_n     (div_rst_n),
    .start     (centring_start_div),
    .lost      (lost_div),
    .limit     (limit),
    .sample    (sample_q),
    .slip      (slip),
    .flagged   (slip_flagged),
    .walking   (walking),
    .learn     (centre_learn),
    .tap       (tap),
    .force_pump(centre_force),
    .fdir      (centre_fdir),
    .hold      (centre_hold),
    .trim      (centre_trim),
    .edges     (edges),
    .done      (centring_done_div),
    .fail      (centring_fail_div)
  );

  alnyx_pump u_pump (
    .divclk           (DIVCLK),
    .rst_n            (div_rst_n),
    .mode             (pump_mode),
    .burst_request    (burst_request),
    .burst_packets    (burst_packets),
    .burst_up         (burst_up),
    .lost             (lost_div),
    .centre_force     (centre_force),
    .centre_fdir      (centre_fdir),
    .centre_hold      (centre_hold),
    .burst_acknowledge(burst_acknowledge),
    .hold             (HOLD),
    .force_pump       (FORCE),
    .fdir             (FDIR)
  );

  assign TRIM   = centring_on ? centre_trim : trim_manual;
  assign LOCKED = locked_div;
  assign LOST   = lost_div;

endmodule
