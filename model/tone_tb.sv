// One baseband period of the tx tone through the model, output envelopes written one sample a line.
module tone_tb;
  import envelope::*;

  localparam int SAMPLES = 64;

  real bb_volts, lo_volts, angle;
  string path;
  integer file;
  complex_t baseband, lo_pins, rf, lo_out;

  modulator_model dut (.baseband, .lo_pins, .rf, .lo_out);

  initial begin
    if (!$value$plusargs("bb_volts=%f", bb_volts) || !$value$plusargs("lo_volts=%f", lo_volts)
        || !$value$plusargs("out=%s", path))
      $fatal(1, "tone_tb needs +bb_volts=, +lo_volts= and +out=");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", path);

    // I = cos and Q = sin, as the tx bench drives the pins
    lo_pins = complex_of(lo_volts, 0.0);
    for (int n = 0; n < SAMPLES; n++) begin
      angle = 2.0 * 3.14159265358979323846 * n / SAMPLES;
      baseband = complex_of(bb_volts * $cos(angle), bb_volts * $sin(angle));
      #1;
      $fwrite(file, "%.12e %.12e %.12e %.12e\n", re_of(rf), im_of(rf), re_of(lo_out), im_of(lo_out));
    end
    $fclose(file);
    $finish;
  end
endmodule
