// Latch-based clock gate for the code registers
module khomet_clock_gate (
    input  logic clk,
    input  logic en,
    output logic gclk
);
`ifdef KHOMET_SG13G2_ICG
  // kit cell for synthesis
  sg13g2_lgcp_1 u_icg (
      .GCLK(gclk),
      .CLK (clk),
      .GATE(en)
  );
`else
  // behavioural twin for simulation
  logic en_latched;

  always_latch begin
    if (!clk) en_latched = en;
  end

  assign gclk = clk & en_latched;
`endif
endmodule
