// Khomet controller for eight charge-metering gamma DAC columns.
// A shared counter walks the 312 clocks of a line, the shared phases follow the edge table below,
// and reset holds the state of clock 291. In staircase mode each column closes kh[i] and kh_f[i]
// together on the falling edge inside the clock whose count equals its code, while the external
// staircase rises one step per clock in clocks 0 to 255. In table mode a gamma table turns the code
// into a 10-bit level of a coarse step c and a fine step f, and kh[i] closes at the end of coarse
// step c and kh_f[i] at the end of fine step f. Codes and mode load one column a clock from clock
// 300 on, for the next line.
module khomet_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mode,        // 0 staircase, 1 table
    input  logic [63:0] code,        // column i at bits 8*i+7 .. 8*i
    output logic [ 7:0] kh,
    output logic [ 7:0] kh_f,
    output logic        kp1,
    output logic        kb,
    output logic        kc,
    output logic        kr,
    output logic        kg,
    output logic        kp2,
    output logic        kd,
    output logic        line_start
);
  localparam int COLUMNS = 8;

  typedef logic [8:0] count_t;

  localparam count_t LINE_LAST = 9'd311;
  localparam count_t RESET_CLOCK = 9'd291;
  localparam count_t CODE_LOAD = 9'd300;  // column i loads at the rising edge that starts 300 + i

  // edge table, clock numbers of the rising edge unless marked falling
  localparam count_t KH_OFF = 9'd257;  // falling edge 257.5 (kh is set at code.5)
  localparam count_t KC_ON = 9'd303;  // rising
  localparam count_t KC_OFF = 9'd257;  // rising
  localparam count_t KR_ON = 9'd258;  // rising
  localparam count_t KR_OFF = 9'd311;  // falling, 311.5
  localparam count_t KG_ON = 9'd259;  // rising
  localparam count_t KG_OFF = 9'd291;  // rising
  localparam count_t KD_ON = 9'd263;  // rising
  localparam count_t KD_OFF = 9'd259;  // rising
  localparam count_t KP2_ON = 9'd259;  // falling, 259.5
  localparam count_t KP2_OFF = 9'd262;  // falling, 262.5
  localparam count_t KP1_ON = 9'd292;  // rising
  localparam count_t KP1_OFF = 9'd294;  // rising
  localparam count_t KB_ON = 9'd292;  // rising
  localparam count_t KB_OFF = 9'd302;  // rising
  localparam count_t LS_ON = 9'd0;  // rising, line_start
  localparam count_t LS_OFF = 9'd1;  // rising

  // table mode, coarse step c holds in clock 3c + 2 and fine step f in clock 128 + 4f + 3
  localparam count_t COARSE_STEP = 9'd3;
  localparam count_t COARSE_HOLD = 9'd2;
  localparam count_t FINE_START = 9'd128;
  localparam count_t FINE_STEP = 9'd4;
  localparam count_t FINE_HOLD = 9'd3;

  // next clock around the line
  function automatic count_t next_clock(count_t c);
    return (c == LINE_LAST) ? 9'd0 : c + 9'd1;
  endfunction

  // previous clock around the line
  function automatic count_t prev_clock(count_t c);
    return (c == 9'd0) ? LINE_LAST : c - 9'd1;
  endfunction

  // set at on, cleared at off, held otherwise
  function automatic logic phase_next(logic q, count_t c, count_t on, count_t off);
    if (c == on) return 1'b1;
    if (c == off) return 1'b0;
    return q;
  endfunction

  // clock c inside [on, off) around the line
  function automatic logic in_window(count_t c, count_t on, count_t off);
    if (on <= off) return (c >= on) && (c < off);
    return (c >= on) || (c < off);
  endfunction

  // reset values, the state during clock 291
  localparam count_t RESET_PREV = prev_clock(RESET_CLOCK);
  localparam logic KC_RESET = in_window(RESET_CLOCK, KC_ON, KC_OFF);
  localparam logic KR_SET_RESET = in_window(RESET_CLOCK, KR_ON, next_clock(KR_OFF));
  localparam logic KR_CUT_RESET = in_window(RESET_PREV, KR_OFF, next_clock(KR_OFF));
  localparam logic KG_RESET = in_window(RESET_CLOCK, KG_ON, KG_OFF);
  localparam logic KD_RESET = in_window(RESET_CLOCK, KD_ON, KD_OFF);
  localparam logic KP2_RESET = in_window(RESET_PREV, KP2_ON, KP2_OFF);
  localparam logic KP1_RESET = in_window(RESET_CLOCK, KP1_ON, KP1_OFF);
  localparam logic KB_RESET = in_window(RESET_CLOCK, KB_ON, KB_OFF);
  localparam logic LS_RESET = in_window(RESET_CLOCK, LS_ON, LS_OFF);
  localparam logic KH_RESET = in_window(RESET_PREV, 9'd0, KH_OFF);

  count_t count;
  count_t count_next;

  assign count_next = next_clock(count);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= RESET_CLOCK;
    else count <= count_next;
  end

  // load sequence, one column a clock over clocks 300 to 307
  logic       load_en;
  logic       load_clk;
  logic [2:0] load_column;
  logic [7:0] load_code;
  logic [9:0] table_level;
  logic       load_mode;
  logic [9:0] load_level;
  logic       mode_q;

  assign load_en = (count_next >= CODE_LOAD) && (count_next < CODE_LOAD + 9'(COLUMNS));

  khomet_clock_gate u_load_gate (
      .clk (clk),
      .en  (load_en),
      .gclk(load_clk)
  );

  // The column counts on the load clock rather than being decoded from the line counter, so the
  // select and the table below stay still between loads.
  always_ff @(posedge load_clk or negedge rst_n) begin
    if (!rst_n) load_column <= 3'd0;
    else load_column <= load_column + 3'd1;
  end

  assign load_code = code[8*load_column+:8];

  khomet_gamma_table u_table (
      .code (load_code),
      .level(table_level)
  );

  // Column 0 takes the mode as it comes in, and the later columns take the stored mode, so that a
  // mode change inside the load clocks waits for the next line in every column.
  assign load_mode = (load_column == 3'd0) ? mode : mode_q;
  assign load_level = load_mode ? table_level : {2'b00, load_code};

  always_ff @(posedge load_clk or negedge rst_n) begin
    if (!rst_n) mode_q <= 1'b0;
    else if (load_column == 3'd0) mode_q <= mode;
  end

  // Fine holds are clocked in table mode only. The gate passes whole high halves of clk, so the
  // flip-flops on its falling edges see exactly clk's falling edges while mode_q is set.
  logic fine_clk;
  count_t fine_count;

  khomet_clock_gate u_fine_gate (
      .clk (clk),
      .en  (mode_q),
      .gclk(fine_clk)
  );

  // The fine comparators see a still count in staircase mode, to save their switching power.
  assign fine_count = mode_q ? count : 9'd0;

  for (genvar i = 0; i < COLUMNS; i++) begin : g_column
    logic       column_clk;
    logic [9:0] level_q;
    logic       fine_q;
    count_t     hold_clock;
    count_t     fine_clock;

    // Each column's gate sits on clk and not behind the load gate, because two gate levels in
    // series made the clock tree add delay buffers that switch on every clock.
    khomet_clock_gate u_column_gate (
        .clk (clk),
        .en  (load_en && load_column == 3'(i)),
        .gclk(column_clk)
    );

    always_ff @(posedge column_clk or negedge rst_n) begin
      if (!rst_n) level_q <= 10'd0;
      else level_q <= load_level;
    end

    // hold clocks
    assign hold_clock = mode_q ? 9'(level_q[9:5]) * COARSE_STEP + COARSE_HOLD
                               : {1'b0, level_q[7:0]};
    assign fine_clock = FINE_START + 9'(level_q[4:0]) * FINE_STEP + FINE_HOLD;

    // hold switches
    always_ff @(negedge clk or negedge rst_n) begin
      if (!rst_n) kh[i] <= KH_RESET;
      else kh[i] <= phase_next(kh[i], count, hold_clock, KH_OFF);
    end

    always_ff @(negedge fine_clk or negedge rst_n) begin
      if (!rst_n) fine_q <= KH_RESET;
      else fine_q <= phase_next(fine_q, fine_count, fine_clock, KH_OFF);
    end

    // The mode changes only at clock 300, while both flip-flops are low, so kh_f cannot glitch.
    assign kh_f[i] = mode_q ? fine_q : kh[i];
  end

  // rising-edge phases
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      kc <= KC_RESET;
      kg <= KG_RESET;
      kd <= KD_RESET;
      kp1 <= KP1_RESET;
      kb <= KB_RESET;
      line_start <= LS_RESET;
    end else begin
      kc <= phase_next(kc, count_next, KC_ON, KC_OFF);
      kg <= phase_next(kg, count_next, KG_ON, KG_OFF);
      kd <= phase_next(kd, count_next, KD_ON, KD_OFF);
      kp1 <= phase_next(kp1, count_next, KP1_ON, KP1_OFF);
      kb <= phase_next(kb, count_next, KB_ON, KB_OFF);
      line_start <= phase_next(line_start, count_next, LS_ON, LS_OFF);
    end
  end

  // falling-edge phase
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) kp2 <= KP2_RESET;
    else kp2 <= phase_next(kp2, count, KP2_ON, KP2_OFF);
  end

  // kr rises on a rising edge and falls on a falling edge, so it is the AND of two flip-flops.
  // Each of them changes only while the other already holds kr, which keeps the AND free of glitches.
  logic kr_set;
  logic kr_cut;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) kr_set <= KR_SET_RESET;
    else kr_set <= phase_next(kr_set, count_next, KR_ON, next_clock(KR_OFF));
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) kr_cut <= KR_CUT_RESET;
    else kr_cut <= phase_next(kr_cut, count, KR_OFF, next_clock(KR_OFF));
  end

  assign kr = kr_set & ~kr_cut;
endmodule
