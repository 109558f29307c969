// PACED-RING pll_ctrl: calibrates and watches the loop. The ref domain runs the start-up
// sequence and the lock detector, the fb domain counts fb edges and watches the reference, and
// the pclk domain holds the APB registers. When the fb domain sees the reference stop, it
// tri-states the pump, resets the PFD, gates the PLL clock and drops the lock pin at once,
// whatever the ref domain's registers hold, until the ref domain has answered that loss.
module pll_ctrl
  import pll_ctrl_pkg::*;
(
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        strap_en,
    input  logic [5:0]  strap_n,
    input  logic        strap_bypass,
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        bias_en,
    output logic [2:0]  band,
    output logic [5:0]  cp_code,
    output logic        cp_en,
    output logic        pfd_rst,
    output logic [5:0]  n_div,
    output logic        vp_en,
    output logic [3:0]  vp_tap,
    output logic        sel_pll,
    output logic        sel_ref,
    output logic        lock
);

  logic                rst_ref_n, rst_fb_n, rst_pclk_n;
  logic [COUNT_W-1:0]  fb_gray;
  logic                lost_req, ref_lost, lock_clear;
  logic [4:0]          heartbeat;
  logic [CTRL_W-1:0]   ctrl_word;
  logic                ctrl_req, ctrl_ack;
  logic [STATUS_W-1:0] status_word;
  logic                seq_cp_en, seq_pfd_rst, seq_sel_pll, seq_lock;

  reset_sync ref_reset (.clk(ref_clk), .rst_in_n(rst_n), .rst_out_n(rst_ref_n));
  reset_sync fb_reset (.clk(fb_clk), .rst_in_n(rst_n), .rst_out_n(rst_fb_n));
  // rst_n into pclk: CTRL and its request toggle are reset with the ref domain, not by presetn
  reset_sync pclk_reset (.clk(pclk), .rst_in_n(rst_n), .rst_out_n(rst_pclk_n));

  pll_seq seq (
      .clk(ref_clk),
      .rst_n(rst_ref_n),
      .strap_en,
      .strap_n,
      .strap_bypass,
      .fb_gray,
      .lost_req,
      .lock_clear,
      .heartbeat,
      .ctrl_word,
      .ctrl_req,
      .ctrl_ack,
      .status_word,
      .bias_en,
      .band,
      .cp_code,
      .cp_en(seq_cp_en),
      .pfd_rst(seq_pfd_rst),
      .n_div,
      .vp_en,
      .vp_tap,
      .sel_pll(seq_sel_pll),
      .sel_ref,
      .lock(seq_lock)
  );

  pll_fbmon fbmon (
      .clk(fb_clk),
      .rst_n(rst_fb_n),
      .heartbeat,
      .lock_clear,
      .fb_gray,
      .lost_req,
      .ref_lost
  );

  pll_apb apb (
      .pclk,
      .presetn,
      .rst_pclk_n,
      .psel,
      .penable,
      .pwrite,
      .paddr,
      .pwdata,
      .prdata,
      .pready,
      .pslverr,
      .strap_en,
      .strap_n,
      .strap_bypass,
      .ctrl_word,
      .ctrl_req,
      .ctrl_ack,
      .status_word,
      .ref_lost
  );

  // the fb domain's ref_lost overrides the ref domain's registers
  assign cp_en   = seq_cp_en & ~ref_lost;
  assign pfd_rst = seq_pfd_rst | ref_lost;
  assign sel_pll = seq_sel_pll & ~ref_lost;
  assign lock    = seq_lock & ~ref_lost;

endmodule
