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
  // the line when on > off). In staircase mode kh and kh_f open at 2*code + 1. In table mode the
  // code's level n = 32c + f opens kh at 2*(3c + 2) + 1 and kh_f at 2*(128 + 4f + 3) + 1.
  localparam int LINE = 312;
  localparam int RESET_CLOCK = 291;  // clock held while rst_n is low
  localparam int LOAD_CLOCK = 300;  // column i loads at the rising edge that starts 300 + i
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
  localparam int B_KH_F = 16;
  localparam int NOBS = 24;
  // reset state, kr and kd high
  localparam logic [NOBS-1:0] RESET_STATE = (1 << B_KR) | (1 << B_KD);

  logic        clk = 1'b0;
  logic        rst_n;  // asserted at time 0 by the stimulus, with a nonblocking assignment
  logic        mode = 1'b0;
  logic [63:0] code = '0;
  logic [ 7:0] kh;
  logic [ 7:0] kh_f;
  logic kp1, kb, kc, kr, kg, kp2, kd, line_start;

  khomet_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .mode(mode),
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

  logic [NOBS-1:0] obs;
  assign obs = {kh_f, line_start, kd, kp2, kg, kr, kc, kb, kp1, kh};

  // Model state, updated by the clock process before it moves clk, and by the reset tasks.
  int          clock_no = RESET_CLOCK;  // clock of the line now running
  int          line_no = -1;  // lines started since time 0
  logic        model_mode = 1'b0;  // mode taken at the first load clock
  int          kh_on[8];  // half clock that opens each column's kh
  int          kh_f_on[8];  // and its kh_f
  realtime     last_clk_t = -1.0;  // time of the last clock edge
  realtime     last_rst_t = -1.0;  // time of the last rst_n change
  realtime     rst_fall_t = -1.0;  // time of the last reset assertion

  int failures = 0;
  int checks = 0;
  int reported = 0;
  int reset_overlaps = 0;  // pairs switched at one instant by an asynchronous reset (not judged)
  int rises[NOBS];
  int falls[NOBS];
  int staircase_loads = 0;  // columns loaded in each mode, and table loads by coarse and fine step
  int table_loads = 0;
  int fine_above_coarse = 0;
  int coarse_above_fine = 0;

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
        "line_start",
        "kh_f[0]",
        "kh_f[1]",
        "kh_f[2]",
        "kh_f[3]",
        "kh_f[4]",
        "kh_f[5]",
        "kh_f[6]",
        "kh_f[7]"
    };
    return names[b[4:0]];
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

  // The gamma level of a code, from the curve itself and not from the controller's table.
  function automatic int gamma_level(int k);
    return int'($floor(1023.0 * ((k / 255.0) ** 2.2) + 0.5));
  endfunction

  // One column's load: its hold half clocks for the next line.
  task automatic load_column(logic [2:0] i, int k);
    int n, coarse, fine;
    if (!model_mode) begin
      kh_on[i] = 2 * k + 1;
      kh_f_on[i] = 2 * k + 1;
      staircase_loads++;
    end else begin
      n = gamma_level(k);
      coarse = n / 32;
      fine = n % 32;
      kh_on[i] = 2 * (3 * coarse + 2) + 1;
      kh_f_on[i] = 2 * (128 + 4 * fine + 3) + 1;
      table_loads++;
      if (fine > coarse) fine_above_coarse++;
      if (coarse > fine) coarse_above_fine++;
    end
  endtask

  function automatic logic [NOBS-1:0] expected(int h);
    logic [NOBS-1:0] e;
    for (int i = 0; i < 8; i++) begin
      e[i] = in_window(h, kh_on[i], KH_OFF);
      e[B_KH_F+i] = in_window(h, kh_f_on[i], KH_OFF);
    end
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
        if (clock_no == LOAD_CLOCK) model_mode = mode;
        if (clock_no >= LOAD_CLOCK && clock_no < LOAD_CLOCK + 8)
          load_column(3'(clock_no - LOAD_CLOCK), int'(code[8*(clock_no-LOAD_CLOCK)+:8]));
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
  // other's rise. kh[i] and kh_f[i] with kp1 also make the holds fall before kp1 rises.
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
        if (b < 8 || b >= B_KH_F) check_pair(b, B_KP1);
        if (b == B_KP1)
          for (int i = 0; i < 8; i++) begin
            check_pair(B_KP1, i);
            check_pair(B_KP1, B_KH_F + i);
          end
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
    e = rst_n ? expected(h) : RESET_STATE;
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
    model_mode = 1'b0;
    for (int i = 0; i < 8; i++) begin
      kh_on[i] = 1;
      kh_f_on[i] = 1;
    end
  endtask

  task automatic release_reset();
    last_rst_t = $realtime;
    rst_n = 1'b1;
  endtask

  int lines_after;

  initial begin
    logic [63:0] set_a, set_b, set_c, set_d, set_e, set_f, set_g, set_h;
    set_a = pack(0, 255, 17, 17, 17, 128, 254, 1);  // ends, and three equal codes
    set_b = pack(255, 255, 255, 255, 0, 0, 0, 0);  // two groups of four equal codes
    set_c = pack(0, 52, 53, 255, 60, 100, 200, 16);  // first coarse boundary, fine above coarse
    set_d = random_codes();
    set_e = pack(0, 36, 73, 109, 146, 182, 219, 255);
    set_f = random_codes();
    set_g = pack(53, 52, 255, 0, 128, 17, 1, 254);
    set_h = random_codes();

    // Reset from time 0 for five clocks, then release in the high half of a clock.
    rst_n <= 1'b0;
    code = set_a;
    repeat (5) @(posedge clk);
    #20 release_reset();

    // Line 0 in staircase mode on set_a. Set_b arrives mid-line and waits for the load clocks.
    at_clock(100, 24);
    code = set_b;
    // Table mode and set_c arrive 8 ns before the first load edge of line 1.
    at_clock(0, 1);
    at_clock(299, 56);
    code = set_c;
    mode = 1'b1;
    // Set_d arrives 20 ns after the edge that loads column 3, so line 2 has it in columns 4 to 7.
    at_clock(303, 20);
    code = set_d;
    // Staircase mode arrives after the first load edge of line 2, so line 3 stays in table mode in
    // every column.
    at_clock(0, 1);
    at_clock(200, 10);
    code = set_e;
    at_clock(302, 20);
    mode = 1'b0;
    // Line 4 in staircase mode on set_f, with a reset in mid-line while kh and kc are on.
    at_clock(250, 10);
    code = set_f;
    at_clock(0, 1);
    at_clock(150, 8);
    assert_reset();
    mode = 1'b1;
    code = set_g;
    repeat (3) @(posedge clk);
    #40 release_reset();
    // The first line after it runs in table mode, with a reset while kp2 is on and kd off (they
    // swap at the reset instant). Then two lines in table mode and two in staircase mode.
    at_clock(0, 1);
    at_clock(260, 5);
    assert_reset();
    repeat (2) @(posedge clk);
    #44 release_reset();
    code = set_d;
    lines_after = line_no;
    while (line_no < lines_after + 2) @(posedge clk);
    at_clock(250, 10);
    code = set_h;
    mode = 1'b0;
    while (line_no < lines_after + 4) @(posedge clk);
    at_clock(2, 0);

    // Guards against a bench that checks nothing.
    if (checks < 20000) fail($sformatf("only %0d checks made", checks));
    if (staircase_loads < 16 || table_loads < 16 || fine_above_coarse < 4 || coarse_above_fine < 4)
      fail($sformatf("loads: %0d staircase, %0d table (%0d fine above coarse, %0d below)",
                     staircase_loads, table_loads, fine_above_coarse, coarse_above_fine));
    for (int b = 0; b < NOBS; b++)
      if (rises[b] < 2 || falls[b] < 2)
        fail($sformatf("%s rose %0d and fell %0d times; the bench expected more", name_of(b),
                       rises[b], falls[b]));
    $display("TB_INFO lines=%0d kh0_rises=%0d reset_overlaps=%0d", line_no, rises[0],
             reset_overlaps);
    $display("TB_INFO staircase_loads=%0d table_loads=%0d", staircase_loads, table_loads);
    $display("TB_RESULT failures=%0d checks=%0d", failures, checks);
    $finish;
  end
endmodule
