// ONELAC control for d_cosim

// The ngspice Verilator shim shifts a 32-bit int to address port bits, so a
// vector wider than 31 bits aliases its upper bits onto the lower ones. The
// output therefore leaves ev_level out, because it equals sel_hi whenever
// ev_valid is asserted.
module onelac_cosim (
    input  logic [4:0]  in,
    output logic [30:0] out
);

  logic       pd_ana, ev_valid, ev_up, ev_wrap, armed;
  logic [4:0] sel_hi, sel_lo;
  logic [15:0] ev_time;

  onelac_ctrl ctrl (
      .clk     (in[0]),
      .rst_n   (in[1]),
      .pd      (in[2]),
      .up      (in[3]),
      .dn      (in[4]),
      .pd_ana  (pd_ana),
      .sel_hi  (sel_hi),
      .sel_lo  (sel_lo),
      .ev_valid(ev_valid),
      .ev_up   (ev_up),
      .ev_level(),
      .ev_time (ev_time),
      .ev_wrap (ev_wrap),
      .armed   (armed)
  );

  assign out = {armed, ev_wrap, ev_time, ev_up, ev_valid, sel_lo, sel_hi, pd_ana};

endmodule
