// Icarus reset test of khomet_ctrl, counting X and Z on the outputs
`timescale 1ns / 1ps

module khomet_reset_tb;
  localparam int LINE = 312;
  localparam int RESET_CLOCKS = 4;
  localparam int RUN_CLOCKS = RESET_CLOCKS + 20 + 2 * LINE + LINE / 2;

  logic        clk = 1'b0;
  logic        rst_n;  // X until the assertion at time 0 below
  logic [63:0] code = {8'd255, 8'd219, 8'd182, 8'd146, 8'd109, 8'd73, 8'd36, 8'd0};
  logic [ 7:0] kh;
  logic kp1, kb, kc, kr, kg, kp2, kd, line_start;

  khomet_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .code(code),
      .kh(kh),
      .kp1(kp1),
      .kb(kb),
      .kc(kc),
      .kr(kr),
      .kg(kg),
      .kp2(kp2),
      .kd(kd),
      .line_start(line_start)
  );

  wire [15:0] outs = {line_start, kd, kp2, kg, kr, kc, kb, kp1, kh};

  integer unknowns = 0;
  integer samples = 0;
  integer reported = 0;

  task automatic sample_outputs;
    integer b;
    for (b = 0; b < 16; b = b + 1) begin
      samples = samples + 1;
      if (outs[b] === 1'bx || outs[b] === 1'bz) begin
        unknowns = unknowns + 1;
        if (reported < 20) begin
          reported = reported + 1;
          $display("UNKNOWN t=%0t output bit %0d is %b (rst_n=%b)", $time, b, outs[b], rst_n);
        end
      end
    end
  endtask

  // Assert at time 0 with a nonblocking assignment, so that the X-to-0 change is a negedge that
  // every flip-flop's process is already waiting for (a declaration initialiser makes no event).
  initial rst_n <= 1'b0;

  integer n;
  initial begin
    for (n = 0; n < RUN_CLOCKS; n = n + 1) begin
      #32 clk = 1'b1;  // rising edge
      if (n == RESET_CLOCKS) begin
        #8 rst_n = 1'b1;  // released in the high half, away from both edges
        #8 sample_outputs();
      end else begin
        #16 sample_outputs();
      end
      #16 clk = 1'b0;  // falling edge
      #16 sample_outputs();
    end
    $display("RESET_RESULT unknowns=%0d samples=%0d", unknowns, samples);
    $finish;
  end
endmodule
