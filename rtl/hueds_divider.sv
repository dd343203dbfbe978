// Restoring divider that yields one quotient bit a cycle.
module hueds_divider #(
  parameter int unsigned DividendWidth = 13,
  parameter int unsigned DivisorWidth  = 12
) (
  input  logic                     clk_i,
  input  logic                     rst_ni,
  input  logic                     start_i,
  input  logic [DividendWidth-1:0] dividend_i,
  input  logic [DivisorWidth-1:0]  divisor_i,
  output logic                     done_o,
  output logic [DividendWidth-1:0] quotient_o
);

  localparam int unsigned StepWidth = $clog2(DividendWidth + 1);
  localparam logic [StepWidth-1:0] LastStep = StepWidth'(DividendWidth - 1);

  logic [DivisorWidth-1:0]  divisor_q;
  logic [DivisorWidth-1:0]  remainder_q, remainder_d;
  logic [DividendWidth-1:0] quotient_q, quotient_d;
  logic [StepWidth-1:0]     step_q;
  logic                     busy_q;

  // TRIAL SUBTRACTION
  // The dividend shifts out of the top of quotient_q while the quotient bits shift in below. The
  // borrow test relies on the remainder staying below the divisor, so a zero divisor gives a
  // wrong quotient and must be caught by the caller.
  logic [DivisorWidth:0] shifted, difference;
  logic                  borrow;

  assign shifted     = {remainder_q, quotient_q[DividendWidth-1]};
  assign difference  = shifted - {1'b0, divisor_q};
  assign borrow      = difference[DivisorWidth];
  assign remainder_d = borrow ? shifted[DivisorWidth-1:0] : difference[DivisorWidth-1:0];
  assign quotient_d  = {quotient_q[DividendWidth-2:0], !borrow};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      divisor_q   <= '0;
      remainder_q <= '0;
      quotient_q  <= '0;
      step_q      <= '0;
      busy_q      <= 1'b0;
    end else if (start_i) begin
      divisor_q   <= divisor_i;
      remainder_q <= '0;
      quotient_q  <= dividend_i;
      step_q      <= '0;
      busy_q      <= 1'b1;
    end else if (busy_q) begin
      remainder_q <= remainder_d;
      quotient_q  <= quotient_d;
      step_q      <= step_q + 1'b1;
      busy_q      <= (step_q != LastStep);
    end
  end

  assign done_o     = busy_q && (step_q == LastStep);
  assign quotient_o = quotient_d;

endmodule
