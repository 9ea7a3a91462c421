// A pseudo-random 1 Mb/s GFSK record from the generator through the model, one output envelope sample a line.
module gfsk_tb;
  import envelope::*;

  localparam int AMPLITUDE = 480;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic data = 1'b0;
  logic data_take;
  logic signed [9:0] i_word, q_word;
  logic [14:0] pattern = 15'h7fff;   // PN15 register, fixed seed

  real bb_volts, lo_volts, volts_per_lsb;
  int bits, warmup, taken;
  string path;
  integer file;
  complex_t baseband, lo_pins, rf, lo_out;

  gfsk_tx #(.WIDTH(10), .AMPLITUDE(AMPLITUDE)) generator (.clk, .rst, .data, .data_take, .i_word, .q_word);
  modulator_model dut (.baseband, .lo_pins, .rf, .lo_out);

  always #5 clk = ~clk;

  // PN15 DATA
  // The next bit is ready before every edge where data_take is high
  always @(posedge clk)
    if (!rst && data_take) begin
      data <= pattern[14] ^ pattern[13];
      pattern <= {pattern[13:0], pattern[14] ^ pattern[13]};
      taken <= taken + 1;
    end

  // RECORD
  // Words are sampled halfway between edges, one sample per clock once the warm-up bits have gone through
  always @(negedge clk)
    if (!rst && taken > warmup && taken <= warmup + bits) begin
      // An XOR reduction, because $isunknown reported known words as unknown in this process under Icarus 13
      if ((^{i_word, q_word}) === 1'bx)
        $fatal(1, "the generator gives an unknown word at %0t", $time);
      baseband <= complex_of(volts_per_lsb * i_word, volts_per_lsb * q_word);
      #1 $fwrite(file, "%.12e %.12e\n", re_of(rf), im_of(rf));
    end

  initial begin
    if (!$value$plusargs("bb_volts=%f", bb_volts) || !$value$plusargs("lo_volts=%f", lo_volts)
        || !$value$plusargs("bits=%d", bits) || !$value$plusargs("warmup=%d", warmup)
        || !$value$plusargs("out=%s", path))
      $fatal(1, "gfsk_tb needs +bb_volts=, +lo_volts=, +bits=, +warmup= and +out=");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", path);
    volts_per_lsb = bb_volts / AMPLITUDE;
    lo_pins = complex_of(lo_volts, 0.0);
    taken = 0;

    repeat (4) @(posedge clk);
    rst <= 1'b0;
    wait (taken > warmup + bits);
    @(negedge clk);
    #2;
    $fclose(file);
    $finish;
  end
endmodule
