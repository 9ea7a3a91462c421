// GFSK baseband generator with a Gaussian pulse table, phase accumulator and sine/cosine table.
module gfsk_tx #(
  parameter int WIDTH     = 10,   // I/Q word width
  parameter int AMPLITUDE = 480   // constant envelope magnitude in LSB
) (
  input  logic                    clk,        // 16 MHz, one I/Q word per cycle
  input  logic                    rst,        // synchronous, active high
  input  logic                    data,       // next bit, taken on a cycle where data_take is high
  output logic                    data_take,  // high for one cycle in sixteen
  output logic signed [WIDTH-1:0] i_word,
  output logic signed [WIDTH-1:0] q_word
);

  localparam int ADDRESS_BITS = 9;          // table entries within one octant, as a power of two
  localparam int ENTRIES = 1 << ADDRESS_BITS;
  localparam real PI = 3.14159265358979323846;

  // GENERATED TABLES
  // Written by tools/gfsk_reference.py --tables from BT and the modulation index. Regenerate them
  // there, because a test compares this block with the script.
  localparam int BIT_STEP = 10486;   // a whole mark, h / 2 cycle

  function automatic logic [13:0] pulse(input logic [1:0] slot, input logic [3:0] sample);
    case ({slot, sample})
      6'd0: return 14'd0;
      6'd1: return 14'd0;
      6'd2: return 14'd0;
      6'd3: return 14'd1;
      6'd4: return 14'd2;
      6'd5: return 14'd4;
      6'd6: return 14'd9;
      6'd7: return 14'd17;
      6'd8: return 14'd32;
      6'd9: return 14'd57;
      6'd10: return 14'd99;
      6'd11: return 14'd163;
      6'd12: return 14'd258;
      6'd13: return 14'd392;
      6'd14: return 14'd574;
      6'd15: return 14'd812;
      6'd16: return 14'd1109;
      6'd17: return 14'd1467;
      6'd18: return 14'd1885;
      6'd19: return 14'd2357;
      6'd20: return 14'd2877;
      6'd21: return 14'd3435;
      6'd22: return 14'd4022;
      6'd23: return 14'd4628;
      6'd24: return 14'd5243;
      6'd25: return 14'd5858;
      6'd26: return 14'd6464;
      6'd27: return 14'd7050;
      6'd28: return 14'd7609;
      6'd29: return 14'd8129;
      6'd30: return 14'd8601;
      6'd31: return 14'd9019;
      6'd32: return 14'd9377;
      6'd33: return 14'd9674;
      6'd34: return 14'd9911;
      6'd35: return 14'd10094;
      6'd36: return 14'd10228;
      6'd37: return 14'd10323;
      6'd38: return 14'd10387;
      6'd39: return 14'd10429;
      6'd40: return 14'd10454;
      6'd41: return 14'd10469;
      6'd42: return 14'd10477;
      6'd43: return 14'd10482;
      6'd44: return 14'd10484;
      6'd45: return 14'd10485;
      6'd46: return 14'd10485;
      6'd47: return 14'd10486;
      default: return 14'd0;
    endcase
  endfunction
  // END OF GENERATED TABLES

  // BIT TIMING
  logic [3:0] sample;                       // sample of the current bit

  assign data_take = (sample == 4'd15);

  // SYMBOL HISTORY
  // Slot 0 holds the next bit, slot 1 the current bit and slot 2 the previous one. A slot that has not been
  // filled since reset adds no phase, so the output stays at zero phase until the first bit arrives.
  logic [2:0]  filled;
  logic [2:0]  marks;
  logic [15:0] accumulator;                 // whole bits that have left the window, 2^-16 cycle

  always_ff @(posedge clk) begin
    if (rst) begin
      sample      <= '0;
      filled      <= '0;
      marks       <= '0;
      accumulator <= '0;
    end else begin
      sample <= sample + 4'd1;
      if (data_take) begin
        filled <= {filled[1:0], 1'b1};
        marks  <= {marks[1:0], data};
        if (filled[2])
          accumulator <= marks[2] ? accumulator + 16'(BIT_STEP) : accumulator - 16'(BIT_STEP);
      end
    end
  end

  // PULSE SHAPING
  logic [15:0] phase;

  always_comb begin
    logic [15:0] term;
    phase = accumulator;
    for (int slot = 0; slot < 3; slot++) begin
      term = 16'(pulse(2'(slot), sample));
      if (filled[slot])
        phase = marks[slot] ? phase + term : phase - term;
    end
  end

  // OCTANT TABLE
  // Entries sit in the middle of their phase step, so the four dropped phase bits round rather than
  // truncate, and an odd octant reads the table backwards by inverting the address.
  logic [WIDTH-2:0] cosine_table [ENTRIES];
  logic [WIDTH-2:0] sine_table [ENTRIES];

  for (genvar entry = 0; entry < ENTRIES; entry++) begin : table_entry
    localparam real ANGLE = (entry + 0.5) * PI / (4.0 * ENTRIES);
    assign cosine_table[entry] = (WIDTH - 1)'($rtoi(AMPLITUDE * $cos(ANGLE) + 0.5));
    assign sine_table[entry] = (WIDTH - 1)'($rtoi(AMPLITUDE * $sin(ANGLE) + 0.5));
  end

  logic [2:0]              octant;
  logic [ADDRESS_BITS-1:0] address;

  assign octant = phase[15:13];
  assign address = octant[0] ? ~phase[12 -: ADDRESS_BITS] : phase[12 -: ADDRESS_BITS];

  // OCTANT TO CIRCLE
  logic                    swap;
  logic [WIDTH-2:0]        i_magnitude, q_magnitude;
  logic signed [WIDTH-1:0] i_next, q_next;

  assign swap = octant[0] ^ octant[1];
  assign i_magnitude = swap ? sine_table[address] : cosine_table[address];
  assign q_magnitude = swap ? cosine_table[address] : sine_table[address];
  assign i_next = (octant[2] ^ octant[1]) ? -$signed({1'b0, i_magnitude}) : $signed({1'b0, i_magnitude});
  assign q_next = octant[2] ? -$signed({1'b0, q_magnitude}) : $signed({1'b0, q_magnitude});

  // OUTPUT WORDS
  always_ff @(posedge clk) begin
    if (rst) begin
      i_word <= WIDTH'(AMPLITUDE);
      q_word <= '0;
    end else begin
      i_word <= i_next;
      q_word <= q_next;
    end
  end

endmodule
