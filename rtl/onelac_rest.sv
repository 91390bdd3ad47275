// Delay line of kit delay cells

module onelac_rest #(
    parameter int STAGES = 4
) (
    input  logic a,
    output logic x
);

  logic [STAGES:0] tap;

  assign tap[0] = a;
  for (genvar stage = 0; stage < STAGES; stage++) begin : line
    sg13g2_dlygate4sd3_1 cell (.X(tap[stage + 1]), .A(tap[stage]));
  end
  assign x = tap[STAGES];

endmodule
