`timescale 1ns/1ns

module sequencer (
    input  logic        ready,
    input  logic        rst_n,
    input  logic        dec,
    input  logic        conversion_id,
    input  logic        trimming,
    input  logic        verifying,
    output logic        id,
    output logic        this_conversion,
    output logic [3:0]  step,
    output logic [10:0] raw,
    output logic [5:0]  trim
);

  logic [3:0]  count;
  logic [10:0] bits;

  // The falling clk edge moves conversion_id away from id, which clears the
  // step and the raw code of the last conversion, so a period without decisions
  // reads as none. The rising edge leaves both standing for the capture.
  assign this_conversion = (id == conversion_id);
  assign step = this_conversion ? count : 4'd0;
  assign raw  = this_conversion ? bits : 11'd0;

  always_ff @(posedge ready or negedge rst_n) begin
    if (!rst_n) begin
      id    <= 1'b0;
      count <= 4'd11;
      bits  <= 11'd0;
    end else if (!this_conversion) begin
      id    <= conversion_id;
      count <= 4'd1;
      bits  <= {dec, 10'd0};
    end else if (count < 4'd11) begin
      count <= count + 4'd1;
      bits[4'd10 - count] <= dec;
    end
  end

  // trim search: six decisions set the code from the top bit down, the
  // next period counts the ones of eleven decisions and steps the code once
  logic [3:0] trim_step;
  logic [3:0] ones;
  logic [3:0] ones_total;

  assign ones_total = ones + {3'd0, dec};

  always_ff @(posedge ready or negedge rst_n) begin
    if (!rst_n) begin
      trim      <= 6'd32;
      trim_step <= 4'd0;
      ones      <= 4'd0;
    end else if (trimming) begin
      if (!this_conversion) begin
        trim      <= {dec, 1'b1, 4'd0};
        trim_step <= 4'd1;
      end else if (trim_step < 4'd6) begin
        trim[3'd5 - trim_step[2:0]] <= dec;
        if (trim_step < 4'd5)
          trim[3'd4 - trim_step[2:0]] <= 1'b1;
        trim_step <= trim_step + 4'd1;
      end
    end else if (verifying) begin
      if (!this_conversion) begin
        ones <= {3'd0, dec};
      end else if (count < 4'd11) begin
        ones <= ones_total;
        if (count == 4'd10 && ones_total >= 4'd9 && trim != 6'd63)
          trim <= trim + 6'd1;
        else if (count == 4'd10 && ones_total <= 4'd2 && trim != 6'd0)
          trim <= trim - 6'd1;
      end
    end
  end

endmodule
