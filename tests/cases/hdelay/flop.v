// One kit flip-flop behind an inverter
module flop (input clock, input data, input clear_n, output q);
  wire data_n;
  sg13g2_inv_1 invert (.A(data), .Y(data_n));
  sg13g2_dfrbpq_1 store (.CLK(clock), .D(data_n), .RESET_B(clear_n), .Q(q));
endmodule
