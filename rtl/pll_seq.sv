// ref domain of pll_ctrl: the start-up sequence and the lock detector. After the bias wait it
// searches the band by counting fb edges against the reference at the 0.55 Vdd preset, finds the
// two presets around the lock point, counts a pair of presets centred on it to a quarter tap step,
// sets the pump code from the pair's count difference (these three count with the divider at
// N_SEARCH = 16 whatever N), closes the loop and
// watches its frequency in windows of 32 cycles. Every count is judged two cycles after its window
// ends, so a window that spans a reference outage is dropped by the loss handling first.
module pll_seq
  import pll_ctrl_pkg::*;
(
    input  logic                clk,
    input  logic                rst_n,
    input  logic                strap_en,
    input  logic [5:0]          strap_n,
    input  logic                strap_bypass,
    input  logic [COUNT_W-1:0]  fb_gray,
    input  logic                lost_req,
    output logic                lock_clear,
    output logic [4:0]          heartbeat,
    input  logic [CTRL_W-1:0]   ctrl_word,
    input  logic                ctrl_req,
    output logic                ctrl_ack,
    output logic [STATUS_W-1:0] status_word,
    output logic                bias_en,
    output logic [2:0]          band,
    output logic [5:0]          cp_code,
    output logic                cp_en,
    output logic                pfd_rst,
    output logic [5:0]          n_div,
    output logic                vp_en,
    output logic [3:0]          vp_tap,
    output logic                sel_pll,
    output logic                sel_ref,
    output logic                lock
);

  typedef enum logic [1:0] {
    M_IDLE,
    M_SETTLE,
    M_COUNT,
    M_HOLD
  } meas_t;

  // crossings in: (a) fb count, (c) loss request, (d) control request
  logic [COUNT_W-1:0] fb_seen, fb_bin;
  logic lost_seen, ctrl_seen;

  sync2 #(.W(COUNT_W)) fb_sync (.clk, .rst_n, .d(fb_gray), .q(fb_seen));
  sync2 #(.W(1)) lost_sync (.clk, .rst_n, .d(lost_req), .q(lost_seen));
  sync2 #(.W(1)) ctrl_sync (.clk, .rst_n, .d(ctrl_req), .q(ctrl_seen));
  assign fb_bin = gray2bin(fb_seen);

  // configuration
  logic       strapped;
  logic       cfg_en, cfg_bypass, cfg_band_ovr_en, cfg_code_ovr_en;
  logic [5:0] cfg_n, cfg_code_ovr;
  logic [2:0] cfg_band_ovr;

  logic       new_en, new_bypass, new_clear, new_restart, new_band_ovr_en, new_code_ovr_en;
  logic [5:0] new_n, new_code_ovr;
  logic [2:0] new_band_ovr;
  assign {new_code_ovr_en, new_code_ovr, new_band_ovr_en, new_band_ovr, new_n, new_clear,
          new_restart, new_bypass, new_en} = ctrl_word;

  // sequencer
  state_t state, resume;
  logic [7:0] timer;
  logic       loss, ctrl_new, ctrl_restart;

  // measurement: settle, count over len cycles, hold two cycles
  meas_t              m_phase;
  logic [TIMER_W-1:0] m_timer;
  logic [TIMER_W-1:0] m_len;
  logic [COUNT_W-1:0] m_start, m_count;
  logic               m_done;

  // searches: lo .. hi brackets the first index whose count reaches the target
  logic [3:0]         lo, hi, idx, lock_tap, mid, pair_lo;
  logic               pair_wide;
  logic [COUNT_W-1:0] below_cnt, above_cnt, preset_cnt;
  logic               recount;
  logic               start;  // first cycle in BAND, LOCATE or ACQUIRE
  logic [3:0]         nlo, nhi;
  logic [COUNT_W-1:0] nbelow, nabove;

  // trim: code = floor((G N + 8 dC16) / (16 dC16)) by restoring division, dC16 over 0.1 Vdd
  // (twice the count difference of a pair one tap step wide); DIV_W holds the numerator at N = 32
  // and twice the largest count, and the denominator
  localparam int DIV_W = $clog2(32 * G + 16 * (1 << COUNT_W) + 1);
  localparam int DIV_IW = $clog2(DIV_W);
  localparam int DC_MIN = DC_FLOOR * MG / 64;
  logic [2:0]         trim_step;
  logic [COUNT_W-1:0] c_lo, c_hi;
  logic [DIV_W-1:0]   div_num, div_den, div_q;
  logic [DIV_W-1:0]   div_r;
  logic [DIV_W:0]     div_shift;
  logic [DIV_IW-1:0]  div_i;
  logic [COUNT_W:0]   dc;
  logic [COUNT_W+1:0] dc16;
  logic [COUNT_W+1:0] quarter, span;

  // the searches' count target: MB N / N_SEARCH edges (N with MB = 16)
  logic [COUNT_W-1:0] target;

  // lock detector
  logic [3:0] windows;
  logic       good;
  logic       in_window;

  // registers and flags
  logic [2:0]  band_r;
  logic [5:0]  code_r;
  logic [3:0]  tap_r;
  logic        lock_r, loss_of_lock, ref_lost_flag, out_of_range, trim_fail;
  logic [15:0] lock_count, locktime;

  // heartbeat
  logic [2:0] hb_gray;
  logic [1:0] hb_mode, mode;

  assign loss = (lost_seen != lock_clear) && state != S_RETURN;
  assign ctrl_new = ctrl_seen != ctrl_ack;
  assign ctrl_restart = ctrl_new && (new_en != cfg_en || (new_en && (new_restart || clamp_n(new_n) != cfg_n)));
  assign m_done = m_phase == M_HOLD && m_timer == TIMER_W'(0);
  assign in_window = m_count >= COUNT_W'(LOCK_WINDOW - 1) && m_count <= COUNT_W'(LOCK_WINDOW + 1);

  // the bracket after this count
  always_comb begin
    nlo = lo;
    nhi = hi;
    nbelow = below_cnt;
    nabove = above_cnt;
    if (m_count >= target) begin
      nhi = idx;
      nabove = m_count;
    end else begin
      nlo = idx + 1'b1;
      nbelow = m_count;
    end
    mid = 4'((5'(nlo) + 5'(nhi)) >> 1);
  end

  assign dc = {1'b0, m_count} - {1'b0, c_lo};
  assign dc16 = pair_wide ? {1'b0, dc} : {dc, 1'b0};
  // LOCATE's end: where the target lies between the counts at nlo - 1 and nlo, in quarters
  assign quarter = {(target - nbelow), 2'b00};
  assign span = {2'b00, nabove - nbelow};
  assign target = COUNT_W'(MB / N_SEARCH) * COUNT_W'(cfg_n);
  assign div_shift = {div_r, div_num[div_i]};

  always_comb
    case (state)
      S_BAND, S_LOCATE, S_TRIM: mode = MODE_SEARCH;
      S_CLOSE, S_RETURN: mode = MODE_CLOSE;
      S_ACQUIRE, S_LOCKED: mode = MODE_LOCK;
      default: mode = MODE_OFF;
    endcase

  function automatic logic [2:0] gray3_next(input logic [2:0] g);
    logic [2:0] b;
    b = {g[2], g[2] ^ g[1], g[2] ^ g[1] ^ g[0]};
    b = b + 1'b1;
    return b ^ (b >> 1);
  endfunction

  function automatic logic [FIELD_W-1:0] field(input logic [COUNT_W-1:0] c);
    return c > COUNT_W'((1 << FIELD_W) - 1) ? '1 : c[FIELD_W-1:0];
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      strapped        <= 1'b0;
      cfg_en          <= 1'b0;
      cfg_bypass      <= 1'b0;
      cfg_n           <= 6'd32;
      cfg_band_ovr_en <= 1'b0;
      cfg_band_ovr    <= '0;
      cfg_code_ovr_en <= 1'b0;
      cfg_code_ovr    <= '0;
      ctrl_ack        <= 1'b0;
      lock_clear      <= 1'b0;
      state           <= S_IDLE;
      resume          <= S_IDLE;
      timer           <= '0;
      m_phase         <= M_IDLE;
      m_timer         <= '0;
      m_len           <= '0;
      m_start         <= '0;
      m_count         <= '0;
      lo              <= '0;
      hi              <= '0;
      idx             <= '0;
      lock_tap        <= 4'(PRESET_TAP);
      pair_lo         <= 4'(PRESET_TAP - 1);
      pair_wide       <= 1'b1;
      below_cnt       <= '0;
      above_cnt       <= '0;
      preset_cnt      <= '0;
      recount         <= 1'b0;
      start           <= 1'b0;
      trim_step       <= '0;
      c_lo            <= '0;
      c_hi            <= '0;
      div_num         <= '0;
      div_den         <= '0;
      div_q           <= '0;
      div_r           <= '0;
      div_i           <= '0;
      windows         <= '0;
      good            <= 1'b0;
      band_r          <= 3'd4;
      code_r          <= 6'(CODE_FAIL);
      tap_r           <= 4'(PRESET_TAP);
      loss_of_lock    <= 1'b0;
      ref_lost_flag   <= 1'b0;
      out_of_range    <= 1'b0;
      trim_fail       <= 1'b0;
      lock_count      <= '0;
      locktime        <= '0;
    end else begin
      if (lock_count != '1) lock_count <= lock_count + 1'b1;

      // measurement
      case (m_phase)
        M_SETTLE:
        if (m_timer == TIMER_W'(0)) begin
          m_start <= fb_bin;
          m_timer <= m_len - TIMER_W'(1);
          m_phase <= M_COUNT;
        end else m_timer <= m_timer - TIMER_W'(1);
        M_COUNT:
        if (m_timer == TIMER_W'(0)) begin
          m_count <= fb_bin - m_start;
          m_timer <= TIMER_W'(1);
          m_phase <= M_HOLD;
        end else m_timer <= m_timer - TIMER_W'(1);
        M_HOLD:
        if (m_timer == TIMER_W'(0)) m_phase <= M_IDLE;
        else m_timer <= m_timer - TIMER_W'(1);
        default: ;
      endcase

      if (!strapped) begin
        // straps, once out of reset
        strapped   <= 1'b1;
        cfg_en     <= strap_en;
        cfg_bypass <= strap_bypass;
        cfg_n      <= clamp_n(strap_n);

      end else if (loss) begin
        // reference back after a loss: drop the open window, hold band and code. CLOSE starts
        // its wait again, since the pump's current may still be settling from the code step.
        ref_lost_flag <= 1'b1;
        m_phase       <= M_IDLE;
        state         <= S_RETURN;
        timer         <= 8'(RETURN_CYCLES);
        case (state)
          S_BAND, S_LOCATE, S_TRIM: resume <= S_BAND;
          S_ACQUIRE, S_LOCKED: resume <= S_ACQUIRE;
          default: resume <= state;
        endcase

      end else if (ctrl_restart) begin
        // enable, a new N or restart
        ctrl_ack        <= ctrl_seen;
        cfg_en          <= new_en;
        cfg_bypass      <= new_bypass;
        cfg_n           <= clamp_n(new_n);
        cfg_band_ovr_en <= new_band_ovr_en;
        cfg_band_ovr    <= new_band_ovr;
        cfg_code_ovr_en <= new_code_ovr_en;
        cfg_code_ovr    <= new_code_ovr;
        m_phase         <= M_IDLE;
        out_of_range    <= 1'b0;
        trim_fail       <= 1'b0;
        if (new_clear) begin
          loss_of_lock  <= 1'b0;
          ref_lost_flag <= 1'b0;
        end
        lock_count <= '0;
        if (!new_en) state <= S_IDLE;
        else if (!cfg_en) begin
          state <= S_BIAS;
          timer <= 8'(BIAS_CYCLES - 1);
        end else begin
          state <= S_BAND;
          start <= 1'b1;
        end

      end else begin
        if (ctrl_new) begin
          // bypass, overrides, clear: no new sequence
          ctrl_ack        <= ctrl_seen;
          cfg_bypass      <= new_bypass;
          cfg_band_ovr_en <= new_band_ovr_en;
          cfg_band_ovr    <= new_band_ovr;
          cfg_code_ovr_en <= new_code_ovr_en;
          cfg_code_ovr    <= new_code_ovr;
          if (new_clear) begin
            loss_of_lock  <= 1'b0;
            ref_lost_flag <= 1'b0;
            out_of_range  <= 1'b0;
            trim_fail     <= 1'b0;
          end
        end

        case (state)
          S_IDLE:
          if (cfg_en) begin
            state        <= S_BIAS;
            timer        <= 8'(BIAS_CYCLES - 1);
            lock_count   <= '0;
            out_of_range <= 1'b0;
            trim_fail    <= 1'b0;
          end

          S_BIAS:
          if (timer != 8'd0) timer <= timer - 8'd1;
          else begin
            state <= S_BAND;
            start <= 1'b1;
          end

          S_BAND:
          if (start) begin
            // binary search from band 4 at the preset (or the override alone)
            start   <= 1'b0;
            tap_r   <= 4'(PRESET_TAP);
            recount <= 1'b0;
            lo      <= '0;
            hi      <= 4'(BANDS);
            idx     <= cfg_band_ovr_en ? {1'b0, cfg_band_ovr} : 4'(BANDS / 2);
            band_r  <= cfg_band_ovr_en ? cfg_band_ovr : 3'(BANDS / 2);
            m_phase <= M_SETTLE;
            m_timer <= TIMER_W'(TAP_SETTLE);
            m_len   <= TIMER_W'(MB);
          end else if (m_done) begin
            if (recount) begin
              // window-end recount of band 7 at 0.80 Vdd or band 0 at 0.30 Vdd
              if (band_r == 3'(BANDS - 1) ? m_count + COUNT_W'(2) <= target
                                          : m_count >= target + COUNT_W'(2))
                out_of_range <= 1'b1;
              state        <= S_LOCATE;
              start <= 1'b1;
            end else if (cfg_band_ovr_en) begin
              preset_cnt   <= m_count;
              state        <= S_LOCATE;
              start <= 1'b1;
            end else begin
              lo        <= nlo;
              hi        <= nhi;
              below_cnt <= nbelow;
              above_cnt <= nabove;
              if (nlo < nhi) begin
                // next band of the binary search
                idx     <= mid;
                band_r  <= mid[2:0];
                m_phase <= M_SETTLE;
                m_timer <= TIMER_W'(BAND_SETTLE);
                m_len   <= TIMER_W'(MB);
              end else if (nlo == 4'(BANDS) || (nlo == 4'd0 && nabove > target)) begin
                // the search ends on band 7 counting low or band 0 counting high: count
                // again at the window's end
                band_r     <= nlo == 4'd0 ? 3'd0 : 3'(BANDS - 1);
                preset_cnt <= nlo == 4'd0 ? nabove : nbelow;
                recount    <= 1'b1;
                tap_r      <= nlo == 4'd0 ? 4'd0 : 4'(TAPS - 1);
                m_phase    <= M_SETTLE;
                m_timer    <= TIMER_W'(RECOUNT_SETTLE);
                m_len      <= TIMER_W'(MB);
              end else begin
                // the nearer of the two bands around the target
                if (nlo == 4'd0) begin
                  band_r     <= 3'd0;
                  preset_cnt <= nabove;
                end else if (target - nbelow <= nabove - target) begin
                  band_r     <= 3'(nlo - 1'b1);
                  preset_cnt <= nbelow;
                end else begin
                  band_r     <= 3'(nlo);
                  preset_cnt <= nabove;
                end
                state        <= S_LOCATE;
                start <= 1'b1;
              end
            end
          end

          S_LOCATE:
          if (start) begin
            // the preset tap's count is known from the band search
            start <= 1'b0;
            if (preset_cnt >= target) begin
              lo        <= '0;
              hi        <= 4'(PRESET_TAP);
              above_cnt <= preset_cnt;
              idx       <= 4'(PRESET_TAP / 2);
              tap_r     <= 4'(PRESET_TAP / 2);
            end else begin
              lo        <= 4'(PRESET_TAP + 1);
              hi        <= 4'(TAPS);
              below_cnt <= preset_cnt;
              idx       <= 4'((PRESET_TAP + 1 + TAPS) / 2);
              tap_r     <= 4'((PRESET_TAP + 1 + TAPS) / 2);
            end
            m_phase <= M_SETTLE;
            m_timer <= TIMER_W'(TAP_SETTLE);
            m_len   <= TIMER_W'(MB);
          end else if (m_done) begin
            lo        <= nlo;
            hi        <= nhi;
            below_cnt <= nbelow;
            above_cnt <= nabove;
            if (nlo < nhi) begin
              idx     <= mid;
              tap_r   <= mid;
              m_phase <= M_SETTLE;
              m_timer <= TIMER_W'(TAP_SETTLE);
              m_len   <= TIMER_W'(MB);
            end else begin
              // The lock point lies between taps nlo - 1 and nlo. The trim's pair is centred on it
              // to a quarter tap step: the secant of the ring's bent curve is far from its slope at
              // the lock point when the pair is not. lock_tap, the nearer tap in counts, is
              // CLOSE's preset. A lock point outside the window takes the last step at that end.
              if (nlo == 4'd0) begin
                lock_tap  <= 4'd0;
                pair_lo   <= 4'd0;
                pair_wide <= 1'b0;
              end else if (nlo >= 4'(TAPS)) begin
                lock_tap  <= 4'(TAPS - 1);
                pair_lo   <= 4'(TAPS - 2);
                pair_wide <= 1'b0;
              end else begin
                lock_tap <= (target - nbelow <= nabove - target) ? nlo - 1'b1 : nlo;
                if (quarter < span && nlo >= 4'd2) begin
                  pair_lo   <= nlo - 4'd2;
                  pair_wide <= 1'b1;
                end else if (quarter > 3 * span && nlo <= 4'(TAPS - 2)) begin
                  pair_lo   <= nlo - 4'd1;
                  pair_wide <= 1'b1;
                end else begin
                  pair_lo   <= nlo - 4'd1;
                  pair_wide <= 1'b0;
                end
              end
              state     <= S_TRIM;
              trim_step <= 3'd0;
            end
          end

          S_TRIM:
          case (trim_step)
            3'd0: begin
              tap_r     <= pair_lo;
              trim_step <= 3'd1;
              m_phase   <= M_SETTLE;
              m_timer   <= TIMER_W'(TRIM_SETTLE);
              m_len     <= TIMER_W'(MG);
            end
            3'd1:
            if (m_done) begin
              c_lo      <= m_count;
              tap_r     <= pair_lo + (pair_wide ? 4'd2 : 4'd1);
              trim_step <= 3'd2;
              m_phase   <= M_SETTLE;
              m_timer   <= TIMER_W'(TRIM_SETTLE);
              m_len     <= TIMER_W'(MG);
            end
            3'd2:
            if (m_done) begin
              c_hi <= m_count;
              if (m_count < c_lo || dc16 < (COUNT_W + 2)'(DC_MIN)) begin
                // a dead or stuck ring
                trim_fail <= 1'b1;
                code_r    <= 6'(CODE_FAIL);
                tap_r     <= lock_tap;
                state     <= S_HALT;
              end else begin
                // code = floor((G N + 8 dC16) / (16 dC16)) = round(G N / (16 dC16)), half up
                div_num   <= DIV_W'(G) * DIV_W'(cfg_n) + DIV_W'({dc16, 3'b000});
                div_den   <= DIV_W'({dc16, 4'b0000});
                div_q     <= '0;
                div_r     <= '0;
                div_i     <= DIV_IW'(DIV_W - 1);
                trim_step <= 3'd3;
              end
            end
            3'd3: begin
              if (div_shift >= {1'b0, div_den}) begin
                div_r        <= DIV_W'(div_shift - {1'b0, div_den});
                div_q[div_i] <= 1'b1;
              end else div_r <= div_shift[DIV_W-1:0];
              if (div_i != '0) div_i <= div_i - 1'b1;
              else trim_step <= 3'd4;
            end
            default: begin
              if (cfg_code_ovr_en) code_r <= cfg_code_ovr;
              else if (div_q < DIV_W'(CODE_MIN)) code_r <= 6'(CODE_MIN);
              else if (div_q > DIV_W'(CODE_MAX)) code_r <= 6'(CODE_MAX);
              else code_r <= div_q[5:0];
              tap_r <= lock_tap;
              if (out_of_range) state <= S_HALT;
              else begin
                state <= S_CLOSE;
                timer <= 8'(CLOSE_CYCLES - 1);
              end
            end
          endcase

          S_CLOSE:
          if (timer != 8'd0) timer <= timer - 8'd1;
          else begin
            state <= S_ACQUIRE;
            start <= 1'b1;
          end

          S_ACQUIRE:
          if (start) begin
            start   <= 1'b0;
            windows <= '0;
            good    <= 1'b0;
            m_phase <= M_SETTLE;
            m_timer <= TIMER_W'(0);
            m_len   <= TIMER_W'(LOCK_WINDOW);
          end else if (m_done) begin
            windows <= windows + 1'b1;
            good    <= in_window;
            if (!(in_window && good) && windows + 1'b1 >= 4'(ACQUIRE_WINDOWS)) begin
              // not locked in time: search again
              state <= S_BAND;
              start <= 1'b1;
            end else begin
              if (in_window && good) begin
                state    <= S_LOCKED;
                locktime <= lock_count;
              end
              m_phase <= M_SETTLE;
              m_timer <= TIMER_W'(0);
              m_len   <= TIMER_W'(LOCK_WINDOW);
            end
          end

          S_LOCKED:
          if (m_done) begin
            if (!in_window) begin
              loss_of_lock <= 1'b1;
              state        <= S_ACQUIRE;
              start        <= 1'b1;
            end else begin
              m_phase <= M_SETTLE;
              m_timer <= TIMER_W'(0);
              m_len   <= TIMER_W'(LOCK_WINDOW);
            end
          end

          S_RETURN:
          if (timer == 8'(RETURN_CYCLES - 1)) begin
            // lock and sel_pll are clear now: answer the loss
            lock_clear <= lost_seen;
            timer      <= timer - 8'd1;
          end else if (timer != 8'd0) timer <= timer - 8'd1;
          else if (resume == S_ACQUIRE || resume == S_BAND) begin
            state <= resume;
            start <= 1'b1;
          end else if (resume == S_BIAS) begin
            state <= S_BIAS;
            timer <= 8'(BIAS_CYCLES - 1);
          end else if (resume == S_CLOSE) begin
            state <= S_CLOSE;
            timer <= 8'(CLOSE_CYCLES - 1);
          end else state <= resume;

          default: ;
        endcase
      end
    end

  // heartbeat, crossing (b): the Gray count stands still on the cycle the mode changes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hb_gray <= '0;
      hb_mode <= MODE_OFF;
    end else if (hb_mode != mode) hb_mode <= mode;
    else hb_gray <= gray3_next(hb_gray);

  assign heartbeat = {hb_mode, hb_gray};

  // outputs, one cycle after the state
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bias_en     <= 1'b0;
      cp_en       <= 1'b0;
      pfd_rst     <= 1'b1;
      vp_en       <= 1'b1;
      lock_r      <= 1'b0;
      sel_pll     <= 1'b0;
      sel_ref     <= 1'b0;
      n_div       <= 6'd32;
      status_word <= '0;
    end else begin
      bias_en     <= state != S_IDLE;
      cp_en       <= state == S_ACQUIRE || state == S_LOCKED;
      pfd_rst     <= !(state == S_ACQUIRE || state == S_LOCKED);
      vp_en       <= !(state == S_ACQUIRE || state == S_LOCKED || (state == S_RETURN && resume == S_ACQUIRE));
      lock_r      <= state == S_LOCKED;
      sel_pll     <= lock_r && state == S_LOCKED && !cfg_bypass;
      sel_ref     <= cfg_bypass;
      // the searches and the trim count at N_SEARCH; CLOSE's preset wait covers the change to N
      n_div       <= state == S_BAND || state == S_LOCATE || state == S_TRIM ? 6'(N_SEARCH) : cfg_n;
      status_word <= {pair_wide, locktime, field(c_hi), field(c_lo), pair_lo, code_r, band_r, state,
                      trim_fail, out_of_range, ref_lost_flag, loss_of_lock, lock_r};
    end

  assign band    = band_r;
  assign cp_code = code_r;
  assign vp_tap  = tap_r;
  assign lock    = lock_r;

endmodule
