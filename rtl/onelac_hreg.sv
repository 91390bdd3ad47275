// ONELAC output register

// The offer to the mutex and the register behind it. Its flip-flops are
// clocked by the two grants and by the host's acknowledge, so every path into
// them closes through the mutex, where no timing tool sees it. The paths into
// the grant-clocked flip-flops are therefore built from explicit kit cells,
// so that the arbitration testbench of this module alone and the flattened
// control hold the same cells.
module onelac_hreg (
    input  logic       rst_n,
    input  logic       level_clock,
    input  logic       armed,
    input  logic       up,
    input  logic [4:0] level,
    input  logic       ev_ack,
    input  logic       grant_offer,
    input  logic       grant_release,
    output logic       offer,
    output logic       release_req,
    output logic       ev_req,
    output logic       ev_up,
    output logic [4:0] ev_level,
    output logic       ev_lost
);

  logic offer_clock_early, offer_clock, offer_clear, load_clock;
  logic loaded, released, released_n, released_late, acked, full, lost;
  logic up_next, lost_next;
  logic [4:0] level_next;
  logic pending, pending_late, ack_n;

  // Offer each armed step once its level has passed the load multiplexers.
  // The level flip-flops' outputs settle about 0.55 ns after level_clock at
  // typical, and one delay cell left no setup margin in the slow Liberty.
  sg13g2_dlygate4sd3_1 level_delay_a (.X(offer_clock_early), .A(level_clock));
  sg13g2_dlygate4sd3_1 level_delay_b (.X(offer_clock), .A(offer_clock_early));
  sg13g2_dlygate4sd3_1 offer_delay (.X(offer_clear), .A(load_clock));

  // Buffer the offer grant, which clocks nine flip-flops. Loaded directly,
  // its falling edge crossed the release grant's rising edge at the mutex's
  // handover, so the mutex drives one gate, as in its own testbench.
  sg13g2_buf_2 grant_buffer (.X(load_clock), .A(grant_offer));

  always_ff @(posedge offer_clock or posedge offer_clear) begin
    if (offer_clear) offer <= 1'b0;
    else             offer <= armed;
  end

  // Three parity bits count loads, acknowledges and releases, so each
  // handshake changes one bit and the derived flags are free of hazards: full
  // while loaded and not released, a release request while acknowledged and
  // not released, and a request while loaded and not acknowledged.
  sg13g2_xor2_1 full_gate (.X(full), .A(loaded), .B(released));
  sg13g2_inv_1 released_inv (.Y(released_n), .A(released));

  // Load the event into an empty register and hold it in a full one. A load
  // toggles loaded only while it equals released, so loaded always takes
  // !released, and lost takes full.
  sg13g2_mux2_1 level_mux_0 (.X(level_next[0]), .A0(level[0]), .A1(ev_level[0]), .S(full));
  sg13g2_mux2_1 level_mux_1 (.X(level_next[1]), .A0(level[1]), .A1(ev_level[1]), .S(full));
  sg13g2_mux2_1 level_mux_2 (.X(level_next[2]), .A0(level[2]), .A1(ev_level[2]), .S(full));
  sg13g2_mux2_1 level_mux_3 (.X(level_next[3]), .A0(level[3]), .A1(ev_level[3]), .S(full));
  sg13g2_mux2_1 level_mux_4 (.X(level_next[4]), .A0(level[4]), .A1(ev_level[4]), .S(full));
  sg13g2_mux2_1 up_mux (.X(up_next), .A0(up), .A1(ev_up), .S(full));
  sg13g2_mux2_1 lost_mux (.X(lost_next), .A0(lost), .A1(ev_lost), .S(full));

  always_ff @(posedge load_clock or negedge rst_n) begin
    if (!rst_n) begin
      loaded   <= 1'b0;
      lost     <= 1'b0;
      ev_up    <= 1'b0;
      ev_level <= 5'd0;
      ev_lost  <= 1'b0;
    end else begin
      loaded   <= released_n;
      lost     <= full;
      ev_up    <= up_next;
      ev_level <= level_next;
      ev_lost  <= lost_next;
    end
  end

  always_ff @(posedge grant_release or negedge rst_n) begin
    if (!rst_n) released <= 1'b0;
    else        released <= released_n;
  end

  always_ff @(posedge ev_ack or negedge rst_n) begin
    if (!rst_n) acked <= 1'b0;
    else        acked <= !acked;
  end

  // Withdraw the release request only after full and the load multiplexers
  // have settled, because the mutex hands over to a waiting offer as soon as
  // the request falls
  sg13g2_dlygate4sd3_1 release_delay (.X(released_late), .A(released));
  sg13g2_xor2_1 release_gate (.X(release_req), .A(acked), .B(released_late));

  // Request after a bundling delay, withdrawn at the acknowledge
  sg13g2_xor2_1 pending_gate (.X(pending), .A(loaded), .B(acked));
  sg13g2_dlygate4sd3_1 bundle_delay (.X(pending_late), .A(pending));
  sg13g2_inv_1 ack_inv (.Y(ack_n), .A(ev_ack));
  sg13g2_and3_1 request_gate (.X(ev_req), .A(pending), .B(pending_late), .C(ack_n));

endmodule
