// Clock-domain crossings of the HUEDS control logic.
module hueds_cdc #(
  parameter int unsigned CountWidth = 10  // 173 rising edges in 128 cycles at 1.35 GHz, with room
) (
  input  logic                  clk_ref_i,
  input  logic                  clk_fb_i,
  input  logic                  rst_ni,
  input  logic                  overlap_i,
  output logic                  rst_ref_no,
  output logic [CountWidth-1:0] fb_rise_o,
  output logic [CountWidth-1:0] fb_fall_o,
  output logic                  overlap_pulse_o
);

  // RESET SYNCHRONISERS
  // Each domain sees rst_ni at once and lets go two of its own edges later. The clk_fb domain
  // stays in reset for as long as clk_fb_i stands still, which keeps its counts at zero.
  logic [1:0] rst_ref_sync_q;
  logic [1:0] rst_fb_sync_q;
  logic       rst_fb_n;

  always_ff @(posedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rst_ref_sync_q <= '0;
    end else begin
      rst_ref_sync_q <= {rst_ref_sync_q[0], 1'b1};
    end
  end

  always_ff @(posedge clk_fb_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rst_fb_sync_q <= '0;
    end else begin
      rst_fb_sync_q <= {rst_fb_sync_q[0], 1'b1};
    end
  end

  assign rst_ref_no = rst_ref_sync_q[1];
  assign rst_fb_n   = rst_fb_sync_q[1];

  // CLK_FB COUNTERS
  logic [CountWidth-1:0] rise_bin_q, rise_bin_d, rise_gray_q;
  logic [CountWidth-1:0] fall_bin_q, fall_bin_d, fall_gray_q;

  assign rise_bin_d = rise_bin_q + 1'b1;
  assign fall_bin_d = fall_bin_q + 1'b1;

  always_ff @(posedge clk_fb_i or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      rise_bin_q  <= '0;
      rise_gray_q <= '0;
    end else begin
      rise_bin_q  <= rise_bin_d;
      rise_gray_q <= rise_bin_d ^ (rise_bin_d >> 1);
    end
  end

  // The release of rst_fb_n follows a rising edge, so this counter has half a clk_fb period of
  // recovery time, 370 ps at the fastest search band.
  always_ff @(negedge clk_fb_i or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      fall_bin_q  <= '0;
      fall_gray_q <= '0;
    end else begin
      fall_bin_q  <= fall_bin_d;
      fall_gray_q <= fall_bin_d ^ (fall_bin_d >> 1);
    end
  end

  // COUNT SYNCHRONISERS
  // Only the Gray registers cross. One bit changes per increment, so a sample taken during an
  // increment reads the old or the new count, never a third value. The first stage samples on
  // the falling clk_ref edge because in lock the clk_fb edges sit next to the rising edges, and
  // half a period away the lock detector reads a clean count. Note that this leaves the first
  // stage half a period (1.25 ns) to settle a metastable sample.
  logic [CountWidth-1:0] rise_meta_q, rise_sync_q;
  logic [CountWidth-1:0] fall_meta_q, fall_sync_q;

  always_ff @(negedge clk_ref_i or negedge rst_ref_no) begin
    if (!rst_ref_no) begin
      rise_meta_q <= '0;
      fall_meta_q <= '0;
    end else begin
      rise_meta_q <= rise_gray_q;
      fall_meta_q <= fall_gray_q;
    end
  end

  always_ff @(posedge clk_ref_i or negedge rst_ref_no) begin
    if (!rst_ref_no) begin
      rise_sync_q <= '0;
      fall_sync_q <= '0;
    end else begin
      rise_sync_q <= rise_meta_q;
      fall_sync_q <= fall_meta_q;
    end
  end

  // Gray to binary
  for (genvar bit_index = 0; bit_index < CountWidth; bit_index++) begin : g_gray_to_bin
    assign fb_rise_o[bit_index] = ^rise_sync_q[CountWidth-1:bit_index];
    assign fb_fall_o[bit_index] = ^fall_sync_q[CountWidth-1:bit_index];
  end

  // OVERLAP CATCHER
  // overlap_i can be shorter than a clk_ref period, so it clocks its own toggle flop and the
  // toggle crosses through two flops. In the second stable state overlap comes at most once per
  // 200 MHz comparison cycle, so the toggle never flips twice between two clk_ref samples.
  logic overlap_toggle_q;
  logic overlap_meta_q, overlap_sync_q, overlap_seen_q;

  always_ff @(posedge overlap_i or negedge rst_ref_no) begin
    if (!rst_ref_no) begin
      overlap_toggle_q <= 1'b0;
    end else begin
      overlap_toggle_q <= ~overlap_toggle_q;
    end
  end

  always_ff @(posedge clk_ref_i or negedge rst_ref_no) begin
    if (!rst_ref_no) begin
      overlap_meta_q <= 1'b0;
      overlap_sync_q <= 1'b0;
      overlap_seen_q <= 1'b0;
    end else begin
      overlap_meta_q <= overlap_toggle_q;
      overlap_sync_q <= overlap_meta_q;
      overlap_seen_q <= overlap_sync_q;
    end
  end

  assign overlap_pulse_o = overlap_sync_q ^ overlap_seen_q;

endmodule
