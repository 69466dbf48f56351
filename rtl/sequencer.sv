`timescale 1ns/1ns

// The flow maps the gate to the library's integrated clock gate, whose latch
// holds enable while clock is high, so enable may change while clock is high.
// The cell is on the platform's don't-use list, which keeps synthesis from
// choosing it but keeps an instance. Simulation uses the same latch and AND.
module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (.CLK(clock), .GATE(enable), .GCLK(gated));
`else
  logic enable_held;

  always_latch
    if (!clock)
      enable_held = enable;

  assign gated = clock && enable_held;
`endif

endmodule

module sequencer (
    input  logic        ready,
    input  logic        rst_n,
    input  logic        dec,
    input  logic        conversion_id,
    input  logic        trimming,
    input  logic        verifying,
    output logic        id,
    output logic        this_conversion,
    output logic [10:0] decided,
    output logic [10:0] raw,
    output logic [10:0] bit_ready,
    output logic [5:0]  trim
);

  logic [3:0]  count;
  logic [10:0] bits;

  // Count runs through a code that changes one bit a decision, and two from the
  // eleventh to the first, so that the decoders behind it switch about half
  // as often as with a binary count.
  function automatic logic [3:0] code(int decisions);
    case (decisions)
      1:       return 4'b0011;
      2:       return 4'b0010;
      3:       return 4'b0110;
      4:       return 4'b0111;
      5:       return 4'b0101;
      6:       return 4'b0100;
      7:       return 4'b1100;
      8:       return 4'b1101;
      9:       return 4'b1111;
      10:      return 4'b1110;
      default: return 4'b1010;
    endcase
  endfunction

  // The falling clk edge moves conversion_id away from id, which clears the
  // decided bits and the raw code of the last conversion, so a period without
  // decisions reads as none. The rising edge leaves both standing for the capture.
  assign this_conversion = (id == conversion_id);

  // the top n bits, once count has reached the code of n decisions
  function automatic logic [10:0] decided_by(logic [3:0] value);
    case (value)
      4'b0011: return 11'b10000000000;
      4'b0010: return 11'b11000000000;
      4'b0110: return 11'b11100000000;
      4'b0111: return 11'b11110000000;
      4'b0101: return 11'b11111000000;
      4'b0100: return 11'b11111100000;
      4'b1100: return 11'b11111110000;
      4'b1101: return 11'b11111111000;
      4'b1111: return 11'b11111111100;
      4'b1110: return 11'b11111111110;
      4'b1010: return 11'b11111111111;
      default: return 11'b00000000000;
    endcase
  endfunction

  // The bits of the last conversion are masked rather than cleared at the first
  // decision, so that each bit's register is clocked only at its own decision.
  // A table rather than a loop over the codes, which made the model run three times slower in Icarus.
  assign decided = this_conversion ? decided_by(count) : 11'd0;

  assign raw = bits & decided;

  always_ff @(posedge ready or negedge rst_n) begin
    if (!rst_n)
      count <= code(11);
    else if (!this_conversion)
      count <= code(1);
    else
      for (int n = 1; n < 11; n++)
        if (count == code(n))
          count <= code(n + 1);
  end

  // Each register on ready costs its clock power at every decision, so every
  // bit takes its own gated ready, which rises only at the decision that sets
  // it. The connects and the stop in control share these clocks.
  for (genvar k = 0; k < 11; k++) begin : decision
    logic enable;
    logic value;

    assign enable = (k == 10) ? !this_conversion : this_conversion && count == code(10 - k);

    clock_gate gate (.clock(ready), .enable(enable), .gated(bit_ready[k]));

    always_ff @(posedge bit_ready[k] or negedge rst_n) begin
      if (!rst_n)
        value <= 1'b0;
      else
        value <= dec;
    end

    assign bits[k] = value;
  end

  // a new conversion at the first decision
  always_ff @(posedge bit_ready[10] or negedge rst_n) begin
    if (!rst_n)
      id <= 1'b0;
    else
      id <= conversion_id;
  end

  // trim search: six decisions set the code from the top bit down, the
  // next period counts the ones of eleven decisions and steps the code once
  logic [3:0] trim_step;
  logic [3:0] ones;

  // The ones of the first ten decisions are counted from bits rather than kept
  // in a register, since every register on ready costs its clock power. The
  // verify mode is entered only after a full conversion, so both count the same.
  always_comb begin
    ones = 4'd0;
    for (int k = 1; k <= 10; k++)
      ones = ones + {3'd0, bits[k]};
  end

  // dec settles only about a nanosecond before ready, so the next trim is formed
  // for both values of the decision and dec only selects. keep holds the two
  // apart in synthesis, which would otherwise put dec deep into the trim logic.
  (* keep *) logic [5:0] trim_if_one;
  (* keep *) logic [5:0] trim_if_zero;
  logic [5:0] trim_bit;
  logic [5:0] trim_next_bit;
  logic       verify_step;

  // the ready of the eleventh decision of a verify period
  assign verify_step = verifying && decided[1] && !decided[0];

  // the bit that this search decision sets, and the one it tries next
  assign trim_bit      = 6'b100000 >> trim_step[2:0];
  assign trim_next_bit = (trim_step < 4'd5) ? 6'b010000 >> trim_step[2:0] : 6'd0;

  always_comb begin
    trim_if_one  = trim;
    trim_if_zero = trim;
    if (trimming) begin
      if (!this_conversion) begin
        trim_if_one  = 6'b110000;
        trim_if_zero = 6'b010000;
      end else if (trim_step < 4'd6) begin
        trim_if_one  = trim | trim_bit | trim_next_bit;
        trim_if_zero = (trim & ~trim_bit) | trim_next_bit;
      end
    end else if (verify_step) begin
      // nine or more ones of eleven step the trim up, two or fewer down
      if (ones >= 4'd8 && trim != 6'd63)
        trim_if_one = trim + 6'd1;
      else if (ones <= 4'd1 && trim != 6'd0)
        trim_if_one = trim - 6'd1;
      if (ones >= 4'd9 && trim != 6'd63)
        trim_if_zero = trim + 6'd1;
      else if (ones <= 4'd2 && trim != 6'd0)
        trim_if_zero = trim - 6'd1;
    end
  end

  // trim registers only in the trim and verify modes
  logic trim_ready;

  clock_gate trim_gate (.clock(ready), .enable(trimming || verifying), .gated(trim_ready));

  always_ff @(posedge trim_ready or negedge rst_n) begin
    if (!rst_n) begin
      trim      <= 6'd32;
      trim_step <= 4'd0;
    end else begin
      trim <= dec ? trim_if_one : trim_if_zero;
      if (trimming) begin
        if (!this_conversion)
          trim_step <= 4'd1;
        else if (trim_step < 4'd6)
          trim_step <= trim_step + 4'd1;
      end
    end
  end

endmodule
