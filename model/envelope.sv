// Complex envelopes as packed pairs of doubles, so that stage models pass them through ports in Icarus and Verilator.
package envelope;

  typedef logic [127:0] complex_t;

  function automatic complex_t complex_of(real re, real im);
    return {$realtobits(re), $realtobits(im)};
  endfunction

  function automatic real re_of(complex_t value);
    return $bitstoreal(value[127:64]);
  endfunction

  function automatic real im_of(complex_t value);
    return $bitstoreal(value[63:0]);
  endfunction

  // ARITHMETIC
  // Static and without calls to each other, because each call costs Icarus several microseconds and a GFSK
  // record makes millions of them
  function complex_t add(complex_t a, complex_t b);
    return {$realtobits($bitstoreal(a[127:64]) + $bitstoreal(b[127:64])),
            $realtobits($bitstoreal(a[63:0]) + $bitstoreal(b[63:0]))};
  endfunction

  function complex_t mul(complex_t a, complex_t b);
    real ar, ai, br, bi;
    ar = $bitstoreal(a[127:64]);
    ai = $bitstoreal(a[63:0]);
    br = $bitstoreal(b[127:64]);
    bi = $bitstoreal(b[63:0]);
    return {$realtobits(ar * br - ai * bi), $realtobits(ar * bi + ai * br)};
  endfunction

  function complex_t conj(complex_t a);
    return {a[127:64], $realtobits(-$bitstoreal(a[63:0]))};
  endfunction

  // Per-rail cube of a quadrature pair, I^3 + jQ^3 = 3/4 |x|^2 x + 1/4 conj(x)^3
  function complex_t rail_cube(complex_t a);
    real re, im;
    re = $bitstoreal(a[127:64]);
    im = $bitstoreal(a[63:0]);
    return {$realtobits(re * re * re), $realtobits(im * im * im)};
  endfunction

  // PARAMETERS
  // Every fitted value comes as +NAME_re= and +NAME_im= plusargs; a missing one stops the run.
  function automatic complex_t parameter_of(string name);
    real re, im;
    if (!$value$plusargs({name, "_re=%f"}, re) || !$value$plusargs({name, "_im=%f"}, im))
      $fatal(1, "model parameter %s is not given", name);
    return complex_of(re, im);
  endfunction

endpackage
