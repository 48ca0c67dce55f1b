// Self-checking Verilator bench of khomet_ctrl against its own model of the edge table
`timescale 1ns / 1ps
// The bench reacts to rst_n and to output changes at once, by design.
/* verilator lint_off SYNCASYNCNET */
/* verilator lint_off ZERODLY */
// Reset is asserted at time 0 with a nonblocking assignment on purpose.
/* verilator lint_off INITIALDLY */

module khomet_ctrl_tb;
  // edge table in half clocks of a line: h = 2c is the rising edge that starts
  // clock c, h = 2c + 1 the falling edge inside it. An output is high for on <= h < off (around
  // the line when on > off). kh's window starts at 2*code + 1 in each column.
  localparam int LINE = 312;
  localparam int RESET_CLOCK = 291;  // clock held while rst_n is low
  localparam int LOAD_CLOCK = 300;  // codes are taken at the rising edge that starts this clock
  localparam realtime HALF = 32.0;  // ns, half of the 64 ns clock
  localparam realtime SAMPLE = 16.0;  // ns after each edge

  localparam int KH_OFF = 2 * 257 + 1;
  localparam int KC_ON = 2 * 303, KC_OFF = 2 * 257;
  localparam int KR_ON = 2 * 258, KR_OFF = 2 * 311 + 1;
  localparam int KG_ON = 2 * 259, KG_OFF = 2 * 291;
  localparam int KD_ON = 2 * 263, KD_OFF = 2 * 259;
  localparam int KP2_ON = 2 * 259 + 1, KP2_OFF = 2 * 262 + 1;
  localparam int KP1_ON = 2 * 292, KP1_OFF = 2 * 294;
  localparam int KB_ON = 2 * 292, KB_OFF = 2 * 302;
  localparam int LS_ON = 0, LS_OFF = 2;

  // Observed vector, same order as the cosim wrapper's output.
  localparam int B_KP1 = 8, B_KB = 9, B_KC = 10, B_KR = 11, B_KG = 12, B_KP2 = 13, B_KD = 14;
  localparam int B_LS = 15;
  localparam int NOBS = 16;
  // reset state, kr and kd high
  localparam logic [NOBS-1:0] RESET_STATE = (1 << B_KR) | (1 << B_KD);

  logic        clk = 1'b0;
  logic        rst_n;  // asserted at time 0 by the stimulus, with a nonblocking assignment
  logic [63:0] code = '0;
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

  logic [NOBS-1:0] obs;
  assign obs = {line_start, kd, kp2, kg, kr, kc, kb, kp1, kh};

  // Model state, updated by the clock process before it moves clk, and by the reset tasks.
  int          clock_no = RESET_CLOCK;  // clock of the line now running
  int          line_no = -1;  // lines started since time 0
  logic [63:0] model_code = '0;  // what the code registers should hold
  realtime     last_clk_t = -1.0;  // time of the last clock edge
  realtime     last_rst_t = -1.0;  // time of the last rst_n change
  realtime     rst_fall_t = -1.0;  // time of the last reset assertion

  int failures = 0;
  int checks = 0;
  int reported = 0;
  int reset_overlaps = 0;  // pairs switched at one instant by an asynchronous reset (not judged)
  int rises[NOBS];
  int falls[NOBS];

  // verilator lint_off UNUSEDSIGNAL
  function automatic string name_of(int b);
    string names[NOBS] = '{
        "kh[0]",
        "kh[1]",
        "kh[2]",
        "kh[3]",
        "kh[4]",
        "kh[5]",
        "kh[6]",
        "kh[7]",
        "kp1",
        "kb",
        "kc",
        "kr",
        "kg",
        "kp2",
        "kd",
        "line_start"
    };
    return names[b[3:0]];
  endfunction
  // verilator lint_on UNUSEDSIGNAL

  task automatic fail(string what);
    failures++;
    if (reported < 40) begin
      reported++;
      $display("FAIL t=%0.3f ns line %0d clock %0d: %s", $realtime, line_no, clock_no, what);
    end
  endtask

  function automatic logic in_window(int h, int on, int off);
    if (on <= off) return (h >= on) && (h < off);
    return (h >= on) || (h < off);
  endfunction

  function automatic logic [NOBS-1:0] expected(int h, logic [63:0] codes);
    logic [NOBS-1:0] e;
    for (int i = 0; i < 8; i++) e[i] = in_window(h, 2 * int'(codes[8*i+:8]) + 1, KH_OFF);
    e[B_KP1] = in_window(h, KP1_ON, KP1_OFF);
    e[B_KB]  = in_window(h, KB_ON, KB_OFF);
    e[B_KC]  = in_window(h, KC_ON, KC_OFF);
    e[B_KR]  = in_window(h, KR_ON, KR_OFF);
    e[B_KG]  = in_window(h, KG_ON, KG_OFF);
    e[B_KP2] = in_window(h, KP2_ON, KP2_OFF);
    e[B_KD]  = in_window(h, KD_ON, KD_OFF);
    e[B_LS]  = in_window(h, LS_ON, LS_OFF);
    return e;
  endfunction

  // Clock: 64 ns, first rising edge at 32 ns. The model moves with the rising edge.
  initial begin
    forever begin
      #(HALF);
      if (rst_n) begin
        clock_no = (clock_no == LINE - 1) ? 0 : clock_no + 1;
        if (clock_no == 0) line_no++;
        if (clock_no == LOAD_CLOCK) model_code = code;
      end
      last_clk_t = $realtime;
      clk = 1'b1;
      #(HALF);
      last_clk_t = $realtime;
      clk = 1'b0;
    end
  end

  // Every output change: it must fall on a clock or reset edge, and keep break-before-make.
  logic [NOBS-1:0] obs_last;
  int unsigned changes[NOBS];
  realtime change_t[NOBS];
  realtime fall_t[NOBS];

  initial begin
    obs_last = 'x;
    for (int b = 0; b < NOBS; b++) fall_t[b] = -1.0e9;
  end

  // Pairs that must never be on together, with half a clock at least between one's fall and the
  // other's rise. kh[i] with kp1 also makes kh fall before kp1 rises.
  task automatic check_pair(int a, int b);
    // a has just risen: b must be low and must have fallen at least half a clock ago.
    if ($realtime == rst_fall_t) begin
      if (obs[b] || fall_t[b] == $realtime) reset_overlaps++;
      return;
    end
    if (obs[b]) fail($sformatf("%s rose while %s is high", name_of(a), name_of(b)));
    else if ($realtime - fall_t[b] < HALF)
      fail($sformatf("%s rose %0.3f ns after %s fell (break-before-make needs %0.1f ns)",
                     name_of(a), $realtime - fall_t[b], name_of(b), HALF));
  endtask

  always @(obs) begin
    for (int b = 0; b < NOBS; b++) begin
      if (obs[b] !== obs_last[b] && obs_last[b] !== 1'bx) begin
        changes[b]++;
        change_t[b] = $realtime;
        if ($realtime != last_clk_t && $realtime != last_rst_t)
          fail($sformatf("%s changed away from any clock or reset edge", name_of(b)));
        if (obs[b] === 1'b1) rises[b]++;
        else begin
          falls[b]++;
          fall_t[b] = $realtime;
        end
      end
    end
    for (int b = 0; b < NOBS; b++) begin
      if (obs[b] === 1'b1 && obs_last[b] === 1'b0) begin
        if (b < 8) check_pair(b, B_KP1);
        if (b == B_KP1) for (int i = 0; i < 8; i++) check_pair(B_KP1, i);
        if (b == B_KP2) check_pair(B_KP2, B_KD);
        if (b == B_KD) check_pair(B_KD, B_KP2);
        if (b == B_KB) begin
          check_pair(B_KB, B_KC);
          check_pair(B_KB, B_KG);
        end
        if (b == B_KC) check_pair(B_KC, B_KB);
        if (b == B_KG) check_pair(B_KG, B_KB);
      end
    end
    obs_last = obs;
  end

  // Sampling 16 ns after each clock edge: the value against the table, and the number and instant
  // of changes since the previous sample (one change, on the edge that opened this half).
  logic [NOBS-1:0] sample_last = 'x;
  int unsigned changes_last[NOBS];

  task automatic check_sample();
    logic [NOBS-1:0] e;
    int h;
    h = 2 * clock_no + (clk ? 0 : 1);
    e = rst_n ? expected(h, model_code) : RESET_STATE;
    for (int b = 0; b < NOBS; b++) begin
      int unsigned n;
      checks++;
      if (obs[b] !== e[b])
        fail($sformatf("%s is %b, table says %b (half %0d.%0d)", name_of(b), obs[b], e[b],
                       clock_no, clk ? 0 : 5));
      n = changes[b] - changes_last[b];
      if (sample_last[b] !== 1'bx) begin
        if (obs[b] === sample_last[b] && n != 0)
          fail($sformatf("%s glitched: %0d changes between samples", name_of(b), n));
        if (obs[b] !== sample_last[b] && n != 1)
          fail($sformatf("%s changed %0d times between samples", name_of(b), n));
        if (obs[b] !== sample_last[b] && n == 1 && change_t[b] != last_clk_t &&
            change_t[b] != last_rst_t)
          fail($sformatf("%s changed at %0.3f ns, not on the edge at %0.3f ns", name_of(b),
                         change_t[b], last_clk_t));
      end
      changes_last[b] = changes[b];
    end
    sample_last = obs;
  endtask

  always @(clk) begin
    #(SAMPLE);
    check_sample();
  end

  // Stimulus helpers.
  function automatic logic [63:0] pack(logic [7:0] c0, logic [7:0] c1, logic [7:0] c2,
                                       logic [7:0] c3, logic [7:0] c4, logic [7:0] c5,
                                       logic [7:0] c6, logic [7:0] c7);
    return {c7, c6, c5, c4, c3, c2, c1, c0};
  endfunction

  // A fixed-seed generator, so the "random" sets are the same on every run.
  int unsigned lcg_state = 32'd20240521;
  function automatic logic [63:0] random_codes();
    logic [63:0] v;
    for (int i = 0; i < 8; i++) begin
      lcg_state = lcg_state * 32'd1664525 + 32'd1013904223;
      v[8*i+:8] = lcg_state[31:24];
    end
    return v;
  endfunction

  // Return at time offset after the rising edge that starts clock c.
  task automatic at_clock(int c, realtime offset);
    @(posedge clk);
    while (clock_no != c || !rst_n) @(posedge clk);
    #(offset);
  endtask

  task automatic assert_reset();
    last_rst_t = $realtime;
    rst_fall_t = $realtime;
    rst_n = 1'b0;
    clock_no = RESET_CLOCK;
    model_code = '0;
  endtask

  task automatic release_reset();
    last_rst_t = $realtime;
    rst_n = 1'b1;
  endtask

  int lines_after;

  initial begin
    logic [63:0] set_a, set_b, set_c, set_d, set_e, set_f;
    set_a = pack(0, 255, 17, 17, 17, 128, 254, 1);  // ends, and three equal codes
    set_b = pack(255, 255, 255, 255, 0, 0, 0, 0);  // two groups of four equal codes
    set_c = random_codes();
    set_d = pack(0, 36, 73, 109, 146, 182, 219, 255);
    set_e = pack(128, 128, 128, 128, 128, 128, 128, 128);
    set_f = random_codes();

    // Reset from time 0 for five clocks, then release in the high half of a clock.
    rst_n <= 1'b0;
    code = set_a;
    repeat (5) @(posedge clk);
    #20 release_reset();

    // Line 0 uses set_a. Set_b arrives mid-line and must wait for the load edge.
    at_clock(100, 24);
    code = set_b;
    // Set_c arrives 8 ns before the load edge at 300 (line 2); set_d 20 ns after it (line 3).
    at_clock(299, 56);
    code = set_c;
    at_clock(299, 56);
    code = set_c;
    at_clock(300, 20);
    code = set_d;
    // Reset in mid-line during line 3, while kh and kc are on, for three clocks.
    at_clock(0, 1);
    at_clock(150, 8);
    assert_reset();
    repeat (3) @(posedge clk);
    #40 release_reset();
    // The first line after it takes set_e.
    at_clock(295, 40);
    code = set_e;
    // One whole line, then a reset while kp2 is on and kd off (they swap at the reset instant).
    at_clock(0, 1);
    at_clock(260, 5);
    assert_reset();
    repeat (2) @(posedge clk);
    #44 release_reset();
    code = set_f;
    // Two whole lines after it.
    lines_after = line_no;
    while (line_no < lines_after + 3) @(posedge clk);
    at_clock(2, 0);

    // Guards against a bench that checks nothing.
    if (checks < 20000) fail($sformatf("only %0d checks made", checks));
    for (int b = 0; b < NOBS; b++)
      if (rises[b] < 2 || falls[b] < 2)
        fail($sformatf("%s rose %0d and fell %0d times; the bench expected more", name_of(b),
                       rises[b], falls[b]));
    $display("TB_INFO lines=%0d kh0_rises=%0d reset_overlaps=%0d", line_no, rises[0],
             reset_overlaps);
    $display("TB_RESULT failures=%0d checks=%0d", failures, checks);
    $finish;
  end
endmodule
