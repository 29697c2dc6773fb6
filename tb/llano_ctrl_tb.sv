`timescale 1ns / 1ps

module llano_ctrl_tb;

  localparam int half_period = 500;
  localparam int last_index = 8191;
  localparam int last_segment = 63;

  logic       clk = 1'b0;
  logic       clock_on = 1'b1;
  logic       en, bias_ok;
  logic [1:0] qsel;

  wire        bias_en, rst, rst_b, clamp, clamp_b, byp, byp_b, ready;
  wire  [3:0] dsel, dsel_b;

  llano_ctrl dut (.*);

  wire [15:0] outputs = {bias_en, rst, rst_b, clamp, clamp_b, byp, byp_b, dsel, dsel_b, ready};

  // 1 MHz clock, held low while clock_on is low
  always begin
    #half_period clk = clock_on;
    #half_period clk = 1'b0;
  end

  // outputs of each clock, sampled half a period after its rising edge
  int          edges = 0;
  logic [15:0] trace [0:last_index];

  always @(posedge clk) begin
    edges++;
    if (edges > last_index) $fatal(1, "trace full at %0t", $time);
  end

  always @(negedge clk) trace[edges] = outputs;

  // expected outputs from the sequence table
  function automatic logic [3:0] group(input logic [1:0] q);
    case (q)
      2'b00:   return 4'b1000;
      2'b01:   return 4'b0100;
      2'b10:   return 4'b0010;
      default: return 4'b0001;
    endcase
  endfunction

  // clock -1 stands for the held reset, which reads like clock 0
  function automatic logic [15:0] row(input int clock, input logic [1:0] q, input logic enable);
    logic       reset, bypass, clamped;
    logic [3:0] damping;
    reset   = clock < 256;
    damping = clock >= 384 ? group(q) : 4'b1000;
    bypass  = clock < 480;
    clamped = clock < 512;
    return {enable, reset, !reset, clamped, !clamped, bypass, !bypass, damping, ~damping, !clamped};
  endfunction

  // expected timeline, in segments that each start at a rising edge with a clock number, a
  // qsel value and the level of en
  int         segment_index [0:last_segment];
  int         segment_clock [0:last_segment];
  logic [1:0] segment_q     [0:last_segment];
  logic       segment_en    [0:last_segment];
  string      segment_label [0:last_segment];
  int         segments = 0;

  task automatic segment(input int index, input int clock, input logic [1:0] q,
                         input logic enable, input string label);
    if (segments > last_segment) $fatal(1, "too many segments");
    segment_index[segments] = index;
    segment_clock[segments] = clock;
    segment_q[segments]     = q;
    segment_en[segments]    = enable;
    segment_label[segments] = label;
    segments++;
  endtask

  function automatic int owner(input int index);
    int found = 0;
    for (int k = 0; k < segments; k++)
      if (segment_index[k] <= index) found = k;
    return found;
  endfunction

  function automatic int clock_of(input int index);
    int k = owner(index);
    if (segment_clock[k] < 0) return -1;
    return segment_clock[k] + index - segment_index[k];
  endfunction

  function automatic logic [15:0] expected(input int index);
    int k = owner(index);
    return row(clock_of(index), segment_q[k], segment_en[k]);
  endfunction

  // checks
  int failures = 0;

  task automatic fail(input string text);
    failures++;
    $display("FAIL %s", text);
  endtask

  function automatic string one(input string name, input logic seen, input logic want);
    if (seen === want) return "";
    return $sformatf(" %s is %b, expected %b;", name, seen, want);
  endfunction

  function automatic string four(input string name, input logic [3:0] seen, input logic [3:0] want);
    if (seen === want) return "";
    return $sformatf(" %s is %b, expected %b;", name, seen, want);
  endfunction

  function automatic string compare(input logic [15:0] seen, input logic [15:0] want);
    return {one("bias_en", seen[15], want[15]), one("rst", seen[14], want[14]),
            one("rst_b", seen[13], want[13]), one("clamp", seen[12], want[12]),
            one("clamp_b", seen[11], want[11]), one("byp", seen[10], want[10]),
            one("byp_b", seen[9], want[9]), four("dsel", seen[8:5], want[8:5]),
            four("dsel_b", seen[4:1], want[4:1]), one("ready", seen[0], want[0])};
  endfunction

  task automatic check_now(input string what);
    string text = compare(outputs, expected(edges));
    if (text != "") fail($sformatf("%s, at %0t:%s", what, $time, text));
  endtask

  task automatic check_index(input int index, input string what);
    string text = compare(trace[index], expected(index));
    if (text != "") fail($sformatf("%s, clock %0d:%s", what, clock_of(index), text));
  endtask

  // a segment is judged at either side of each phase boundary, then at every clock
  function automatic logic beside_boundary(input int clock);
    case (clock)
      255, 256, 383, 384, 479, 480, 511, 512: return 1'b1;
      default: return 1'b0;
    endcase
  endfunction

  task automatic check_segment(input int k);
    int first = segment_index[k];
    int last = k + 1 < segments ? segment_index[k + 1] - 1 : edges - 1;
    logic missed = 1'b0;
    string text;
    if (segment_clock[k] >= 0)
      for (int index = first; index <= last; index++)
        if (beside_boundary(clock_of(index))) check_index(index, segment_label[k]);
    for (int index = first; index <= last && !missed; index++) begin
      text = compare(trace[index], expected(index));
      if (text != "") begin
        fail($sformatf("%s, first miss of the span at clock %0d (edge %0d of %0d to %0d):%s",
                       segment_label[k], clock_of(index), index, first, last, text));
        missed = 1'b1;
      end
    end
  endtask

  // stimulus, applied a quarter period after a rising edge
  task automatic after_edges(input int count);
    if (count < 1) $fatal(1, "stimulus behind the clock at %0t", $time);
    repeat (count) @(posedge clk);
    #(half_period / 2);
  endtask

  task automatic until_clock(input int clock);
    int k = segments - 1;
    after_edges(segment_index[k] + clock - segment_clock[k] - edges);
  endtask

  // the clear rises between edges, so the synchroniser takes the next two and clock 0 starts
  // at the second
  task automatic start(input logic [1:0] q, input string label);
    qsel = q;
    en = 1'b1;
    bias_ok = 1'b1;
    segment(edges, -1, q, 1'b1, {label, ", synchroniser"});
    segment(edges + 2, 0, q, 1'b1, label);
  endtask

  task automatic clear(input logic enable, input logic ok, input string label);
    en = enable;
    bias_ok = ok;
    segment(edges, -1, qsel, enable, label);
    #20 check_now({label, ", at once"});
  endtask

  task automatic change_within(input logic [1:0] q, input string label);
    qsel = q;
    segment(edges, clock_of(edges), q, 1'b1, label);
  endtask

  // a qsel change once settled passes the two-flop synchroniser and restarts the sequence at
  // clock 256 on the second, third or fourth rising edge after it. The restart edge is found
  // from the step of dsel out of the heaviest damping, 128 clocks later.
  int change_index;
  logic [1:0] change_q;

  task automatic change(input logic [1:0] q);
    qsel = q;
    change_q = q;
    change_index = edges + 1;
  endtask

  task automatic restart(input string label);
    int found = -1;
    int restart_index;
    after_edges(change_index + 200 - edges);
    for (int index = change_index + 1; index < edges; index++)
      if (found < 0 && trace[index - 1][8:5] === 4'b1000 && trace[index][8:5] !== 4'b1000)
        found = index;
    restart_index = found - 128;
    if (found < 0) begin
      fail($sformatf("%s: dsel did not leave 1000 within 200 clocks of the change", label));
      restart_index = change_index + 2;
    end else if (restart_index < change_index + 1 || restart_index > change_index + 3) begin
      fail($sformatf("%s: restart at clock 256 found at edge %0d, outside edges %0d to %0d",
                     label, restart_index, change_index + 1, change_index + 3));
      restart_index = change_index + 2;
    end
    segment(restart_index, 256, change_q, 1'b1, label);
  endtask

  // power-up with en high and bias_ok low
  // inputs are driven 1 ns after time 0, when every process waits on its events, as in
  // hardware where the clear is a level
  initial begin
    #1;
    en = 1'b1;
    bias_ok = 1'b0;
    qsel = 2'b10;
    segment(1, -1, qsel, 1'b1, "power-up with en high and bias_ok low");
    #99 check_now("power-up with en high and bias_ok low, before any clock edge");
    after_edges(6);
    start(2'b10, "sequence after bias_ok rises at power-up, qsel 10");
    until_clock(530);
    clear(1'b1, 1'b0, "bias_ok dropped after release");
    after_edges(4);
    clear(1'b0, 1'b1, "en low, bias_ok high");
    after_edges(4);

    // qsel before clock 256 keeps the count, after release it restarts at clock 256
    start(2'b10, "sequence with qsel 10");
    until_clock(100);
    change_within(2'b01, "qsel changed to 01 at clock 100, no restart");
    until_clock(600);
    change(2'b11);
    restart("qsel changed to 11 after release");
    until_clock(540);
    clear(1'b0, 1'b1, "en dropped after release");
    after_edges(4);

    // qsel within the heaviest damping restarts the 192 clocks of it
    start(2'b01, "sequence with qsel 01");
    until_clock(300);
    change(2'b10);
    restart("qsel changed to 10 at clock 300");
    until_clock(530);
    clear(1'b0, 1'b1, "en dropped after release");
    after_edges(4);

    // qsel at the selected Q returns dsel to 1000 and byp high, clamped throughout
    start(2'b10, "sequence with qsel 10");
    until_clock(460);
    change(2'b11);
    restart("qsel changed to 11 at clock 460");
    until_clock(490);
    change(2'b01);
    restart("qsel changed to 01 at clock 490");
    until_clock(530);
    clear(1'b0, 1'b1, "en dropped after release");
    after_edges(4);

    // en dropped mid-sequence clears at once, and a new sequence starts at clock 0
    start(2'b00, "sequence with qsel 00");
    until_clock(300);
    clear(1'b0, 1'b1, "en dropped at clock 300");
    after_edges(3);
    qsel = 2'b01;
    after_edges(2);
    start(2'b01, "new sequence with qsel 01 after en returns");
    until_clock(530);
    clear(1'b0, 1'b1, "en dropped after release");
    after_edges(4);

    // missing clock leaves the output clamped
    start(2'b11, "sequence with qsel 11 and the clock stopped at clock 470");
    until_clock(470);
    clock_on = 1'b0;
    repeat (10) #20000 check_now("clock stopped at clock 470");
    clock_on = 1'b1;
    until_clock(530);

    for (int k = 0; k < segments; k++) check_segment(k);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #10ms;
    $fatal(1, "the bench did not reach its end in 10 ms");
  end

endmodule
