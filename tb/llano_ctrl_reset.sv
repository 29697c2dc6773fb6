`timescale 1ns / 1ps

module llano_ctrl_reset;

  logic       clk, en, bias_ok;
  logic [1:0] qsel;

  wire        bias_en, rst, rst_b, clamp, clamp_b, byp, byp_b, ready;
  wire  [3:0] dsel, dsel_b;

  llano_ctrl dut (.*);

  wire [15:0] outputs = {bias_en, rst, rst_b, clamp, clamp_b, byp, byp_b, dsel, dsel_b, ready};

  function automatic string name(input int bit_index);
    case (bit_index)
      15:         return "bias_en";
      14:         return "rst";
      13:         return "rst_b";
      12:         return "clamp";
      11:         return "clamp_b";
      10:         return "byp";
      9:          return "byp_b";
      8, 7, 6, 5: return $sformatf("dsel[%0d]", bit_index - 5);
      4, 3, 2, 1: return $sformatf("dsel_b[%0d]", bit_index - 1);
      default:    return "ready";
    endcase
  endfunction

  int   unknown = 0;
  logic level;

  // inputs are driven 1 ns after time 0, when every process waits on its events, as in
  // hardware where the clear is a level; the clock stays low throughout
  initial begin
    #1;
    clk = 1'b0;
    en = 1'b1;
    bias_ok = 1'b0;
    qsel = 2'b10;
    #99;
    for (int bit_index = 15; bit_index >= 0; bit_index--) begin
      level = outputs[bit_index];
      if (level !== 1'b0 && level !== 1'b1) begin
        unknown++;
        $display("unknown %s (%b)", name(bit_index), level);
      end
    end
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
