// ONELAC handshake control

// Every signal that acts as a clock, an asynchronous reset, a handshake or an
// enable is built from explicit kit cells, so that synthesis cannot give it a
// hazard. The bundled data behind those clocks (the next level, the load of
// the output register) is left to synthesis.
module onelac_hctrl (
    input  logic       rst_n,
    input  logic       pd,
    input  logic       inc,
    input  logic       dec,
    input  logic       done,
    input  logic       wake_done,
    input  logic       ev_ack,
    input  logic       grant_step,
    input  logic       grant_watch,
    input  logic       grant_offer,
    input  logic       grant_release,
    output logic       pd_ana,
    output logic       en_up,
    output logic       en_dn,
    output logic       start,
    output logic       wake_start,
    output logic       step,
    output logic       watch,
    output logic       offer,
    output logic       release_req,
    output logic [4:0] sel_hi,
    output logic [4:0] sel_lo,
    output logic       ev_req,
    output logic       ev_up,
    output logic [4:0] ev_level,
    output logic       ev_lost,
    output logic       armed
);

  localparam logic [4:0] LEVEL_MAX   = 5'd31;
  localparam logic [4:0] LEVEL_START = 5'd16;

  logic run, off;
  logic settle_done, stop, acquire_n;
  logic done_n, start_late, start_later, start_rest, hold, busy;
  logic [4:0] level;
  logic up_last, top, bottom;
  logic rest, rest_n, rest_late, rest_late_n;
  logic quiet_once, quiet_keep;
  logic [1:0] settle_count;
  logic force_start, force_start_n;

  // Power-down and reset
  sg13g2_nor2b_1 run_gate (.Y(run), .A(pd), .B_N(rst_n));
  sg13g2_inv_1 off_gate (.Y(off), .A(run));
  assign pd_ana = off;

  // Count four wake delays for the bias and the comparators to settle. The
  // count ends as a rest phase ends, so that the first watch starts from a
  // reset delay.
  always_ff @(negedge rest or negedge run) begin
    if (!run) {settle_done, settle_count} <= 3'd0;
    else if (!settle_done) {settle_done, settle_count} <= {settle_done, settle_count} + 3'd1;
  end

  sg13g2_nand2_1 stop_gate (.Y(stop), .A(settle_done), .B(run));
  sg13g2_nand2b_1 acquire_gate (.Y(acquire_n), .A_N(armed), .B(settle_done));

  // Step requests from the decision latch, arbitrated against the quiet watch
  sg13g2_or2_1 step_gate (.X(step), .A(inc), .B(dec));

  // Run the matched delay once a step is granted; start falls once the step
  // request has cleared and done has risen, and a new step waits for done to fall
  sg13g2_inv_1 done_inv (.Y(done_n), .A(done));
  onelac_celement start_element (.a(grant_step), .b(done_n), .clear(off), .c(start));

  // Delay the level clock behind start, so that the next level has settled
  // after the direction flop; the enables fall and rise with the same copy, so
  // that the delay is reset before a new step can be requested
  sg13g2_dlygate4sd3_1 start_delay_a (.X(start_late), .A(start));
  sg13g2_dlygate4sd3_1 start_delay_b (.X(start_later), .A(start_late));

  // Hold the enables low for a few ns after start falls, so that the matched
  // delay's capacitor is discharged before the latch can request the next step
  onelac_rest #(.STAGES(4)) start_rest_line (.a(start_later), .x(start_rest));
  sg13g2_or2_1 hold_gate_step (.X(hold), .A(start_later), .B(start_rest));
  sg13g2_or4_1 busy_gate (.X(busy), .A(start), .B(hold), .C(grant_step), .D(done));

  // Level register, held at 16 from power-down release until the settle count ends
  sg13g2_o21ai_1 force_gate (.Y(force_start), .A1(pd), .A2(settle_done), .B1(rst_n));
  sg13g2_inv_1 force_inv (.Y(force_start_n), .A(force_start));

  always_ff @(posedge grant_step or negedge rst_n) begin
    if (!rst_n) up_last <= 1'b0;
    else        up_last <= inc;
  end

  always_ff @(posedge start_later or negedge force_start_n) begin
    if (!force_start_n) level <= LEVEL_START;
    else if (up_last) level <= level + 5'd1;
    else              level <= level - 5'd1;
  end

  assign sel_hi = level;
  assign sel_lo = (level == 5'd0) ? 5'd0 : level - 5'd1;
  assign top    = (level == LEVEL_MAX);
  assign bottom = (level == 5'd0);

  // Enables, low while stepping and at the clamps
  sg13g2_nor3_1 up_enable (.Y(en_up), .A(stop), .B(hold), .C(top));
  sg13g2_nor3_1 dn_enable (.Y(en_dn), .A(stop), .B(hold), .C(bottom));

  // Wake delay: a free ring while settling, then a watch for a quiet loop
  // that restarts after every step. A rest phase starts when wake_done rises
  // and lasts one delay line, which holds wake_start low for the delay's
  // reset; the delay cell ends wake_done as soon as wake_start falls, too soon
  // to pass a delay line itself.
  sg13g2_inv_1 rest_late_inv (.Y(rest_late_n), .A(rest_late));
  onelac_celement rest_element (.a(wake_done), .b(rest_late_n), .clear(off), .c(rest));
  onelac_rest #(.STAGES(4)) wake_rest_line (.a(rest), .x(rest_late));
  sg13g2_nor4_1 wake_gate (.Y(wake_start), .A(off), .B(armed), .C(busy), .D(rest));

  sg13g2_inv_1 rest_inv (.Y(rest_n), .A(rest));
  sg13g2_nor3_1 watch_gate (.Y(watch), .A(rest_n), .B(acquire_n), .C(busy));

  // Arm after two quiet watches in a row
  sg13g2_nor2_1 quiet_keep_gate (.Y(quiet_keep), .A(off), .B(grant_step));

  always_ff @(posedge grant_watch or negedge quiet_keep) begin
    if (!quiet_keep) quiet_once <= 1'b0;
    else             quiet_once <= 1'b1;
  end

  always_ff @(posedge grant_watch or negedge run) begin
    if (!run) armed <= 1'b0;
    else     armed <= quiet_once;
  end

  // Output register, offered each armed step once its level has settled
  onelac_hreg output_register (
      .rst_n(rst_n),
      .level_clock(start_later),
      .armed(armed),
      .up(up_last),
      .level(level),
      .ev_ack(ev_ack),
      .grant_offer(grant_offer),
      .grant_release(grant_release),
      .offer(offer),
      .release_req(release_req),
      .ev_req(ev_req),
      .ev_up(ev_up),
      .ev_level(ev_level),
      .ev_lost(ev_lost)
  );

endmodule
