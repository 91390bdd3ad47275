// Setup, hold and recovery monitor of a flip-flop

// A rising clock and a low clear, as the kit's dfrbpq has them. Times are in
// ns from the Liberty at the netlist's corner. The fault output stays high
// from the first violation, and each violation is printed with the
// instance's name. Checks wait until clock, data and clear are all known.
`timescale 1ns/1ps
module onelac_timing_check #(
    parameter real SETUP_RISE = 0.0,
    parameter real SETUP_FALL = 0.0,
    parameter real HOLD_RISE = 0.0,
    parameter real HOLD_FALL = 0.0,
    parameter real RECOVERY = 0.0,
    parameter real REMOVAL = 0.0,
    parameter real WIDTH_HIGH = 0.0,
    parameter real WIDTH_LOW = 0.0,
    parameter real WIDTH_CLEAR = 0.0
) (
    input  clock,
    input  data,
    input  clear_n,
    output reg fault
);

  localparam real LONG_AGO = -1.0e9;
  realtime data_rise = LONG_AGO, data_fall = LONG_AGO;
  realtime clock_rise = LONG_AGO, clock_fall = LONG_AGO;
  realtime clear_fall = LONG_AGO, clear_rise = LONG_AGO;
  integer reports = 0;

  initial fault = 1'b0;

  wire known = !$isunknown({clock, data, clear_n});

  task automatic violation(input [8*16-1:0] check, input real margin);
    begin
      fault = 1'b1;
      reports = reports + 1;
      if (reports <= 10)
        $display("timing violation: %m %0s short by %.1f ps at %.3f ns", check, -margin * 1000.0, $realtime);
    end
  endtask

  // data moves: hold after the last edge, or a change on the edge itself
  always @(data) begin
    if (data === 1'b1) data_rise = $realtime;
    if (data === 1'b0) data_fall = $realtime;
    if (known && clear_n && clock_rise > LONG_AGO) begin
      if ($realtime == clock_rise)
        violation("setup", 0.0 - (data ? SETUP_RISE : SETUP_FALL));
      else if ($realtime - clock_rise < (data ? HOLD_RISE : HOLD_FALL))
        violation("hold", $realtime - clock_rise - (data ? HOLD_RISE : HOLD_FALL));
    end
  end

  // rising clock: setup of the data, recovery from the clear, low width
  always @(posedge clock) begin
    if (known && clear_n) begin
      if ($realtime - data_rise < SETUP_RISE)
        violation("setup", $realtime - data_rise - SETUP_RISE);
      if ($realtime - data_fall < SETUP_FALL)
        violation("setup", $realtime - data_fall - SETUP_FALL);
      if ($realtime - clear_rise < RECOVERY)
        violation("recovery", $realtime - clear_rise - RECOVERY);
      if ($realtime - clock_fall < WIDTH_LOW)
        violation("clock low width", $realtime - clock_fall - WIDTH_LOW);
    end
    clock_rise = $realtime;
  end

  always @(negedge clock) begin
    if (known && clear_n && $realtime - clock_rise < WIDTH_HIGH)
      violation("clock high width", $realtime - clock_rise - WIDTH_HIGH);
    clock_fall = $realtime;
  end

  // clear released: removal after the last clock edge, and the clear's width
  always @(posedge clear_n) begin
    if (known) begin
      if ($realtime - clock_rise < REMOVAL)
        violation("removal", $realtime - clock_rise - REMOVAL);
      if ($realtime - clear_fall < WIDTH_CLEAR)
        violation("clear width", $realtime - clear_fall - WIDTH_CLEAR);
    end
    clear_rise = $realtime;
  end

  always @(negedge clear_n) clear_fall = $realtime;

endmodule
