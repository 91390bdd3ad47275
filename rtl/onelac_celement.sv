// Muller C-element of kit cells

// The output follows a and b when they agree and holds otherwise. It is the
// majority of a, b and itself, c = nand2(nand2(a, b), o21ai(a, b, c)), with
// the outer gate replaced by an a21oi so that clear forces the output low.
module onelac_celement (
    input  logic a,
    input  logic b,
    input  logic clear,
    output logic c
);

  logic both_n, either_held_n;

  sg13g2_nand2_1 both (.Y(both_n), .A(a), .B(b));
  sg13g2_o21ai_1 held (.Y(either_held_n), .A1(a), .A2(b), .B1(c));
  sg13g2_a21oi_1 out (.Y(c), .A1(both_n), .A2(either_held_n), .B1(clear));

endmodule
