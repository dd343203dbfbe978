// Reset test that counts unknown outputs of hueds_ctrl after reset release.
`timescale 1ns / 1ps

module reset_tb;

  localparam real REF_PERIOD_NS = 2.5;
  localparam real FB_PERIOD_NS  = 3.3;   // unrelated to clk_ref, so edges sweep across it
  localparam int  RESET_CYCLES  = 5;
  localparam int  CHECK_CYCLES  = 3000;
  localparam int  DUTS          = 2;     // clk_fb running, clk_fb never toggling

  logic       clk_ref = 1'b0;
  logic       clk_fb  = 1'b0;
  logic       clk_still = 1'b0;
  logic       rst_n   = 1'b1;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;
  logic       overlap = 1'b0;

  always #(REF_PERIOD_NS / 2) clk_ref = ~clk_ref;
  always #(FB_PERIOD_NS / 2) clk_fb = ~clk_fb;

  // DEVICES UNDER TEST
  wire  [7:0] reg_rdata  [DUTS];
  wire        locked     [DUTS];
  wire        cal_fail   [DUTS];
  wire  [3:0] band       [DUTS];
  wire  [5:0] pump_code  [DUTS];
  wire        pump_x2    [DUTS];
  wire  [3:0] pfd_en     [DUTS];
  wire        pump2_en   [DUTS];
  wire  [1:0] n_sel      [DUTS];
  wire        fb_reset   [DUTS];
  wire        preset_en  [DUTS];
  wire  [1:0] preset_sel [DUTS];

  genvar dut;
  for (dut = 0; dut < DUTS; dut++) begin : g_dut
    hueds_ctrl u_ctrl (
      .clk_ref_i   (clk_ref),
      .clk_fb_i    (dut == 0 ? clk_fb : clk_still),
      .overlap_i   (overlap),
      .rst_ni      (rst_n),
      .reg_addr_i  (reg_addr),
      .reg_wdata_i (reg_wdata),
      .reg_we_i    (reg_we),
      .reg_rdata_o (reg_rdata[dut]),
      .locked_o    (locked[dut]),
      .cal_fail_o  (cal_fail[dut]),
      .band_o      (band[dut]),
      .pump_code_o (pump_code[dut]),
      .pump_x2_o   (pump_x2[dut]),
      .pfd_en_o    (pfd_en[dut]),
      .pump2_en_o  (pump2_en[dut]),
      .n_sel_o     (n_sel[dut]),
      .fb_reset_o  (fb_reset[dut]),
      .preset_en_o (preset_en[dut]),
      .preset_sel_o(preset_sel[dut])
    );
  end

  // CHECKS
  int unknown_count = 0;
  int checks = 0;

  task automatic check_outputs();
    for (int copy = 0; copy < DUTS; copy++) begin
      unknown_count += int'($isunknown(reg_rdata[copy])) + int'($isunknown(locked[copy])) +
                       int'($isunknown(cal_fail[copy])) + int'($isunknown(band[copy])) +
                       int'($isunknown(pump_code[copy])) + int'($isunknown(pump_x2[copy])) +
                       int'($isunknown(pfd_en[copy])) + int'($isunknown(pump2_en[copy])) +
                       int'($isunknown(n_sel[copy])) + int'($isunknown(fb_reset[copy])) +
                       int'($isunknown(preset_en[copy])) + int'($isunknown(preset_sel[copy]));
    end
    checks++;
  endtask

  initial begin
    // Reset asserted by a falling edge, because the still clk_fb domain sees no clock edge
    #0.1 rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk_ref);
    #0.7 rst_n = 1'b1;

    // Every edge, both polarities, with the read address walking over all eight
    repeat (2 * CHECK_CYCLES) begin
      @(clk_ref);
      #0.001;
      check_outputs();
      if (clk_ref) begin
        reg_addr = reg_addr + 3'd1;
      end
    end

    $display("reset_checks = %0d", checks);
    $display("reset_unknown = %0d", unknown_count);
    $finish;
  end

endmodule
