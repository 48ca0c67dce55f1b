// Khomet controller for eight charge-metering gamma DAC columns.
// A shared counter walks the 312 clocks of a line while the external staircase rises one step per
// clock in clocks 0 to 255, and each column closes its hold switch kh[i] on the falling edge inside
// the clock whose count equals its code. The shared phases follow the edge table below, codes load
// at clock 300 for the next line, and reset holds the state of clock 291.
module khomet_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [63:0] code,        // column i at bits 8*i+7 .. 8*i
    output logic [ 7:0] kh,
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
  localparam count_t CODE_LOAD = 9'd300;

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

  // code registers, clock-gated to the load edge
  logic       load_en;
  logic       code_clk;
  logic [7:0] code_q[COLUMNS];

  assign load_en = (count_next == CODE_LOAD);

  khomet_clock_gate u_code_gate (
      .clk (clk),
      .en  (load_en),
      .gclk(code_clk)
  );

  for (genvar i = 0; i < COLUMNS; i++) begin : g_column
    always_ff @(posedge code_clk or negedge rst_n) begin
      if (!rst_n) code_q[i] <= 8'd0;
      else code_q[i] <= code[8*i+:8];
    end

    // hold switch
    always_ff @(negedge clk or negedge rst_n) begin
      if (!rst_n) kh[i] <= KH_RESET;
      else kh[i] <= phase_next(kh[i], count, {1'b0, code_q[i]}, KH_OFF);
    end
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
