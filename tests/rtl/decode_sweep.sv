`timescale 1ns / 1ps

module decode_sweep;

  localparam real PERIOD = 4.0;
  localparam real LSB = PERIOD / 8;
  localparam real FIRST_PHASE = 0.13;
  localparam real PHASE_STEP = 0.25;
  localparam int  STEPS = 32;
  localparam real REF_BASE = 60.0;
  localparam real SEN_BASE = 100.0;

  logic rst_n = 1'b0;

  `include "bench_harness.svh"

  // dis falls just after the release edge
  real last_rise;

  always @(posedge clk) last_rise = $realtime;

  task automatic stop_after_release(input real delay);
    real release_time;
    @(negedge dis);
    release_time = last_rise;
    #(delay - ($realtime - release_time)) cmp = 1'b1;
    @(posedge dis);
    #5 cmp = 1'b0;
  endtask

  task automatic convert(input real ref_delay, input real sen_delay);
    @(posedge clk) start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    stop_after_release(ref_delay);
    stop_after_release(sen_delay);
    wait (done);
  endtask

  function automatic real error_lsb(input logic [12:0] code, input real delay);
    return ((code + 0.5) * LSB - delay) / LSB;
  endfunction

  // phase sweep
  task automatic sweep(input real tau, input real buffer_delay, inout real worst);
    logic [12:0] last_ref, last_sen;
    real phase, error;

    line.tau = tau;
    line.buffer_delay = buffer_delay;
    for (int i = 0; i < STEPS; i++) begin
      phase = FIRST_PHASE + i * PHASE_STEP;
      convert(REF_BASE + phase, SEN_BASE + phase);
      check(!err, $sformatf("tau %.3f delay %.2f phase %.2f: err set", tau, buffer_delay, phase));

      error = error_lsb(t_ref, REF_BASE + phase);
      if ($abs(error) > $abs(worst)) worst = error;
      check($abs(error) <= 2.0, $sformatf("tau %.3f delay %.2f phase %.2f: t_ref %0d off by %.2f LSB",
                                          tau, buffer_delay, phase, t_ref, error));
      error = error_lsb(t_sen, SEN_BASE + phase);
      if ($abs(error) > $abs(worst)) worst = error;
      check($abs(error) <= 2.0, $sformatf("tau %.3f delay %.2f phase %.2f: t_sen %0d off by %.2f LSB",
                                          tau, buffer_delay, phase, t_sen, error));

      if (i > 0) begin
        check(t_ref == last_ref || t_ref == last_ref + 1, $sformatf("tau %.3f delay %.2f phase %.2f: t_ref %0d after %0d",
                                               tau, buffer_delay, phase, t_ref, last_ref));
        check(t_sen == last_sen || t_sen == last_sen + 1, $sformatf("tau %.3f delay %.2f phase %.2f: t_sen %0d after %0d",
                                               tau, buffer_delay, phase, t_sen, last_sen));
      end
      last_ref = t_ref;
      last_sen = t_sen;
    end
  endtask

  // single bubbles next to the newest edge, inner taps only
  task automatic bubbles(input real tau);
    logic [8:1] corrected;
    logic [12:0] clean;
    int edge_at, flipped, shift;
    real phase;

    line.tau = tau;
    line.buffer_delay = 0.1;
    for (int i = 0; i < STEPS / 2; i++) begin
      phase = FIRST_PHASE + i * PHASE_STEP;
      line.flip = '0;
      convert(REF_BASE + phase, SEN_BASE + phase);
      clean = t_ref;
      corrected = tap_q ^ 8'b0101_0101;
      edge_at = 0;
      for (int k = 7; k >= 1; k--)
        if (corrected[k] != corrected[k+1]) edge_at = k;
      for (int side = 0; side < 2; side++) begin
        flipped = side ? edge_at + 2 : edge_at - 1;
        if (edge_at == 0 || flipped < 2 || flipped > 7) continue;
        line.flip = 8'(1) << (flipped - 1);
        convert(REF_BASE + phase, SEN_BASE + phase);
        shift = int'(t_ref) - int'(clean);
        check(shift >= -1 && shift <= 1, $sformatf("tau %.3f phase %.2f: bubble on tap %0d moves t_ref by %0d",
                                                   tau, phase, flipped, shift));
      end
    end
    line.flip = '0;
  endtask

  real worst;

  initial begin
    #10 rst_n = 1'b1;
    for (int j = 0; j < 3; j++) begin
      real tau;
      tau = j == 0 ? 0.425 : j == 1 ? 0.5 : 0.575;
      worst = 0.0;
      sweep(tau, 0.05, worst);
      sweep(tau, 0.15, worst);
      $display("tau %.0f ps: worst error %.2f LSB", tau * 1000, worst);
    end
    bubbles(0.425);
    bubbles(0.5);
    $display("decode_sweep: %0d checks, %0d failures, %s", checks, failures, failures ? "FAIL" : "PASS");
    $finish;
  end

  initial begin
    #200000;
    $display("FAIL decode_sweep did not finish");
    $display("decode_sweep: %0d checks, %0d failures, FAIL", checks, failures + 1);
    $finish;
  end

endmodule
