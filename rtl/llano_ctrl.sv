module llano_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic       bias_ok,
  input  logic [1:0] qsel,
  output logic       bias_en,
  output logic       rst,
  output logic       rst_b,
  output logic       clamp,
  output logic       clamp_b,
  output logic       byp,
  output logic       byp_b,
  output logic [3:0] dsel,
  output logic [3:0] dsel_b,
  output logic       ready
);

  // bias_ok only rises once the mirrors run, so bias_en must not wait for it
  logic clear_n;
  assign clear_n = en & bias_ok;
  assign bias_en = en;

  // release synchroniser
  // run is the reset of every other flop, so it asserts with the clear and
  // releases a full clock before the next edge
  logic [1:0] arm;
  logic       run;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) arm <= '0;
    else          arm <= {arm[0], 1'b1};

  assign run = arm[1];

  // qsel synchroniser and change detect
  logic [1:0] qsel_meta, qsel_sync, qsel_last;
  logic       qsel_changed;

  always_ff @(posedge clk or negedge run)
    if (!run) begin
      qsel_meta <= '0;
      qsel_sync <= '0;
      qsel_last <= '0;
    end else begin
      qsel_meta <= qsel;
      qsel_sync <= qsel_meta;
      qsel_last <= qsel_sync;
    end

  assign qsel_changed = qsel_sync != qsel_last;

  // sequence counter
  // count[7:0] runs through clocks 0 to 255, wraps into settled, then runs
  // through clocks 256 to 511 and wraps into count[8], where it stops.
  // settled and count[8] drive rst and clamp with no decoding in between.
  logic       settled, settled_next;
  logic [8:0] count, count_next;
  logic       carry;

  assign carry = &count[7:0];

  always_comb begin
    settled_next = settled | carry;
    count_next   = count;
    if (settled && qsel_changed) begin
      count_next = '0;
    end else if (!count[8]) begin
      count_next[7:0] = count[7:0] + 8'd1;
      count_next[8]   = settled & carry;
    end
  end

  always_ff @(posedge clk or negedge run)
    if (!run) begin
      settled <= 1'b0;
      count   <= '0;
    end else begin
      settled <= settled_next;
      count   <= count_next;
    end

  // bypass and damping select
  // decoded from the next count so that they switch on the same edge as rst
  // and clamp, and registered to keep glitches off the bias bank
  logic       select, bypass;
  logic [3:0] damping, dsel_q;
  logic       byp_q;

  assign select = settled_next & (count_next[8] | count_next[7]);
  assign bypass = !(settled_next & (count_next[8] | (&count_next[7:5])));

  always_comb
    unique case (qsel_sync)
      2'b00:   damping = 4'b1000;
      2'b01:   damping = 4'b0100;
      2'b10:   damping = 4'b0010;
      default: damping = 4'b0001;
    endcase

  always_ff @(posedge clk or negedge run)
    if (!run) begin
      byp_q  <= 1'b1;
      dsel_q <= 4'b1000;
    end else begin
      byp_q  <= bypass;
      dsel_q <= select ? damping : 4'b1000;
    end

  // outputs
  assign rst     = !settled;
  assign rst_b   = settled;
  assign clamp   = !count[8];
  assign clamp_b = count[8];
  assign ready   = count[8];
  assign byp     = byp_q;
  assign byp_b   = !byp_q;
  assign dsel    = dsel_q;
  assign dsel_b  = ~dsel_q;

endmodule
