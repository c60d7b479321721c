`timescale 1ns / 1ps

module tap_encoder (
  input  logic [7:0] tap_q,
  output logic [2:0] code,
  output logic       tap2
);

  logic [8:1] raw;
  logic [8:1] taps;
  logic       low_run;

  // odd stages invert
  assign raw = tap_q ^ 8'b0101_0101;

  // three-tap majority removes a single bubble
  always_comb begin
    taps = raw;
    for (int k = 2; k <= 7; k++)
      taps[k] = (raw[k-1] & raw[k]) | (raw[k] & raw[k+1]) | (raw[k-1] & raw[k+1]);
  end

  assign tap2    = taps[2];
  assign low_run = taps[4:1] == 4'b0000;

  // newest rising edge
  // A low run over taps 1 to 4 means the falling edge is half a period old, so
  // the next rising edge has entered the line ahead of tap 1 and the code is 0.
  always_comb begin
    code = 3'd7;
    if (low_run)
      code = 3'd0;
    else
      for (int k = 7; k >= 1; k--)
        if (taps[k] && !taps[k+1]) code = 3'(k);
  end

endmodule
