// Complex-envelope model of the two-step modulator, evaluated once for each baseband sample.

// BASEBAND TRANSCONDUCTOR
// b = A x + B conj(x) + K (xi^3 + j xq^3) + O, pins to the mix1 baseband nodes
module bbgm_model (
  input  envelope::complex_t pins,
  output envelope::complex_t nodes
);
  import envelope::*;

  complex_t gain, image, cubic, offset;

  initial begin
    gain   = parameter_of("bbgm_gain");
    image  = parameter_of("bbgm_image");
    cubic  = parameter_of("bbgm_cubic");
    offset = parameter_of("bbgm_offset");
  end

  assign nodes = add(add(mul(gain, pins), mul(image, conj(pins))), add(mul(cubic, rail_cube(pins)), offset));
endmodule

// LO BUFFER
// Phasors at the LO nodes for the forward pin phasor p: forward A p, backward B conj(p) and the backward
// third harmonic C conj(p)^3, the one that a limited LO puts on the image.
module lobuf_model (
  input  envelope::complex_t pins,
  output envelope::complex_t forward,
  output envelope::complex_t backward,
  output envelope::complex_t third
);
  import envelope::*;

  complex_t gain, image, harmonic;

  initial begin
    gain     = parameter_of("lobuf_gain");
    image    = parameter_of("lobuf_image");
    harmonic = parameter_of("lobuf_third");
  end

  assign forward  = mul(gain, pins);
  assign backward = mul(image, conj(pins));
  assign third    = mul(harmonic, mul(conj(pins), mul(conj(pins), conj(pins))));
endmodule

// FIRST STAGE
// IF = b lo for an ideal multiplier. The forward IF envelope is
// Z = lambda (G b + S (bi^3 + j bq^3) + H conj(b) + F), and the backward one W = mu G b.
module mix1_model (
  input  envelope::complex_t baseband,
  input  envelope::complex_t lo_forward,
  input  envelope::complex_t lo_backward,
  output envelope::complex_t if_forward,
  output envelope::complex_t if_backward
);
  import envelope::*;

  complex_t gain, cubic, image, feedthrough;

  initial begin
    gain        = parameter_of("mix1_gain");
    cubic       = parameter_of("mix1_cubic");
    image       = parameter_of("mix1_image");
    feedthrough = parameter_of("mix1_feedthrough");
  end

  assign if_forward = mul(lo_forward, add(add(mul(gain, baseband), mul(cubic, rail_cube(baseband))),
                                          add(mul(image, conj(baseband)), feedthrough)));
  assign if_backward = mul(lo_backward, mul(gain, baseband));
endmodule

// SECOND STAGE, TANK AND LOAD
// RF = Re(IF lo) for an ideal pair of cells. About 2 fLO the output is
// R = G (Z lambda + conj(W mu) + conj(Z lambda3)) + T conj(Z) lambda^3 + E lambda^2,
// where T is the cell's own LO-port nonlinearity and E its carrier. About fLO it is Y = D1 Z + D0 lambda.
module mix2_model (
  input  envelope::complex_t if_forward,
  input  envelope::complex_t if_backward,
  input  envelope::complex_t lo_forward,
  input  envelope::complex_t lo_backward,
  input  envelope::complex_t lo_third,
  output envelope::complex_t rf,
  output envelope::complex_t lo_out
);
  import envelope::*;

  complex_t gain, third, carrier, leak_if, leak_lo;
  complex_t product, lo_cube;

  initial begin
    gain    = parameter_of("mix2_gain");
    third   = parameter_of("mix2_third");
    carrier = parameter_of("mix2_carrier");
    leak_if = parameter_of("leak_if");
    leak_lo = parameter_of("leak_lo");
  end

  assign product = add(add(mul(if_forward, lo_forward), conj(mul(if_backward, lo_backward))),
                       conj(mul(if_forward, lo_third)));
  assign lo_cube = mul(lo_forward, mul(lo_forward, lo_forward));
  assign rf = add(add(mul(gain, product), mul(third, mul(conj(if_forward), lo_cube))),
                  mul(carrier, mul(lo_forward, lo_forward)));
  assign lo_out = add(mul(leak_if, if_forward), mul(leak_lo, lo_forward));
endmodule

// MODULATOR
module modulator_model (
  input  envelope::complex_t baseband,  // I + jQ at the pins, V differential
  input  envelope::complex_t lo_pins,   // forward phasor of the LO pins, V peak differential
  output envelope::complex_t rf,        // out_p - out_n about 2 fLO, V peak
  output envelope::complex_t lo_out     // out_p - out_n about fLO, V peak
);
  import envelope::*;

  complex_t nodes, lo_forward, lo_backward, lo_third, if_forward, if_backward;

  bbgm_model bbgm (.pins(baseband), .nodes);
  lobuf_model lobuf (.pins(lo_pins), .forward(lo_forward), .backward(lo_backward), .third(lo_third));
  mix1_model mix1 (.baseband(nodes), .lo_forward, .lo_backward, .if_forward, .if_backward);
  mix2_model mix2 (.if_forward, .if_backward, .lo_forward, .lo_backward, .lo_third, .rf, .lo_out);
endmodule
