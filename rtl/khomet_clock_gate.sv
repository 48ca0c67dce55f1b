// Clock gate for registers that change rarely: gclk pulses only in clocks where en was high.
// The enable is latched while clk is low, so gclk cannot glitch when en changes after a rising edge.
// With KHOMET_SG13G2_ICG defined (synthesis on IHP SG13G2) it is the kit's sg13g2_lgcp_1 cell;
// without it, a behavioural latch and AND gate with the same function (simulation, other kits).
module khomet_clock_gate (
    input  logic clk,
    input  logic en,
    output logic gclk
);
`ifdef KHOMET_SG13G2_ICG
  sg13g2_lgcp_1 u_icg (
      .GCLK(gclk),
      .CLK (clk),
      .GATE(en)
  );
`else
  logic en_latched;

  always_latch begin
    if (!clk) en_latched = en;
  end

  assign gclk = clk & en_latched;
`endif
endmodule
