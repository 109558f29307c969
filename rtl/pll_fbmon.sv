// fb domain of pll_ctrl. It counts fb edges in Gray code for the ref domain's windows, and it
// watches the reference's heartbeat: a heartbeat that stays unchanged for the mode's number of
// fb samples sets ref_lost at once and toggles a request. ref_lost clears only when the ref
// domain returns that toggle (lock_clear), so each loss is answered once, after the ref domain
// has cleared its lock and select registers.
module pll_fbmon
  import pll_ctrl_pkg::*;
(
    input  logic               clk,
    input  logic               rst_n,
    input  logic [4:0]         heartbeat,
    input  logic               lock_clear,
    output logic [COUNT_W-1:0] fb_gray,
    output logic               lost_req,
    output logic               ref_lost
);

  logic [COUNT_W-1:0] fb_count;
  logic [4:0]         beat, beat_last;
  logic               clear_seen;
  logic [4:0]         unchanged;
  logic [4:0]         limit;
  logic               armed;
  logic [1:0]         mode;

  // crossing (a), source side
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_count + 1'b1;
      fb_gray  <= bin2gray(fb_count + 1'b1);
    end

  // crossings (b) and (f), sink side
  sync2 #(.W(5)) beat_sync (.clk, .rst_n, .d(heartbeat), .q(beat));
  sync2 #(.W(1)) clear_sync (.clk, .rst_n, .d(lock_clear), .q(clear_seen));

  assign mode = beat[4:3];

  always_comb begin
    armed = 1'b1;
    case (mode)
      MODE_SEARCH: limit = 5'(WATCH_SEARCH);
      MODE_CLOSE:  limit = 5'(WATCH_CLOSE);
      MODE_LOCK:   limit = 5'(WATCH_LOCK);
      default: begin
        limit = 5'(WATCH_SEARCH);
        armed = 1'b0;
      end
    endcase
  end

  // watchdog
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      beat_last <= '0;
      unchanged <= '0;
      lost_req  <= 1'b0;
      ref_lost  <= 1'b0;
    end else begin
      beat_last <= beat;
      if (ref_lost) begin
        unchanged <= '0;
        if (clear_seen == lost_req) ref_lost <= 1'b0;
      end else if (beat != beat_last || !armed) begin
        unchanged <= '0;
      end else if (unchanged + 1'b1 >= limit) begin
        unchanged <= '0;
        ref_lost  <= 1'b1;
        lost_req  <= ~lost_req;
      end else begin
        unchanged <= unchanged + 1'b1;
      end
    end

endmodule
