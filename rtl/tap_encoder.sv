`timescale 1ns / 1ps

module tap_encoder (
  input  logic [7:0] tap_q,
  output logic [2:0] code,
  output logic       tap2
);

  logic [8:1] raw;
  logic [8:1] taps;
  logic       newest_high;

  // odd stages invert
  assign raw = tap_q ^ 8'b0101_0101;

  // three-tap majority removes a single bubble
  always_comb begin
    taps = raw;
    for (int k = 2; k <= 7; k++)
      taps[k] = (raw[k-1] & raw[k]) | (raw[k] & raw[k+1]) | (raw[k-1] & raw[k+1]);
  end

  assign tap2        = taps[2];
  assign newest_high = taps[1];

  // newest edge of either kind
  // Rising edges give codes 0 to 3 and falling edges 4 to 7, so the bin weights restart every
  // half period and an untrimmed tau spreads its error over four bins, not eight. A run of four
  // equal taps means the next edge has entered the line ahead of tap 1.
  always_comb begin
    int position;
    position = 4;
    for (int k = 3; k >= 1; k--)
      if (taps[k] != taps[k+1]) position = k;
    if (newest_high)
      code = position >= 4 ? 3'd4 : 3'(position);
    else
      code = position >= 4 ? 3'd0 : 3'(4 + position);
  end

endmodule
