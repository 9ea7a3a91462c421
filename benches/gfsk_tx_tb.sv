`timescale 1ns / 1ps

module gfsk_tx_tb;

  localparam int WIDTH = 10;
  localparam int AMPLITUDE = 480;
  localparam int LATENCY = 1;          // clock edges from a sample's state to its word
  localparam real TOLERANCE = 1.25;   // LSB on I and on Q
  localparam int MAX_BITS = 4096;
  localparam int MAX_SAMPLES = 16 * (MAX_BITS + 1);
  localparam int FIRST_PASS = 16 * 37 + 7;   // cycles before the mid-stream reset

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic data = 1'bx;
  logic data_take;
  logic signed [WIDTH-1:0] i_word, q_word;

  gfsk_tx #(.WIDTH(WIDTH), .AMPLITUDE(AMPLITUDE)) dut (
    .clk(clk), .rst(rst), .data(data), .data_take(data_take), .i_word(i_word), .q_word(q_word)
  );

  always #31.25 clk = ~clk;

  logic bits [MAX_BITS];
  real expected_i [MAX_SAMPLES];
  real expected_q [MAX_SAMPLES];
  int bit_count;
  int sample_count;
  int failures = 0;
  int compared = 0;
  real worst = 0.0;

  // REFERENCE FILES
  task automatic read_reference();
    string bits_file, expected_file;
    int stream, value, found;
    real i_value, q_value;

    if (!$value$plusargs("bits=%s", bits_file) || !$value$plusargs("expected=%s", expected_file))
      $fatal(1, "give +bits=FILE and +expected=FILE");

    stream = $fopen(bits_file, "r");
    if (stream == 0) $fatal(1, "cannot read %s", bits_file);
    bit_count = 0;
    while (bit_count < MAX_BITS && $fscanf(stream, "%d", value) == 1) begin
      if (value != 0 && value != 1) $fatal(1, "%s: bit %0d is %0d", bits_file, bit_count, value);
      bits[bit_count] = value[0];
      bit_count++;
    end
    $fclose(stream);

    stream = $fopen(expected_file, "r");
    if (stream == 0) $fatal(1, "cannot read %s", expected_file);
    sample_count = 0;
    found = 2;
    while (sample_count < MAX_SAMPLES && found == 2) begin
      found = $fscanf(stream, "%f %f", i_value, q_value);
      if (found == 2) begin
        expected_i[sample_count] = i_value;
        expected_q[sample_count] = q_value;
        sample_count++;
      end
    end
    $fclose(stream);

    if (bit_count < 16 || sample_count != 16 * (bit_count + 1))
      $fatal(1, "reference has %0d bits and %0d samples", bit_count, sample_count);
  endtask

  // ONE RUN FROM RESET
  // Words are read and data is driven on the falling edge. Data is unknown outside the take cycles to
  // show that the generator never samples it there.
  task automatic run(input int cycles);
    int taken = 0;
    real want_i, want_q, error;

    for (int n = 0; n < cycles; n++) begin
      @(negedge clk);
      if (n == 0) rst = 1'b0;

      if (n < LATENCY) begin
        want_i = AMPLITUDE;
        want_q = 0.0;
      end else begin
        want_i = expected_i[n - LATENCY];
        want_q = expected_q[n - LATENCY];
      end

      if ($isunknown({data_take, i_word, q_word}) || data_take != (n % 16 == 15)) begin
        failures++;
      end else begin
        error = (i_word - want_i) < 0 ? want_i - i_word : i_word - want_i;
        if ((q_word - want_q) > error) error = q_word - want_q;
        if ((want_q - q_word) > error) error = want_q - q_word;
        if (error > worst) worst = error;
        if (error > TOLERANCE) begin
          if (failures < 10)
            $display("cycle %0d: I %0d Q %0d, expected %.2f %.2f", n, i_word, q_word, want_i, want_q);
          failures++;
        end
      end
      compared++;

      if (data_take && taken < bit_count) begin
        data = bits[taken];
        taken++;
      end else begin
        data = 1'bx;
      end
    end
  endtask

  // SEQUENCE
  initial begin
    read_reference();
    repeat (3) @(posedge clk);

    run(FIRST_PASS);
    @(negedge clk) rst = 1'b1;
    repeat (2) @(negedge clk);

    run(sample_count + LATENCY);

    if (compared != FIRST_PASS + sample_count + LATENCY)
      $fatal(1, "compared %0d words", compared);
    $display("compared %0d words from %0d bits, largest error %.3f LSB against %.2f", compared, bit_count,
             worst, TOLERANCE);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
