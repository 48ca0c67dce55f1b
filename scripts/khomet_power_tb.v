// One line of khomet_ctrl's synthesised netlist for the logic power estimate
`timescale 1ns / 10ps

module khomet_power_tb;
  localparam real TCLK = 64.0;
  localparam real LINE_START = 96.0 + 20.0 * TCLK;
  localparam real LINE = 312.0 * TCLK;

  reg clk = 1'b0;
  reg rst_n;
  reg [63:0] code = {8'd255, 8'd219, 8'd182, 8'd146, 8'd109, 8'd73, 8'd36, 8'd0};
  wire [7:0] kh;
  wire [7:0] kh_f;
  wire kp1, kb, kc, kr, kg, kp2, kd, line_start;

  // the power row is judged in staircase mode
  khomet_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .mode(1'b0),
      .code(code),
      .kh(kh),
      .kh_f(kh_f),
      .kp1(kp1),
      .kb(kb),
      .kc(kc),
      .kr(kr),
      .kg(kg),
      .kp2(kp2),
      .kd(kd),
      .line_start(line_start)
  );

  // Asserted at time 0 with a nonblocking assignment, so the flip-flops see the edge.
  initial rst_n <= 1'b0;

  always #(TCLK / 2.0) clk = ~clk;

  always @(posedge line_start) $display("LINE_START t_ns=%0.3f", $realtime);

  initial begin
    $dumpfile("khomet_power.vcd");
    $dumpvars(0, dut);
    #40 rst_n = 1'b1;
    #(LINE_START + LINE + TCLK - 40.0);
    $display("WINDOW start_ns=%0.3f line_ns=%0.3f", LINE_START, LINE);
    $finish;
  end
endmodule
