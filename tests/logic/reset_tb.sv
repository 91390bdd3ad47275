// Control logic reset test

`timescale 1ns / 1ps

// rst_n clears every register as soon as it falls, so the outputs are checked
// from then on, in reset as well as after it. Its release passes two flops:
// the logic leaves reset on the second rising edge after rst_n rises, and the
// input synchronisers take their first sample on the edge after that. After
// reset therefore means from that edge on, with the inputs at legal levels.
// The inputs are unknown for the whole time rst_n is low and take a legal
// level at the release, which is before their first sample. Each pass holds
// one combination of pd, up and dn, long enough to reach armed when pd is low.
module reset_tb;

  localparam real PERIOD  = 125.0;
  localparam int  OUTPUTS = 9;
  localparam int  PASS_CYCLES = 80;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1, pd = 1'bx, up = 1'bx, dn = 1'bx;
  logic        pd_ana, ev_valid, ev_up, ev_wrap, armed;
  logic [4:0]  sel_hi, sel_lo, ev_level;
  logic [15:0] ev_time;

  onelac_ctrl dut (.*);

  always #(PERIOD / 2.0) clk = ~clk;

  bit checking = 1'b0;
  bit unknown[OUTPUTS];

  function automatic string output_name(int index);
    case (index)
      0: return "pd_ana";
      1: return "armed";
      2: return "sel_hi";
      3: return "sel_lo";
      4: return "ev_valid";
      5: return "ev_up";
      6: return "ev_level";
      7: return "ev_time";
      default: return "ev_wrap";
    endcase
  endfunction

  function automatic int count_unknown();
    logic [15:0] value[OUTPUTS];
    int          count = 0;

    value = '{pd_ana, armed, sel_hi, sel_lo, ev_valid, ev_up, ev_level, ev_time, ev_wrap};
    for (int index = 0; index < OUTPUTS; index++) begin
      if ($isunknown(value[index])) begin
        count++;
        if (checking && !unknown[index])
          $display("%0.2f ns: %s unknown (%b)", $realtime, output_name(index), value[index]);
        if (checking) unknown[index] = 1'b1;
      end
    end
    return count;
  endfunction

  // Check every output at each falling edge
  always @(negedge clk) if (checking) void'(count_unknown());

  initial begin
    int total;

    // Power-up: every register unknown, which shows the check can see it
    #(PERIOD / 4.0);
    $display("unknown_before_reset %0d", count_unknown());

    // Assert reset between clock edges, then check before the next edge
    rst_n = 1'b0;
    #1.0;
    checking = 1'b1;
    void'(count_unknown());

    for (int pass = 0; pass < 8; pass++) begin
      #(PERIOD * 4);
      {pd, up, dn} = 3'(pass);
      rst_n = 1'b1;
      $display("pass %0d: pd %0d up %0d dn %0d", pass, pd, up, dn);
      #(PERIOD * PASS_CYCLES);

      // Reset again in mid-cycle, inputs unknown
      rst_n = 1'b0;
      {pd, up, dn} = 3'bxxx;
      #1.0;
      void'(count_unknown());
    end

    total = 0;
    foreach (unknown[index]) total += unknown[index];
    $display("unknown_outputs %0d", total);
    $finish(0);
  end

endmodule
