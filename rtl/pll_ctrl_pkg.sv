// PACED-RING pll_ctrl: the sequence's constants and register layout
package pll_ctrl_pkg;

  // The searches and the trim count fb with the divider at N_SEARCH whatever the target N: a ring
  // at N fref gives MB N / N_SEARCH edges in MB cycles (the target), and the trim's pair differs by
  // dC16 over MG cycles and 0.1 Vdd (twice C_hi - C_lo for a pair one tap step wide).
  // code = clamp(round(G N / (N_SEARCH dC16)), CODE_MIN, CODE_MAX): G / dC at the target N.
  // model/trim.py reads these lines.
  localparam int G = 420;
  localparam int CODE_MIN = 4;
  localparam int CODE_MAX = 63;
  localparam int CODE_FAIL = 16;
  // dC16 below DC_FLOOR x MG / 64 is a dead or stuck ring (trim_fail): 8 in 64 cycles is a Kvco
  // of 0.28 GHz/V (at N = 32 it is the former floor of 4 counted at N)
  localparam int DC_FLOOR = 8;
  localparam int N_SEARCH = 16;

  // count windows, reference cycles; MB a multiple of N_SEARCH (the target is then whole), MG up to 256
  localparam int MB = 16;
  localparam int MG = 64;
  localparam int LOCK_WINDOW = 32;

  // waits, reference cycles
  localparam int BIAS_CYCLES = 50;
  localparam int BAND_SETTLE = 8;
  localparam int TAP_SETTLE = 24;
  localparam int TRIM_SETTLE = 32;
  localparam int RECOUNT_SETTLE = 32;
  // The pump's current takes up to 6.2 us to settle after a code step (bit 5 at ss), so the
  // loop closes 160 cycles after the code is written, not after the preset's 32.
  localparam int CLOSE_CYCLES = 160;
  localparam int RETURN_CYCLES = 4;
  localparam int ACQUIRE_WINDOWS = 8;

  // preset taps: 0.30 + 0.05 k Vdd
  localparam int TAPS = 11;
  localparam int PRESET_TAP = 5;
  localparam int BANDS = 8;

  // reference-loss watchdog: unchanged heartbeat samples that set ref_lost
  localparam int WATCH_SEARCH = 16;
  localparam int WATCH_CLOSE = 4;
  localparam int WATCH_LOCK = 2;

  // heartbeat modes, a Gray sequence off, search, close, acquire
  localparam logic [1:0] MODE_OFF = 2'b00;
  localparam logic [1:0] MODE_SEARCH = 2'b01;
  localparam logic [1:0] MODE_CLOSE = 2'b11;
  localparam logic [1:0] MODE_LOCK = 2'b10;

  // fb edge count: the ring's maximum (2.6 GHz) over N_SEARCH in 256 cycles is 1664, 2047 with 23% margin
  localparam int COUNT_W = 11;
  // TRIM's C_lo and C_hi fields (STATUS word, TRIM register): counts over 511 read 511
  localparam int FIELD_W = 9;
  // window and settling timer: up to 256 cycles
  localparam int TIMER_W = 9;

  // sequencer states, as STATUS reads them
  typedef enum logic [3:0] {
    S_IDLE    = 4'd0,
    S_BIAS    = 4'd1,
    S_BAND    = 4'd2,
    S_LOCATE  = 4'd3,
    S_TRIM    = 4'd4,
    S_CLOSE   = 4'd5,
    S_ACQUIRE = 4'd6,
    S_LOCKED  = 4'd7,
    S_HALT    = 4'd8,
    S_RETURN  = 4'd9
  } state_t;

  // APB addresses
  localparam logic [5:0] ADDR_CTRL = 6'h00;
  localparam logic [5:0] ADDR_STATUS = 6'h04;
  localparam logic [5:0] ADDR_TRIM = 6'h08;
  localparam logic [5:0] ADDR_LOCKTIME = 6'h0c;

  // control word, pclk to ref: {code_ovr_en, code_ovr, band_ovr_en, band_ovr, n, clear, restart, bypass, en}
  localparam int CTRL_W = 21;

  // status word, ref to pclk:
  // {pair_wide, locktime[15:0], c_hi, c_lo, pair_lo[3:0], code[5:0], band[2:0], state[3:0],
  //  trim_fail, out_of_range, ref_lost, loss_of_lock, lock}
  localparam int STATUS_W = 1 + 16 + 2 * FIELD_W + 4 + 6 + 3 + 4 + 5;

  // N as the divider takes it: the straps and a received CTRL word are clamped to 16 .. 32
  function automatic logic [5:0] clamp_n(input logic [5:0] n);
    return n < 6'd16 ? 6'd16 : n > 6'd32 ? 6'd32 : n;
  endfunction

  function automatic logic [COUNT_W-1:0] bin2gray(input logic [COUNT_W-1:0] b);
    return b ^ (b >> 1);
  endfunction

  function automatic logic [COUNT_W-1:0] gray2bin(input logic [COUNT_W-1:0] g);
    logic [COUNT_W-1:0] b;
    b[COUNT_W-1] = g[COUNT_W-1];
    for (int i = COUNT_W - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

endpackage
