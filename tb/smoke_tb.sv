// Directed walk of hueds_ctrl through calibration, lock, mode switch and its failure paths.
`timescale 1ns / 1ps

module smoke_tb;

  localparam real REF_PERIOD_NS = 2.5;

  logic       clk_ref = 1'b0;
  logic       clk_fb = 1'b0;
  logic       rst_n = 1'b1;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;
  logic       overlap = 1'b0;

  wire  [7:0] reg_rdata;
  wire        locked, cal_fail, pump_x2, pump2_en, fb_reset, preset_en;
  wire  [3:0] band, pfd_en;
  wire  [5:0] pump_code;
  wire  [1:0] n_sel, preset_sel;

  hueds_ctrl u_ctrl (
    .clk_ref_i   (clk_ref),
    .clk_fb_i    (clk_fb),
    .overlap_i   (overlap),
    .rst_ni      (rst_n),
    .reg_addr_i  (reg_addr),
    .reg_wdata_i (reg_wdata),
    .reg_we_i    (reg_we),
    .reg_rdata_o (reg_rdata),
    .locked_o    (locked),
    .cal_fail_o  (cal_fail),
    .band_o      (band),
    .pump_code_o (pump_code),
    .pump_x2_o   (pump_x2),
    .pfd_en_o    (pfd_en),
    .pump2_en_o  (pump2_en),
    .n_sel_o     (n_sel),
    .fb_reset_o  (fb_reset),
    .preset_en_o (preset_en),
    .preset_sel_o(preset_sel)
  );

  always #(REF_PERIOD_NS / 2) clk_ref = ~clk_ref;

  // RING AND DIVIDER
  // Band centres fall from 6 GHz by 6% a band, and each band spans +-13.5% over 0.35 to 0.65 VDD.
  // With the PFDs on, clk_fb follows clk_ref 100 ps late, or runs at a set frequency error.
  real fb_error = 0.0;
  real ring_speed = 1.0;

  function automatic real ring_ghz();
    real share;
    share = !preset_en ? 0.5 : (preset_sel == 2'b01) ? 0.35 : (preset_sel == 2'b10) ? 0.65 : 0.5;
    return ring_speed * 6.0 / (1.0 + 0.06 * band) * (1.0 + 0.9 * (share - 0.5));
  endfunction

  function automatic int divide_ratio();
    return (n_sel == 2'b00) ? 8 : (n_sel == 2'b01) ? 10 : 12;
  endfunction

  always begin
    if (pfd_en != 4'b0000 && fb_error == 0.0) begin
      @(clk_ref);
      #0.1 clk_fb = clk_ref;
    end else if (pfd_en != 4'b0000) begin
      #(REF_PERIOD_NS * (1.0 + fb_error) / 2) clk_fb = ~clk_fb;
    end else if (fb_reset) begin
      clk_fb = 1'b0;
      @(fb_reset or pfd_en);
    end else begin
      #(divide_ratio() / (2.0 * ring_ghz())) clk_fb = ~clk_fb;
    end
  end

  // STATE TRACE
  int cycle = 0;
  always @(posedge clk_ref) cycle++;

  logic [3:0] last_state = 4'hf;
  always @(posedge clk_ref) begin
    if (u_ctrl.state_q !== last_state) begin
      $display("cycle %5d state %0d band %0d code %0d pfd_en %b", cycle, u_ctrl.state_q, band, pump_code,
               pfd_en);
      last_state = u_ctrl.state_q;
    end
  end

  int errors = 0;

  // RELEASE TIMING
  realtime preset_off_ns, fb_release_ns;
  realtime pfd_off_ns = -100.0;
  always @(negedge pfd_en[0]) pfd_off_ns = $realtime;
  always @(posedge fb_reset) begin
    if ($realtime - pfd_off_ns < 3.5 * REF_PERIOD_NS - 0.01) begin
      $display("MISS fb_reset raised %0.2f ns after the PFDs were disabled", $realtime - pfd_off_ns);
      errors++;
    end
  end
  always @(negedge preset_en) preset_off_ns = $realtime;
  always @(negedge fb_reset) fb_release_ns = $realtime;
  always @(posedge pfd_en[0]) begin
    if (fb_reset || (fb_release_ns - preset_off_ns != 1.25) ||
        ($realtime - preset_off_ns != 2 * REF_PERIOD_NS)) begin
      $display("MISS release: preset off %0.2f, fb_reset low %0.2f, PFDs on %0.2f ns", preset_off_ns,
               fb_release_ns, $realtime);
      errors++;
    end
  end

  // BUS

  task automatic write_reg(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk_ref);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we    = 1'b0;
  endtask

  task automatic expect_reg(input logic [2:0] address, input logic [7:0] expected, input string what);
    @(negedge clk_ref);
    reg_addr = address;
    #0.1;
    if (reg_rdata !== expected) begin
      $display("MISS %s: register %0d reads %h, expected %h", what, address, reg_rdata, expected);
      errors++;
    end
  endtask

  task automatic expect_bit(input logic value, input logic expected, input string what);
    if (value !== expected) begin
      $display("MISS %s: %b, expected %b", what, value, expected);
      errors++;
    end
  endtask

  task automatic wait_state(input logic [3:0] state, input int limit, input string what);
    int waited = 0;
    while (u_ctrl.state_q != state && waited < limit) begin
      @(posedge clk_ref);
      waited++;
    end
    if (u_ctrl.state_q != state) begin
      $display("MISS %s: state %0d after %0d cycles", what, u_ctrl.state_q, limit);
      errors++;
    end
  endtask

  int lock_cycle;

  task automatic band_case(input real speed, input logic [7:0] ctrl, input logic [3:0] expected,
                           input string what);
    int waited = 0;
    ring_speed = speed;
    write_reg(3'd0, ctrl);
    @(posedge clk_ref);
    while (u_ctrl.state_q != 4'd8 && u_ctrl.state_q != 4'd9 && waited < 4000) begin
      @(posedge clk_ref);
      waited++;
    end
    $display("%s: state %0d band %0d room %0d code %0d", what, u_ctrl.state_q, band, u_ctrl.kept_room_q,
             u_ctrl.trim_code_q);
    if (u_ctrl.state_q == 4'd8) begin
      expect_bit(band == expected, 1'b1, what);
    end else begin
      expect_bit(speed < 0.6, 1'b1, what);
    end
  endtask

  initial begin
    #0.1 rst_n = 1'b0;
    repeat (5) @(posedge clk_ref);
    #0.7 rst_n = 1'b1;

    // Cold start at N = 10: band 8 holds 4.0 GHz with the most room, 70.1 counts, code 48
    wait_state(4'd8, 4000, "lock at N = 10");
    lock_cycle = cycle;
    expect_reg(3'd1, 8'h80, "band at N = 10");
    expect_reg(3'd4, 8'd48, "trim at N = 10");
    expect_bit(u_ctrl.gain_q == 8'd70 || u_ctrl.gain_q == 8'd71, 1'b1, "gain of 70 or 71 counts at N = 10");
    expect_reg(3'd3, 8'h85, "status locked");
    expect_bit(pump2_en, 1'b1, "pump2 in double-sampling mode");
    $display("lock_cycles = %0d", lock_cycle);

    // Mode switch while locked, no release
    write_reg(3'd0, 8'h05);
    @(posedge clk_ref);
    #0.1;
    expect_bit(pfd_en == 4'b0101, 1'b1, "conventional enables");
    expect_bit(pump_x2, 1'b1, "pump x2");
    expect_bit(pump2_en, 1'b0, "pump2 off");
    repeat (200) @(posedge clk_ref);
    expect_bit(locked, 1'b1, "locked after the mode switch");
    write_reg(3'd0, 8'h09);

    // Overlap while locked: loss of lock, release, lock again
    @(posedge clk_ref);
    #0.4 overlap = 1'b1;
    #0.2 overlap = 1'b0;
    wait_state(4'd6, 10, "release on overlap");
    expect_reg(3'd3, 8'h66, "loss of lock sticky");
    wait_state(4'd8, 400, "lock again after overlap");
    write_reg(3'd3, 8'h02);
    expect_reg(3'd3, 8'h85, "loss of lock cleared");

    // 0.5% frequency error after lock is caught within 400 cycles
    fb_error = 0.005;
    wait_state(4'd6, 400, "loss on a 0.5% error");
    fb_error = 0.0;
    wait_state(4'd8, 400, "lock again after the error");
    write_reg(3'd3, 8'h02);

    // Bad writes are refused whole
    write_reg(3'd0, 8'h3b);
    expect_reg(3'd0, 8'h09, "CTRL with n_sel 11");
    write_reg(3'd2, 8'd7);
    write_reg(3'd2, 8'd64);
    expect_reg(3'd2, 8'd32, "PUMP out of range");
    write_reg(3'd1, 8'h1f);
    expect_reg(3'd1, 8'h80, "BAND with read-only bits");

    // Mode off parks the sequencer
    write_reg(3'd0, 8'h01);
    repeat (4) @(posedge clk_ref);
    #0.1;
    expect_bit(fb_reset, 1'b1, "fb_reset in IDLE");
    expect_bit(preset_en, 1'b0, "preset off in IDLE");
    expect_bit(pfd_en == 4'b0000, 1'b1, "enables off in IDLE");
    expect_reg(3'd3, 8'h04, "status in IDLE");

    // Start at N = 12: band 4
    write_reg(3'd0, 8'h1a);
    wait_state(4'd8, 4000, "lock at N = 12");
    expect_reg(3'd1, 8'h40, "band at N = 12");
    expect_bit(n_sel == 2'b10, 1'b1, "n_sel at N = 12");

    // Band 15 with the override cannot reach 4.8 GHz
    write_reg(3'd1, 8'h0f);
    write_reg(3'd0, 8'h3a);
    wait_state(4'd9, 2000, "cal_fail with band 15 at N = 12");
    expect_bit(cal_fail, 1'b1, "cal_fail pin");
    expect_bit(fb_reset, 1'b1, "fb_reset in FAIL");
    expect_reg(3'd3, 8'h98, "status in FAIL");

    // Pump override at N = 8 with band 15
    write_reg(3'd2, 8'd20);
    write_reg(3'd0, 8'h78);
    wait_state(4'd8, 2000, "lock with both overrides");
    expect_bit(pump_code == 6'd20, 1'b1, "pump override");
    expect_bit(band == 4'd15, 1'b1, "band override");

    // Overlapped-stable windows in ACQUIRE restart the release
    write_reg(3'd0, 8'h19);
    wait_state(4'd7, 2000, "acquire for the overlap case");
    lock_cycle = cycle;
    while (u_ctrl.state_q == 4'd7) begin
      #1.2 overlap = 1'b1;
      #0.2 overlap = 1'b0;
      #3.6;
    end
    expect_bit(u_ctrl.state_q == 4'd6, 1'b1, "release after four overlapped windows");
    $display("overlapped windows took %0d cycles", cycle - lock_cycle);
    expect_bit(cycle - lock_cycle >= 126 && cycle - lock_cycle <= 132, 1'b1, "four windows");
    wait_state(4'd8, 400, "lock after the overlapped windows");

    // No lock within ACQUIRE_LIMIT recalibrates
    fb_error = 0.01;
    write_reg(3'd0, 8'h19);
    wait_state(4'd7, 2000, "acquire for the time-out case");
    lock_cycle = cycle;
    wait_state(4'd2, 2100, "recalibration after the acquisition limit");
    expect_bit(cycle - lock_cycle == 2048, 1'b1, "acquisition limit of 2048 cycles");
    fb_error = 0.0;
    wait_state(4'd8, 2000, "lock after the recalibration");

    // Band choice with the ring sped up or slowed down. Rooms in GHz of the two candidates:
    // 0.418 (8) against 0.517 (9); 0.097 (14) against 0.195 (15); band 0 alone reaches 4.8 GHz;
    // and no band reaches 4.8 GHz.
    band_case(1.0215, 8'h19, 4'd9, "b+1 kept at N = 10");
    band_case(1.1, 8'h18, 4'd15, "band 15 kept at N = 8");
    band_case(0.7333, 8'h1a, 4'd0, "band 0 at N = 12");
    band_case(0.5, 8'h1a, 4'd0, "no band at N = 12");
    expect_bit(cal_fail, 1'b1, "cal_fail with a slow ring");

    $display("smoke_errors = %0d", errors);
    $finish;
  end

endmodule
