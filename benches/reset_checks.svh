// Reset test shared by reset_tb and reset_iq_tb, included at the top of each module.
// The testbench sets CODE_BITS before the include, assigns outputs as its code bits above cal, cmp_clk,
// sel12, sel3 and done, and gives the function code_bit_name.

  localparam int CYCLES = 20;
  localparam int OUTPUTS = 5 + CODE_BITS;

  logic clk = 1'b0;
  logic en;
  logic [1:0] gain = 2'bxx;

  logic cal, cmp_clk, sel12, sel3, done;
  logic [OUTPUTS-1:0] outputs;

  // 1 MHz, first rising edge at 500 ns
  initial begin
    #500;
    forever begin
      clk = 1'b1;
      #500;
      clk = 1'b0;
      #500;
    end
  end

  // en is declared without an initialiser, so it starts unknown, and is driven low at 1 ns, once every
  // flop waits on its edges. An initialiser would set it without an event, and the asynchronous reset
  // would not fire before the first clock edge. The count below shows that the fall was seen in time.
  int en_falls = 0;

  initial #1 en = 1'b0;

  always @(negedge en) if ($realtime < 500.0) en_falls++;

  // Unknown output bits, each reported once
  logic [OUTPUTS-1:0] seen = '0;
  int unknowns = 0;

  function automatic string bit_name(input int index);
    case (index)
      4: return "cal";
      3: return "cmp_clk";
      2: return "sel12";
      1: return "sel3";
      0: return "done";
      default: return code_bit_name(index - 5);
    endcase
  endfunction

  task automatic sample;
    for (int i = 0; i < OUTPUTS; i++)
      if ((outputs[i] !== 1'b0 && outputs[i] !== 1'b1) && !seen[i]) begin
        seen[i] = 1'b1;
        unknowns++;
        $display("unknown %s %b at %.0f ns", bit_name(i), outputs[i], $realtime);
      end
  endtask

  // 1 ns after en falls, midway to the first edge, then 1 ns after every edge
  task automatic run_samples;
    #2 sample;
    #248 sample;
    repeat (2 * CYCLES) begin
      @(clk);
      #1 sample;
    end
    $display("en_falls %0d", en_falls);
    $display("reset_unknowns = %0d", unknowns);
  endtask
