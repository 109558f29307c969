// pclk domain of pll_ctrl: the APB3 registers. CTRL goes to the ref domain as a held word with
// a request toggle, and a CTRL write while the last one is unanswered is refused. STATUS, TRIM
// and LOCKTIME are read from the ref domain's status word, and STATUS takes ref_lost straight
// from the fb domain, so lock reads 0 and ref_lost 1 while the reference is away.
// Resets: CTRL, its request toggle and the acknowledge's synchroniser are reset by rst_n
// (rst_pclk_n, rst_n released on pclk), as the ref domain is, so that neither reset alone leaves
// request and acknowledge unequal; presetn resets only the bus interface (and rst_n with it).
module pll_apb
  import pll_ctrl_pkg::*;
(
    input  logic                pclk,
    input  logic                presetn,
    input  logic                rst_pclk_n,
    input  logic                psel,
    input  logic                penable,
    input  logic                pwrite,
    input  logic [5:0]          paddr,
    input  logic [31:0]         pwdata,
    output logic [31:0]         prdata,
    output logic                pready,
    output logic                pslverr,
    input  logic                strap_en,
    input  logic [5:0]          strap_n,
    input  logic                strap_bypass,
    output logic [CTRL_W-1:0]   ctrl_word,
    output logic                ctrl_req,
    input  logic                ctrl_ack,
    input  logic [STATUS_W-1:0] status_word,
    input  logic                ref_lost
);

  logic                ack_seen, busy, strapped;
  logic [STATUS_W-1:0] status_sync, status_last, status;
  logic                lost_seen;
  logic                access, write_ok;
  logic [31:0]         ctrl_read, status_read, trim_read, locktime_read;
  logic [5:0]          wr_n;
  logic                unused_pwdata;
  logic                bus_rst_n;

  // the bus interface: presetn, and rst_n with the whole IP (both released on pclk)
  assign bus_rst_n = presetn & rst_pclk_n;

  // crossing (d), source side, and its acknowledge
  sync2 #(.W(1)) ack_sync (.clk(pclk), .rst_n(rst_pclk_n), .d(ctrl_ack), .q(ack_seen));
  assign busy = ctrl_req != ack_seen;

  // crossings (e) and (c), sink side. A status word is taken only when two samples agree.
  sync2 #(.W(STATUS_W)) status_sync_i (.clk(pclk), .rst_n(bus_rst_n), .d(status_word), .q(status_sync));
  sync2 #(.W(1)) lost_sync (.clk(pclk), .rst_n(bus_rst_n), .d(ref_lost), .q(lost_seen));

  always_ff @(posedge pclk or negedge bus_rst_n)
    if (!bus_rst_n) begin
      status_last <= '0;
      status      <= '0;
    end else begin
      status_last <= status_sync;
      if (status_sync == status_last) status <= status_sync;
    end

  // bus
  assign access = psel && penable;
  assign pready = 1'b1;
  assign wr_n = pwdata[13:8];
  assign unused_pwdata = ^{pwdata[31], pwdata[23:20], pwdata[15:14], pwdata[7:4]};

  always_comb begin
    write_ok = 1'b0;
    pslverr  = 1'b0;
    if (access)
      case (paddr)
        ADDR_CTRL:
        if (pwrite) begin
          // refused while the last write is unanswered, and until CTRL holds the straps after rst_n
          if (busy || !strapped || wr_n < 6'd16 || wr_n > 6'd32) pslverr = 1'b1;
          else write_ok = 1'b1;
        end
        ADDR_STATUS, ADDR_TRIM, ADDR_LOCKTIME: pslverr = pwrite;
        default: pslverr = 1'b1;
      endcase
  end

  // CTRL: the straps (N clamped as the ref domain clamps it) until the first write; in rst_n's
  // domain, with its request toggle
  always_ff @(posedge pclk or negedge rst_pclk_n)
    if (!rst_pclk_n) begin
      ctrl_word <= '0;
      ctrl_req  <= 1'b0;
      strapped  <= 1'b0;
    end else if (!strapped) begin
      ctrl_word <= {1'b0, 6'd0, 1'b0, 3'd0, clamp_n(strap_n), 1'b0, 1'b0, strap_bypass, strap_en};
      strapped  <= 1'b1;
    end else if (write_ok) begin
      ctrl_word <= {pwdata[30], pwdata[29:24], pwdata[19], pwdata[18:16], pwdata[13:8],
                    pwdata[3], pwdata[2], pwdata[1], pwdata[0]};
      ctrl_req  <= ~ctrl_req;
    end

  assign ctrl_read = {1'b0, ctrl_word[20], ctrl_word[19:14], 4'b0, ctrl_word[13], ctrl_word[12:10],
                      2'b0, ctrl_word[9:4], 6'b0, ctrl_word[1], ctrl_word[0]};

  // reads
  assign status_read = {20'b0, status[8:5], 2'b0, busy, status[4], status[3], status[2] | lost_seen,
                        status[1], status[0] & ~lost_seen};
  assign trim_read = {status[39:31], status[30:22], status[21:18], status[17:12], status[56], status[11:9]};
  assign locktime_read = {16'b0, status[55:40]};

  always_comb begin
    prdata = '0;
    if (access && !pwrite)
      case (paddr)
        ADDR_CTRL: prdata = ctrl_read;
        ADDR_STATUS: prdata = status_read;
        ADDR_TRIM: prdata = trim_read;
        ADDR_LOCKTIME: prdata = locktime_read;
        default: prdata = '0;
      endcase
  end

endmodule
