// Testbench around pll_ctrl for the logic bench and the model bench's cold starts. ngspice runs
// it through d_cosim (Icarus) inside the loop model: fb comes in from the model's divider, and
// the reference, pll_ctrl's controls and a leak switch go out to the model. Each case drives the
// straps, the reference and the APB bus, and prints one CHECK line a condition. Lines that
// start with @ log the outputs' changes for the bench's own measures.
`timescale 1ns / 1ps

module logic_tb #(
    parameter int CASE = 0,
    parameter int N = 32,
    parameter real HALF = 20.0,
    parameter real STOP_US = 60.0,
    parameter real STEP_FOLLOW_PCT = 5.0,
    parameter real STEP_LOSS_PCT = 50.0,
    parameter real STEP_LARGE_PCT = 150.0
) (
    input  logic [ 0:0] din,
    output logic [27:0] dout
);

  localparam int C_COLD = 0;
  localparam int C_LOCK = 1;
  localparam int C_UNREACHABLE = 2;
  localparam int C_DEAD_RING = 3;
  localparam int C_STOP_IN_LOCK = 4;
  localparam int C_STOP_IN_BAND = 5;
  localparam int C_STOP_IN_TRIM = 6;
  localparam int C_LONG_OUTAGE = 7;
  localparam int C_SECOND_LOSS = 8;
  localparam int C_OFFSET_SWEEP = 9;
  localparam int C_NEW_N = 10;
  localparam int C_BYPASS = 11;
  localparam int C_STRAPS = 12;
  localparam int C_BUS = 13;
  localparam int C_PRESETN_ONE = 14;
  localparam int C_PRESETN_TWO = 15;
  localparam int C_RST_ONE = 16;
  localparam int C_RST_TWO = 17;
  localparam int C_STOP_IN_CLOSE = 18;
  localparam int C_FREQ_STEP = 19;
  localparam int C_FREQ_STEP_LARGE = 20;

  // the reference's frequency steps in lock, per cent: one that the loop follows within a lock
  // window (no loss of lock), one it follows only over several (loss of lock, then ACQUIRE with
  // band and code held locks again), and one beyond the ring's range (the bench sets it from the
  // curves), which the held band does not reach within ACQUIRE's eight windows (BAND again)
  // the reset cases' straps: N differs from every write, and strap_en is 0
  localparam int STRAP_N_RESET = 20;
  // CLOSE's wait (the architecture: the pump's code step needs its 6.4 us), reference cycles
  localparam int CLOSE_WAIT = 160;

  localparam real LATENCY = 2.0;

  // pll_ctrl
  logic        fb_clk, ref_clk, rst_n;
  logic        strap_en, strap_bypass;
  logic [5:0]  strap_n;
  logic        pclk, presetn, psel, penable, pwrite;
  logic [5:0]  paddr;
  logic [31:0] pwdata, prdata;
  logic        pready, pslverr;
  logic        bias_en, cp_en, pfd_rst, vp_en, sel_pll, sel_ref, lock;
  logic [2:0]  band;
  logic [5:0]  cp_code, n_div;
  logic [3:0]  vp_tap;

  pll_ctrl dut (.*);

  assign fb_clk = din[0];

  // reference: one time base, to the PFD after LATENCY and to pll_ctrl after LATENCY + offset
  logic base = 1'b0, run = 1'b1, ref_pfd = 1'b0, leak = 1'b0;
  real  offset = 0.0;
  real  half_now = HALF;   // the frequency cases step it

  always #(half_now) base = ~base;
  always @(base) begin
    ref_pfd <= #(LATENCY) base & run;
    ref_clk <= #(LATENCY + offset) base & run;
  end

  assign dout = {ref_pfd, bias_en, band, cp_code, cp_en, pfd_rst, n_div, vp_en, vp_tap,
                 sel_pll, sel_ref, lock, leak};

  // pclk, 25 MHz, stopped when the case has no software
  logic pclk_run = 1'b1;
  initial pclk = 1'b0;
  always #20 pclk = pclk_run ? ~pclk : 1'b0;

  // log
  always @(lock) $display("@%0.3f lock %0d", $realtime, lock);
  always @(sel_pll) $display("@%0.3f sel_pll %0d", $realtime, sel_pll);
  always @(sel_ref) $display("@%0.3f sel_ref %0d", $realtime, sel_ref);
  always @(cp_en) $display("@%0.3f cp_en %0d", $realtime, cp_en);
  always @(pfd_rst) $display("@%0.3f pfd_rst %0d", $realtime, pfd_rst);
  always @(band) $display("@%0.3f band %0d", $realtime, band);
  always @(cp_code) $display("@%0.3f code %0d", $realtime, cp_code);
  always @(vp_tap) $display("@%0.3f tap %0d", $realtime, vp_tap);
  always @(vp_en) $display("@%0.3f vp_en %0d", $realtime, vp_en);
  always @(n_div) $display("@%0.3f n %0d", $realtime, n_div);
  always @(dut.ref_lost) $display("@%0.3f ref_lost %0d", $realtime, dut.ref_lost);
  always @(dut.seq.state) $display("@%0.3f state %0d", $realtime, dut.seq.state);
  always @(dut.seq.loss_of_lock) $display("@%0.3f loss_of_lock %0d", $realtime, dut.seq.loss_of_lock);

  // reference-loss latency: fb edges from the last reference edge at pll_ctrl to ref_lost (an fb
  // edge at the reference edge's own instant samples the heartbeat before it changes, so it does
  // not count), with the state at that reference edge; clean when ref_lost was low all along
  real t_ref_edge = 0.0, t_lost_fall = -1.0, t_lost;
  int  fb_after = 0;
  always @(posedge ref_clk) begin
    t_ref_edge = $realtime;
    fb_after = 0;
  end
  always @(posedge fb_clk) if ($realtime > t_ref_edge) fb_after++;
  always @(negedge dut.ref_lost) t_lost_fall = $realtime;
  always @(posedge dut.ref_lost) begin
    t_lost = $realtime;
    $display("@%0.3f latency %0d state %0d clean %0d", $realtime, fb_after, dut.seq.state,
             t_lost_fall < t_ref_edge);
    #0.01;
    $display("@%0.3f pump_at_loss %0d", t_lost, cp_en === 1'b0 && pfd_rst === 1'b1);
  end

  // checks
  int fails = 0;

  task automatic check(input string name, input logic ok);
    $display("CHECK %s %s", name, ok === 1'b1 ? "pass" : "fail");
    if (ok !== 1'b1) fails++;
  endtask

  // APB3 master
  task automatic apb_write(input logic [5:0] addr, input logic [31:0] data, output logic err);
    @(posedge pclk);
    psel <= 1'b1;
    penable <= 1'b0;
    pwrite <= 1'b1;
    paddr <= addr;
    pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    while (!pready) @(posedge pclk);
    err = pslverr;
    psel <= 1'b0;
    penable <= 1'b0;
    $display("@%0.3f apb write %02h %08h err %0d", $realtime, addr, data, err);
  endtask

  task automatic apb_read(input logic [5:0] addr, output logic [31:0] data, output logic err);
    @(posedge pclk);
    psel <= 1'b1;
    penable <= 1'b0;
    pwrite <= 1'b0;
    paddr <= addr;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    while (!pready) @(posedge pclk);
    data = prdata;
    err = pslverr;
    psel <= 1'b0;
    penable <= 1'b0;
    $display("@%0.3f apb read %02h %08h err %0d", $realtime, addr, data, err);
  endtask

  function automatic logic [31:0] ctrl(input logic en, input logic bypass, input logic restart,
                                       input int n);
    return {18'b0, 6'(n), 4'b0, 1'b0, restart, bypass, en};
  endfunction

  // the reference stops and starts on a low phase of the time base
  task automatic reference(input logic on);
    @(negedge base);
    run = on;
    $display("@%0.3f reference %0d", $realtime, on);
  endtask

  // fb-to-ref offsets at pll_ctrl, ns: through 0 and +-1 ns
  function automatic real sweep(input int i);
    case (i)
      0: return -1.0;
      1: return -0.5;
      2: return -0.1;
      3: return -0.02;
      4: return 0.0;
      5: return 0.02;
      6: return 0.1;
      7: return 0.5;
      default: return 1.0;
    endcase
  endfunction

  task automatic wait_us(input real us);
    #(us * 1000.0);
  endtask

  task automatic wait_lock(input real limit_us, output logic ok);
    real t0;
    t0 = $realtime;
    ok = 1'b0;
    while (!ok && $realtime - t0 < limit_us * 1000.0) begin
      @(posedge ref_pfd or negedge ref_pfd);
      ok = lock;
    end
  endtask

  // sel_pll follows lock: never high without lock, and high within two reference cycles of it
  logic sel_without_lock = 1'b0;
  always @(posedge ref_pfd) if (sel_pll && !lock && !sel_ref) sel_without_lock = 1'b1;

  logic [31:0] data;
  logic        err, ok;
  logic [2:0]  band_held;
  logic [5:0]  code_held;
  real         t_lock, t0;
  real         t_boot = 100.0;   // the write that enabled the PLL (the straps: reset's release)
  logic [31:0] last_write;
  logic [15:0] count_before;
  int          cycles;

  task automatic boot(input int n);
    // software: enable with N, again while refused (CTRL answers pslverr until it holds the
    // straps, two pclk cycles after rst_n's release reaches pclk)
    int tries = 0;
    do begin
      apb_write(6'h00, ctrl(1'b1, 1'b0, 1'b0, n), err);
      tries++;
    end while (err && tries < 8);
    t_boot = $realtime;
  endtask

  // the reference's frequency times 1 + pct / 100, from its next low phase
  task automatic step_reference(input real pct);
    @(negedge base);
    half_now = HALF / (1.0 + pct / 100.0);
    $display("@%0.3f reference_step %0.2f", $realtime, pct);
  endtask

  // the divider's ratio for a target N: 16 while the searches and the trim count (BAND, LOCATE,
  // TRIM), N from CLOSE on
  function automatic logic [5:0] n_div_for(input logic [5:0] n);
    return dut.seq.state == 4'd2 || dut.seq.state == 4'd3 || dut.seq.state == 4'd4 ? 6'd16 : n;
  endfunction

  // CTRL read back against the ref domain: en, N (as n_div too) and the state (IDLE when off)
  task automatic ctrl_matches_ref(input string name);
    logic [31:0] word;
    logic        e;
    apb_read(6'h00, word, e);
    check({name, "_ref_en"}, dut.seq.cfg_en === word[0]);
    check({name, "_ref_n"}, dut.seq.cfg_n === word[13:8] && n_div === n_div_for(word[13:8]));
    check({name, "_ref_state"}, word[0] ? dut.seq.state != 4'd0 : dut.seq.state == 4'd0);
    apb_read(6'h04, word, e);
    check({name, "_not_busy"}, word[5] === 1'b0);
  endtask

  // after a loss: locked again, the PLL selected a microsecond later, and STATUS's sticky flag
  // (bit 2 ref_lost, bit 1 loss_of_lock) read over APB with lock
  task automatic relocked_with_sticky(input int flag, input string name);
    logic [31:0] word;
    logic        e;
    check("relocked", lock);
    wait_us(1.0);
    check("sel_pll_after_relock", sel_pll === 1'b1);
    apb_read(6'h04, word, e);
    check(name, word[flag] === 1'b1 && word[0] === 1'b1);
  endtask

  // a third CTRL write after the reset is taken: request and acknowledge were equal
  task automatic write_taken(input string name);
    logic [31:0] word;
    apb_write(6'h00, ctrl(1'b1, 1'b0, 1'b0, 28), err);
    check({name, "_accepted"}, err === 1'b0);
    wait_us(1.0);
    apb_read(6'h00, word, err);
    check({name, "_taken"}, word === ctrl(1'b1, 1'b0, 1'b0, 28) && n_div === n_div_for(6'd28)
                            && dut.seq.cfg_n === 6'd28 && dut.seq.cfg_en === 1'b1);
  endtask

  task automatic read_locktime();
    apb_read(6'h0c, data, err);
    $display("@%0.3f locktime %0d", $realtime, data[15:0]);
  endtask

  initial begin
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = '0;
    pwdata = '0;
    rst_n = 1'b0;
    presetn = 1'b0;
    strap_en = 1'b0;
    strap_n = 6'(N);
    strap_bypass = 1'b0;
    if (CASE >= C_PRESETN_ONE && CASE <= C_RST_TWO) strap_n = 6'(STRAP_N_RESET);
    if (CASE == C_COLD || CASE == C_STRAPS) strap_en = 1'b1;
    if (CASE == C_STRAPS) pclk_run = 1'b0;
    #100;
    rst_n = 1'b1;
    if (CASE != C_STRAPS) presetn = 1'b1;
    if (CASE != C_COLD && CASE != C_STRAPS) boot(N);

    case (CASE)
      C_COLD, C_LOCK, C_STRAPS: begin
        wait_lock(45.0, ok);
        t_lock = $realtime;
        check("locked", ok);
        wait_us(3.0);
        check("still_locked", lock);
        check("sel_pll_with_lock", sel_pll === 1'b1 && sel_ref === 1'b0);
        check("no_sel_pll_without_lock", !sel_without_lock);
        if (CASE == C_STRAPS) begin
          check("pll_clock_on_straps_alone", sel_pll === 1'b1 && n_div === 6'(N));
        end else begin
          read_locktime();
          check("locktime_reads_ref_cycles",
                data[15:0] > 0 && (t_lock - t_boot) / (2.0 * HALF) - real'(data[15:0]) < 8.0
                && (t_lock - t_boot) / (2.0 * HALF) - real'(data[15:0]) > -2.0);
          apb_read(6'h04, data, err);
          check("status_lock", data[0] === 1'b1 && data[5:1] === 5'b0);
          apb_read(6'h08, data, err);
          check("trim_code_reads_cp_code", data[9:4] === cp_code && data[2:0] === band);
          $display("@%0.3f trim_pair %0d %0d", $realtime, data[13:10], data[13:10] + 4'd1 + 4'(data[3]));
        end
      end

      C_UNREACHABLE: begin
        wait_us(40.0);
        apb_read(6'h04, data, err);
        check("out_of_range_set", data[3] === 1'b1);
        check("output_gated", sel_pll === 1'b0 && sel_ref === 1'b0 && lock === 1'b0);
        check("pump_off", cp_en === 1'b0);
        check("never_locked", !sel_without_lock && dut.seq.locktime == 0);
      end

      C_DEAD_RING: begin
        wait_us(40.0);
        apb_read(6'h04, data, err);
        check("trim_fail_set", data[4] === 1'b1);
        apb_read(6'h08, data, err);
        check("code_16", data[9:4] === 6'd16 && cp_code === 6'd16);
        check("output_gated", sel_pll === 1'b0 && sel_ref === 1'b0 && lock === 1'b0);
        check("pump_off", cp_en === 1'b0);
      end

      C_STOP_IN_LOCK, C_LONG_OUTAGE: begin
        wait_lock(45.0, ok);
        check("locked_before", ok);
        wait_us(2.0);
        band_held = band;
        code_held = cp_code;
        if (CASE == C_LONG_OUTAGE) leak = 1'b1;
        reference(1'b0);
        wait_us(0.3);
        check("pump_tristated", cp_en === 1'b0 && pfd_rst === 1'b1);
        check("output_gated", sel_pll === 1'b0 && sel_ref === 1'b0);
        check("lock_pin_low", lock === 1'b0);
        apb_read(6'h04, data, err);
        check("status_in_gap", data[0] === 1'b0 && data[2] === 1'b1);
        wait_us(CASE == C_LONG_OUTAGE ? 8.0 : 4.0);
        check("band_code_held", band === band_held && cp_code === code_held);
        check("still_gated", cp_en === 1'b0 && sel_pll === 1'b0 && lock === 1'b0);
        leak = 1'b0;
        reference(1'b1);
        // until lock again: gated, lock pin low
        ok = 1'b1;
        t_lock = $realtime;
        while (!lock && $realtime - t_lock < 45000.0) begin
          @(posedge ref_pfd);
          if (sel_pll) ok = 1'b0;
        end
        check("gated_until_relock", ok);
        relocked_with_sticky(2, "status_ref_lost_sticky");
      end

      C_STOP_IN_BAND, C_STOP_IN_TRIM: begin
        while (dut.seq.state != (CASE == C_STOP_IN_BAND ? 4'd2 : 4'd4)) @(posedge ref_pfd);
        wait_us(CASE == C_STOP_IN_BAND ? 1.0 : 2.0);
        band_held = band;
        code_held = cp_code;
        reference(1'b0);
        wait_us(2.0);
        check("pump_off_in_gap", cp_en === 1'b0 && pfd_rst === 1'b1);
        check("band_code_held", band === band_held && cp_code === code_held);
        apb_read(6'h04, data, err);
        check("status_in_gap", data[0] === 1'b0 && data[2] === 1'b1);
        wait_us(3.0);
        reference(1'b1);
        wait_us(1.0);
        check("search_again", dut.seq.state == 4'd2 || dut.seq.state == 4'd3);
        wait_lock(45.0, ok);
        check("locked", ok);
      end

      C_SECOND_LOSS: begin
        wait_lock(45.0, ok);
        check("locked_before", ok);
        wait_us(2.0);
        reference(1'b0);
        wait_us(2.0);
        // back for four edges, then gone again
        reference(1'b1);
        repeat (4) @(posedge base);
        reference(1'b0);
        wait_us(0.3);
        check("pump_held_off_after_four_edges", cp_en === 1'b0 && pfd_rst === 1'b1);
        check("lock_pin_low", lock === 1'b0 && sel_pll === 1'b0);
        wait_us(2.0);
        // back for twelve edges, long enough for the pump to be enabled again, then gone
        reference(1'b1);
        repeat (12) @(posedge base);
        reference(1'b0);
        // the filter's two capacitors share the detection's charge within about 0.3 us
        wait_us(0.6);
        $display("@%0.3f mark second_gap", $realtime);
        ok = 1'b1;
        repeat (100) begin
          #40;
          if (cp_en !== 1'b0 || pfd_rst !== 1'b1 || lock !== 1'b0) ok = 1'b0;
        end
        check("pump_off_through_second_gap", ok);
        $display("@%0.3f mark second_gap_end", $realtime);
        reference(1'b1);
        wait_lock(45.0, ok);
        check("relocked", ok);
      end

      C_OFFSET_SWEEP: begin
        wait_lock(45.0, ok);
        check("locked_before", ok);
        ok = 1'b1;
        for (int i = 0; i < 9; i++) begin
          offset = sweep(i);
          $display("@%0.3f offset %0.3f", $realtime, offset);
          repeat (50) begin
            @(posedge base);
            if (dut.ref_lost !== 1'b0 || lock !== 1'b1) ok = 1'b0;
          end
        end
        check("no_false_ref_lost", ok);
        apb_read(6'h04, data, err);
        check("status_clean", data[2] === 1'b0 && data[1] === 1'b0 && data[0] === 1'b1);
      end

      C_NEW_N: begin
        wait_lock(45.0, ok);
        check("locked_before", ok);
        apb_write(6'h00, ctrl(1'b1, 1'b0, 1'b0, 24), err);
        check("write_ok", err === 1'b0);
        wait_us(0.5);
        check("gated_after_new_n", sel_pll === 1'b0 && lock === 1'b0 && n_div === n_div_for(6'd24));
        wait_lock(45.0, ok);
        check("relocked_new_n", ok);
        wait_us(1.0);
        apb_write(6'h00, ctrl(1'b1, 1'b0, 1'b1, 24), err);
        wait_us(0.5);
        check("gated_after_restart", sel_pll === 1'b0 && lock === 1'b0);
        wait_lock(45.0, ok);
        check("relocked_after_restart", ok);
      end

      C_BYPASS: begin
        wait_lock(45.0, ok);
        check("locked_before", ok);
        apb_write(6'h00, ctrl(1'b1, 1'b1, 1'b0, N), err);
        wait_us(0.5);
        check("bypass_on", sel_ref === 1'b1 && sel_pll === 1'b0);
        check("loop_locked_in_bypass", lock === 1'b1);
        apb_write(6'h00, ctrl(1'b1, 1'b0, 1'b0, N), err);
        wait_us(0.5);
        check("bypass_off", sel_ref === 1'b0 && sel_pll === 1'b1 && lock === 1'b1);
      end

      C_BUS: begin
        apb_read(6'h00, data, err);
        check("ctrl_reads_back", data === ctrl(1'b1, 1'b0, 1'b0, N) && err === 1'b0);
        apb_write(6'h10, 32'hffff_ffff, err);
        check("unused_write_pslverr", err === 1'b1);
        apb_read(6'h3c, data, err);
        check("unused_read_pslverr", err === 1'b1 && data === 32'b0);
        apb_write(6'h04, 32'hffff_ffff, err);
        check("status_write_pslverr", err === 1'b1);
        apb_write(6'h00, ctrl(1'b1, 1'b0, 1'b0, 40), err);
        check("bad_n_pslverr", err === 1'b1);
        apb_read(6'h00, data, err);
        check("nothing_written", data === ctrl(1'b1, 1'b0, 1'b0, N));
        // a write while the last one is unanswered
        wait_us(1.0);
        apb_write(6'h00, ctrl(1'b1, 1'b0, 1'b0, 20), err);
        check("first_write_ok", err === 1'b0);
        apb_write(6'h00, ctrl(1'b1, 1'b0, 1'b0, 28), err);
        check("busy_write_pslverr", err === 1'b1);
        apb_read(6'h00, data, err);
        check("first_write_kept", data === ctrl(1'b1, 1'b0, 1'b0, 20));
        wait_us(1.0);
        check("n_div_from_first_write", n_div === n_div_for(6'd20));
      end

      C_PRESETN_ONE, C_PRESETN_TWO, C_RST_ONE, C_RST_TWO: begin
        // each reset alone after one or two CTRL writes (boot's is the first): the IP keeps, or
        // restarts from the straps, exactly what CTRL reads
        last_write = ctrl(1'b1, 1'b0, 1'b0, N);
        if (CASE == C_PRESETN_TWO || CASE == C_RST_TWO) begin
          wait_us(1.0);
          last_write = ctrl(1'b1, 1'b0, 1'b0, 24);
          apb_write(6'h00, last_write, err);
          check("second_write_ok", err === 1'b0);
        end
        wait_us(2.0);
        if (CASE == C_PRESETN_ONE || CASE == C_PRESETN_TWO) begin
          // presetn alone: the bus interface only
          count_before = dut.seq.lock_count;
          t0 = $realtime;
          presetn = 1'b0;
          wait_us(0.2);
          presetn = 1'b1;
          wait_us(1.0);
          cycles = int'(($realtime - t0) / (2.0 * HALF));
          apb_read(6'h00, data, err);
          check("presetn_ctrl_kept", data === last_write);
          check("presetn_sequence_not_restarted", int'(dut.seq.lock_count) >= int'(count_before) + cycles - 2);
          ctrl_matches_ref("presetn");
          write_taken("presetn");
        end else begin
          // rst_n alone: the whole IP, from the straps
          rst_n = 1'b0;
          wait_us(0.2);
          rst_n = 1'b1;
          wait_us(1.0);
          apb_read(6'h00, data, err);
          check("rst_n_ctrl_straps", data === ctrl(1'b0, 1'b0, 1'b0, STRAP_N_RESET));
          ctrl_matches_ref("rst_n");
          write_taken("rst_n");
        end
      end

      C_STOP_IN_CLOSE: begin
        t0 = $realtime;
        while (dut.seq.state != 4'd5 && $realtime - t0 < 45000.0) @(posedge ref_pfd);
        check("reached_close", dut.seq.state == 4'd5);
        wait_us(2.0);
        band_held = band;
        code_held = cp_code;
        reference(1'b0);
        wait_us(2.0);
        check("pump_off_in_gap", cp_en === 1'b0 && pfd_rst === 1'b1);
        check("preset_on_in_gap", vp_en === 1'b1);
        check("band_code_held", band === band_held && cp_code === code_held);
        wait_us(1.0);
        reference(1'b1);
        // the reference back: the return, then CLOSE again with its whole wait, pump off and
        // preset on
        t0 = $realtime;
        while (dut.seq.state == 4'd5 && $realtime - t0 < 2000.0) @(posedge ref_pfd);
        while (dut.seq.state == 4'd9 && $realtime - t0 < 2000.0) @(posedge ref_pfd);
        check("close_resumed", dut.seq.state == 4'd5);
        ok = 1'b1;
        t0 = $realtime;
        while (dut.seq.state == 4'd5 && $realtime - t0 < 20000.0) begin
          @(posedge ref_pfd);
          if (cp_en !== 1'b0 || vp_en !== 1'b1) ok = 1'b0;
        end
        cycles = int'(($realtime - t0) / (2.0 * HALF));
        $display("@%0.3f close_wait %0d", $realtime, cycles);
        check("close_waits_full_time", dut.seq.state == 4'd6 && cycles >= CLOSE_WAIT - 1);
        check("pump_off_preset_on_in_close", ok);
        check("band_code_held_after", band === band_held && cp_code === code_held);
        wait_lock(45.0, ok);
        check("locked", ok);
      end

      C_FREQ_STEP: begin
        // a step in lock that the held band reaches: loss_of_lock, lock low, band and code held
        // through ACQUIRE, lock again
        wait_lock(45.0, ok);
        check("locked_before", ok);
        wait_us(2.0);
        band_held = band;
        code_held = cp_code;
        step_reference(STEP_FOLLOW_PCT);
        ok = 1'b1;
        t0 = $realtime;
        while ($realtime - t0 < 5000.0) begin
          @(posedge ref_pfd);
          if (lock !== 1'b1 || sel_pll !== 1'b1 || dut.seq.loss_of_lock !== 1'b0) ok = 1'b0;
        end
        check("small_step_followed_in_lock", ok);
        step_reference(STEP_LOSS_PCT);
        t0 = $realtime;
        while (lock && $realtime - t0 < 10000.0) @(posedge ref_pfd);
        check("lock_dropped", lock === 1'b0 && sel_pll === 1'b0);
        // STATUS through crossing (e)
        wait_us(0.5);
        apb_read(6'h04, data, err);
        check("loss_of_lock_set", data[1] === 1'b1);
        // ACQUIRE's eight windows are about 10 us
        ok = 1'b1;
        t0 = $realtime;
        while (!lock && $realtime - t0 < 20000.0) begin
          @(posedge ref_pfd);
          if (band !== band_held || cp_code !== code_held || (dut.seq.state != 4'd6 && dut.seq.state != 4'd7)) ok = 1'b0;
        end
        check("band_code_held_in_acquire", ok);
        relocked_with_sticky(1, "status_loss_of_lock_sticky");
      end

      C_FREQ_STEP_LARGE: begin
        // a step beyond the ring's range: ACQUIRE times out to BAND, the new search ends out of
        // range with the output gated, and a restart at the first frequency locks again
        wait_lock(45.0, ok);
        check("locked_before", ok);
        wait_us(2.0);
        step_reference(STEP_LARGE_PCT);
        t0 = $realtime;
        while (lock && $realtime - t0 < 10000.0) @(posedge ref_pfd);
        check("lock_dropped", lock === 1'b0);
        // ACQUIRE began a reference cycle before lock fell
        t0 = $realtime - 2.0 * half_now;
        wait_us(0.5);
        apb_read(6'h04, data, err);
        check("loss_of_lock_set", data[1] === 1'b1);
        while (dut.seq.state == 4'd6 && $realtime - t0 < 45000.0) @(posedge ref_pfd);
        cycles = int'(($realtime - t0) / (2.0 * half_now));
        $display("@%0.3f acquire_cycles %0d", $realtime, cycles);
        check("acquire_timed_out_to_band", dut.seq.state == 4'd2 && cycles >= 8 * 32);
        t0 = $realtime;
        while (!lock && dut.seq.state != 4'd8 && $realtime - t0 < 30000.0) @(posedge ref_pfd);
        wait_us(1.0);
        apb_read(6'h04, data, err);
        $display("@%0.3f search_end lock %0d out_of_range %0d", $realtime, lock, data[3]);
        check("search_ends_out_of_range", data[3] === 1'b1 && dut.seq.state == 4'd8);
        check("output_gated_pump_off", sel_pll === 1'b0 && lock === 1'b0 && cp_en === 1'b0);
        step_reference(0.0);
        apb_write(6'h00, ctrl(1'b1, 1'b0, 1'b1, N), err);
        wait_lock(45.0, ok);
        check("relocked_after_restart", ok);
      end

      default: check("known_case", 1'b0);
    endcase

    $display("@%0.3f done fails %0d", $realtime, fails);
  end

endmodule
