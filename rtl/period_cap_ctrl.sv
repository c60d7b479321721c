`timescale 1ns / 1ps

module period_cap_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cmp,
  input  logic [7:0]  tap_q,
  output logic        dis,
  output logic        sel_ref,
  output logic        sel_sen,
  output logic        line_en,
  output logic [12:0] t_ref,
  output logic [12:0] t_sen,
  output logic [15:0] ratio,
  output logic        done,
  output logic        err
);

  // sequencer states are the analog controls {dis, sel_ref, sel_sen, line_en}
  localparam logic [3:0] IDLE       = 4'b1110;
  localparam logic [3:0] RESET_CAPS = 4'b1111;
  localparam logic [3:0] ISOLATE    = 4'b1101;
  localparam logic [3:0] REF_RAMP   = 4'b0101;
  localparam logic [3:0] SWAP       = 4'b1011;
  localparam logic [3:0] SEN_RAMP   = 4'b0011;

  logic [3:0] state, next_state;
  logic [2:0] prescaler;
  logic [6:0] upper;
  logic [1:0] rise_sync, fall_sync;
  logic       dividing;

  logic [2:0] fine;
  logic       tap2;
  logic [9:0] count, periods;
  logic [12:0] measured;
  logic in_ramp, stop_seen, capture, timeout, restart;
  logic begin_conversion, to_divide, divide_done;
  logic count_clk, ref_clk, sen_clk, status_clk;

  assign {dis, sel_ref, sel_sen, line_en} = state;
  assign ratio = '0;

  // stop synchronisers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rise_sync <= '0;
    else        rise_sync <= {rise_sync[0], cmp};

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) fall_sync <= '0;
    else        fall_sync <= {fall_sync[0], cmp};

  // fine code and count
  // The paths from tap_q and cmp are timing exceptions: tap_q settles at the
  // stop, at least one period before the capture edge, and cmp only enters the
  // synchronisers.
  tap_encoder encoder (.tap_q(tap_q), .code(fine), .tap2(tap2));

  assign count     = {upper, prescaler};
  assign in_ramp   = state == REF_RAMP || state == SEN_RAMP;
  assign stop_seen = tap2 ? rise_sync[1] : fall_sync[1];

  // Stops in the first eight cycles of a ramp are ignored, so that a comparator
  // still recovering from the previous ramp cannot end the next one.
  assign capture = in_ramp && upper != '0 && stop_seen;
  assign timeout = in_ramp && !capture && count == 10'd1023;

  // Tap 2 high puts the stop at least 2 tau after the rising edge, where the
  // rising-edge synchroniser is safe and sees it two edges late. Otherwise the
  // falling-edge synchroniser is used, one edge late, or two when the stop came
  // in the second half of the period (fine code 4 or more).
  assign periods  = count - (tap2 ? 10'd2 : 10'd1 + 10'(fine[2]));
  assign measured = timeout ? '1 : {periods, fine};

  // sequencer
  assign begin_conversion = state == IDLE && !dividing && start;
  assign to_divide   = (state == REF_RAMP && timeout) || (state == SEN_RAMP && (capture || timeout));
  assign divide_done = dividing && upper[0] && prescaler == 3'd7;

  always_comb begin
    next_state = state;
    restart    = 1'b0;
    case (state)
      IDLE:       if (begin_conversion) begin next_state = RESET_CAPS; restart = 1'b1; end
      RESET_CAPS: if (prescaler == 3'd3) next_state = ISOLATE;
      ISOLATE:    begin next_state = REF_RAMP; restart = 1'b1; end
      REF_RAMP:   if (capture) begin next_state = SWAP; restart = 1'b1; end
                  else if (timeout) begin next_state = IDLE; restart = 1'b1; end
      SWAP:       if (prescaler == 3'd3) begin next_state = SEN_RAMP; restart = 1'b1; end
      SEN_RAMP:   if (to_divide) begin next_state = IDLE; restart = 1'b1; end
      default:    next_state = IDLE;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      prescaler <= '0;
    end else begin
      state     <= next_state;
      prescaler <= restart ? '0 : prescaler + 3'd1;
    end

  // upper count, also the second half of the divide step timer
  clock_gate count_gate (
    .clk(clk), .gated_clk(count_clk),
    .enable(restart || ((in_ramp || dividing) && prescaler == 3'd7))
  );

  always_ff @(posedge count_clk or negedge rst_n)
    if (!rst_n) upper <= '0;
    else        upper <= restart ? '0 : upper + 7'd1;

  // captured codes
  clock_gate ref_gate (
    .clk(clk), .gated_clk(ref_clk),
    .enable(state == REF_RAMP && (capture || timeout))
  );

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) t_ref <= '0;
    else        t_ref <= measured;

  clock_gate sen_gate (
    .clk(clk), .gated_clk(sen_clk),
    .enable(state == SEN_RAMP && to_divide)
  );

  always_ff @(posedge sen_clk or negedge rst_n)
    if (!rst_n) t_sen <= '0;
    else        t_sen <= measured;

  // divide step and flags
  clock_gate status_gate (
    .clk(clk), .gated_clk(status_clk),
    .enable(begin_conversion || to_divide || divide_done)
  );

  always_ff @(posedge status_clk or negedge rst_n)
    if (!rst_n) begin
      dividing <= 1'b0;
      done     <= 1'b0;
      err      <= 1'b0;
    end else begin
      dividing <= to_divide;
      done     <= divide_done;
      err      <= timeout || (err && divide_done);
    end

endmodule
