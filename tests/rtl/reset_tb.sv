// Reset test of pll_ctrl: from reset through the first reference edges, no output may be X or Z.
// It samples every output each 0.25 ns from the start, with the three clocks running and the
// bus idle, and ends with RESET TEST PASS or FAIL.
`timescale 1ns / 1ps

module reset_tb;

  logic        ref_clk = 1'b0, fb_clk = 1'b0, pclk = 1'b0;
  logic        rst_n, presetn;
  logic        strap_en = 1'b1, strap_bypass = 1'b0;
  logic [5:0]  strap_n = 6'd32;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic        pready, pslverr;
  logic        bias_en, cp_en, pfd_rst, vp_en, sel_pll, sel_ref, lock;
  logic [2:0]  band;
  logic [5:0]  cp_code, n_div;
  logic [3:0]  vp_tap;

  pll_ctrl dut (.*);

  always #20 ref_clk = ~ref_clk;
  always #17.3 fb_clk = ~fb_clk;
  always #10 pclk = ~pclk;

  int unknown = 0;
  int samples = 0;

  initial begin
    rst_n = 1'b0;
    presetn = 1'b0;
    #100 rst_n = 1'b1;
    presetn = 1'b1;
  end

  initial begin
    #0.001;
    // 25 reference cycles
    repeat (4000) begin
      samples++;
      if ($isunknown({prdata, pready, pslverr, bias_en, band, cp_code, cp_en, pfd_rst, n_div, vp_en,
                      vp_tap, sel_pll, sel_ref, lock})) begin
        if (unknown < 10)
          $display("unknown output at %0.3f ns: prdata %h pready %b pslverr %b bias_en %b band %b cp_code %b cp_en %b pfd_rst %b n_div %b vp_en %b vp_tap %b sel_pll %b sel_ref %b lock %b",
                   $realtime, prdata, pready, pslverr, bias_en, band, cp_code, cp_en, pfd_rst, n_div,
                   vp_en, vp_tap, sel_pll, sel_ref, lock);
        unknown++;
      end
      #0.25;
    end
    if (unknown == 0 && samples == 4000) $display("RESET TEST PASS: %0d samples, every output known", samples);
    else $display("RESET TEST FAIL: %0d of %0d samples with an unknown output", unknown, samples);
    $finish;
  end

endmodule
