// Icarus reset test of khomet_ctrl, counting X and Z on the outputs
`timescale 1ns / 1ps

module khomet_reset_tb;
  localparam int LINE = 312;
  localparam int RESET_CLOCKS = 4;
  localparam int RUN_CLOCKS = RESET_CLOCKS + 20 + 2 * LINE + LINE / 2;

  localparam int OUTPUTS = 24;

  logic        clk = 1'b0;
  logic        rst_n;  // X until the assertion at time 0 below
  logic [63:0] code = {8'd255, 8'd219, 8'd182, 8'd146, 8'd109, 8'd73, 8'd36, 8'd0};

  // one controller in each mode, both from power-up
  wire [OUTPUTS-1:0] outs_staircase;
  wire [OUTPUTS-1:0] outs_table;

  khomet_ctrl dut_staircase (
      .clk(clk),
      .rst_n(rst_n),
      .mode(1'b0),
      .code(code),
      .kh(outs_staircase[7:0]),
      .kh_f(outs_staircase[23:16]),
      .kp1(outs_staircase[8]),
      .kb(outs_staircase[9]),
      .kc(outs_staircase[10]),
      .kr(outs_staircase[11]),
      .kg(outs_staircase[12]),
      .kp2(outs_staircase[13]),
      .kd(outs_staircase[14]),
      .line_start(outs_staircase[15])
  );

  khomet_ctrl dut_table (
      .clk(clk),
      .rst_n(rst_n),
      .mode(1'b1),
      .code(code),
      .kh(outs_table[7:0]),
      .kh_f(outs_table[23:16]),
      .kp1(outs_table[8]),
      .kb(outs_table[9]),
      .kc(outs_table[10]),
      .kr(outs_table[11]),
      .kg(outs_table[12]),
      .kp2(outs_table[13]),
      .kd(outs_table[14]),
      .line_start(outs_table[15])
  );

  wire [2*OUTPUTS-1:0] outs = {outs_table, outs_staircase};

  integer unknowns = 0;
  integer samples = 0;
  integer reported = 0;

  task automatic sample_outputs;
    integer b;
    for (b = 0; b < 2 * OUTPUTS; b = b + 1) begin
      samples = samples + 1;
      if (outs[b] === 1'bx || outs[b] === 1'bz) begin
        unknowns = unknowns + 1;
        if (reported < 20) begin
          reported = reported + 1;
          $display("UNKNOWN t=%0t %s mode, output bit %0d is %b (rst_n=%b)", $time,
                   b < OUTPUTS ? "staircase" : "table", b % OUTPUTS, outs[b], rst_n);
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
