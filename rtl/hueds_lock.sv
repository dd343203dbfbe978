// Lock detector on the running difference of clk_fb and clk_ref counts.
module hueds_lock #(
  parameter int unsigned CountWidth = 10
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  clear_i,        // feedback divider released
  input  logic                  acquire_i,      // loop closed, not yet locked
  input  logic                  locked_i,       // loop closed and locked
  input  logic [CountWidth-1:0] fb_rise_i,      // synchronised rising clk_fb count
  input  logic                  overlap_i,      // synchronised overlap pulse
  output logic                  lock_o,         // fourth stable window
  output logic                  false_lock_o,   // fourth overlapped-stable window
  output logic                  loss_o
);

  localparam int unsigned DiffWidth     = 12;  // moves at most 110 in a window, wraps harmlessly
  localparam int unsigned WINDOW        = 32;  // reference cycles a window
  localparam int unsigned LOCK_WINDOWS  = 4;   // stable windows in a row to declare lock
  localparam int unsigned FALSE_WINDOWS = 4;   // overlapped-stable windows in a row to restart
  localparam int unsigned WindowWidth   = $clog2(WINDOW);
  localparam int unsigned RunWidth      = $clog2(LOCK_WINDOWS + FALSE_WINDOWS);

  localparam logic [WindowWidth-1:0] WindowLast = WindowWidth'(WINDOW - 1);
  localparam logic [RunWidth-1:0]    LockLast   = RunWidth'(LOCK_WINDOWS - 1);
  localparam logic [RunWidth-1:0]    FalseLast  = RunWidth'(FALSE_WINDOWS - 1);

  // RUNNING DIFFERENCE
  // D counts rising clk_fb edges less reference cycles from the release on and is never
  // cleared between windows, so a slow slip adds up until it shows.
  logic [CountWidth-1:0] rise_last_q, rise_step;
  logic [DiffWidth-1:0]  diff_q, diff_d, lock_diff_q, deviation;
  logic                  diff_moved;

  assign rise_step  = fb_rise_i - rise_last_q;
  assign diff_d     = diff_q + DiffWidth'(rise_step) - 1'b1;
  assign diff_moved = (diff_d != diff_q);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rise_last_q <= '0;
      diff_q      <= '0;
    end else if (clear_i) begin
      rise_last_q <= fb_rise_i;
      diff_q      <= '0;
    end else begin
      rise_last_q <= fb_rise_i;
      diff_q      <= diff_d;
    end
  end

  // WINDOWS
  logic [WindowWidth-1:0] window_q;
  logic                   moved_q, overlap_seen_q;
  logic [RunWidth-1:0]    stable_q, overlapped_q;
  logic                   window_end, window_moved, window_overlap;

  assign window_end     = acquire_i && (window_q == WindowLast);
  assign window_moved   = moved_q || diff_moved;
  assign window_overlap = overlap_seen_q || overlap_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      window_q       <= '0;
      moved_q        <= 1'b0;
      overlap_seen_q <= 1'b0;
      stable_q       <= '0;
      overlapped_q   <= '0;
    end else if (clear_i || !acquire_i) begin
      window_q       <= '0;
      moved_q        <= 1'b0;
      overlap_seen_q <= 1'b0;
      stable_q       <= '0;
      overlapped_q   <= '0;
    end else if (window_end) begin
      window_q       <= '0;
      moved_q        <= 1'b0;
      overlap_seen_q <= 1'b0;
      if (window_moved) begin
        stable_q     <= '0;
        overlapped_q <= '0;
      end else if (window_overlap) begin
        stable_q     <= '0;
        overlapped_q <= overlapped_q + 1'b1;
      end else begin
        stable_q     <= stable_q + 1'b1;
        overlapped_q <= '0;
      end
    end else begin
      window_q       <= window_q + 1'b1;
      moved_q        <= window_moved;
      overlap_seen_q <= window_overlap;
    end
  end

  assign lock_o       = window_end && !window_moved && !window_overlap && (stable_q == LockLast);
  assign false_lock_o = window_end && !window_moved && window_overlap && (overlapped_q == FalseLast);

  // LOSS OF LOCK
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      lock_diff_q <= '0;
    end else if (lock_o) begin
      lock_diff_q <= diff_d;
    end
  end

  // Wrapping difference, so -1, 0 and +1 are the only values inside the band.
  assign deviation = diff_q - lock_diff_q;
  assign loss_o    = locked_i && (overlap_i || !((deviation == '0) || (deviation == DiffWidth'(1)) ||
                                                  (deviation == '1)));

endmodule
