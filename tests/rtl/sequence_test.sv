`timescale 1ns / 1ps

module sequence_test;

  localparam real PERIOD = 4.0;
  localparam real LSB = PERIOD / 8;

  localparam logic [3:0] IDLE       = 4'b1110;
  localparam logic [3:0] RESET_CAPS = 4'b1111;
  localparam logic [3:0] ISOLATE    = 4'b1101;
  localparam logic [3:0] REF_RAMP   = 4'b0101;
  localparam logic [3:0] SWAP       = 4'b1011;
  localparam logic [3:0] SEN_RAMP   = 4'b0011;

  logic rst_n = 1'b0;

  `include "bench_harness.svh"

  // control history, one entry a change, in clock cycles
  wire [3:0] controls = {dis, sel_ref, sel_sen, line_en};
  logic [3:0] history[$];
  int         cycles[$];
  int         cycle = 0;
  real        last_rise;

  always @(posedge clk) begin
    cycle++;
    last_rise = $realtime;
  end

  always @(controls) begin
    check($realtime == last_rise, $sformatf("controls changed to %b at %.3f ns, off the rising edge",
                                            controls, $realtime));
    history.push_back(controls);
    cycles.push_back(cycle);
  end

  task automatic stop_after_release(input real delay, output real release_time);
    @(negedge dis);
    release_time = last_rise;
    #(delay - ($realtime - release_time)) cmp = 1'b1;
    @(posedge dis);
    #6 cmp = 1'b0;
  endtask

  function automatic real error_lsb(input logic [12:0] code, input real delay);
    return ((code + 0.5) * LSB - delay) / LSB;
  endfunction

  // steps of a conversion and their lengths in cycles (0 for a ramp or idle)
  function automatic logic [3:0] expected_step(input int i);
    case (i)
      0: return IDLE;
      1: return RESET_CAPS;
      2: return ISOLATE;
      3: return REF_RAMP;
      4: return SWAP;
      5: return SEN_RAMP;
      default: return IDLE;
    endcase
  endfunction

  function automatic int step_length(input int i);
    case (i)
      1: return 4;
      2: return 1;
      4: return 4;
      6: return 16;
      default: return 0;
    endcase
  endfunction

  task automatic check_order(input string name);
    check(history.size() == 7, $sformatf("%s: %0d control changes, expected 7", name, history.size()));
    for (int i = 0; i < 7 && i < history.size(); i++) begin
      check(history[i] == expected_step(i), $sformatf("%s: step %0d is %b, expected %b",
                                                 name, i, history[i], expected_step(i)));
      if (i + 1 < cycles.size() && step_length(i) > 0)
        check(cycles[i+1] - cycles[i] == step_length(i), $sformatf("%s: step %b lasted %0d cycles, expected %0d",
                                                              name, history[i], cycles[i+1] - cycles[i], step_length(i)));
    end
  endtask

  task automatic clear_history;
    history.delete();
    cycles.delete();
    history.push_back(controls);
    cycles.push_back(cycle);
  endtask

  real ref_release, sen_release, ref_delay, sen_delay;
  int  done_cycle;

  initial begin
    #10 rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // normal conversion
    ref_delay = 301.37;
    sen_delay = 452.81;
    clear_history();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    fork
      begin
        stop_after_release(ref_delay, ref_release);
        stop_after_release(sen_delay, sen_release);
      end
      begin
        // start is ignored while busy
        repeat (40) @(negedge clk);
        start = 1'b1;
        @(negedge clk) start = 1'b0;
      end
    join
    check(!done, "done set before the divide step ended");
    wait (done);
    done_cycle = cycle;
    check_order("conversion");
    check(!err, "err set on a normal conversion");
    check($abs(error_lsb(t_ref, ref_delay)) <= 1.0,
          $sformatf("t_ref %0d for a stop %.2f ns after release (%.2f LSB)", t_ref, ref_delay, error_lsb(t_ref, ref_delay)));
    check($abs(error_lsb(t_sen, sen_delay)) <= 1.0,
          $sformatf("t_sen %0d for a stop %.2f ns after release (%.2f LSB)", t_sen, sen_delay, error_lsb(t_sen, sen_delay)));
    check(ratio == '0, "ratio not zero");

    // done holds until the next start
    repeat (50) @(negedge clk);
    check(done && controls == IDLE && history.size() == 7, "done or idle not held after the conversion");
    clear_history();
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    check(!done && controls == RESET_CAPS, "done not cleared by start");

    // a sensor ramp that never stops, timed out when the count reaches 1023
    stop_after_release(120.3, ref_release);
    wait (done);
    check(err, "err not set by a sensor ramp that never stops");
    check(t_sen == '1, $sformatf("t_sen %0d after a time-out", t_sen));
    check($abs(error_lsb(t_ref, 120.3)) <= 1.0, $sformatf("t_ref %0d before the time-out", t_ref));
    check_order("sensor time-out");
    if (cycles.size() > 6)
      check(cycles[6] - cycles[5] == 1024, $sformatf("sensor ramp timed out after %0d cycles", cycles[6] - cycles[5]));

    // a reference ramp that never stops skips the sensor
    clear_history();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    check(!err, "err not cleared by start");
    wait (done);
    check(err, "err not set by a reference ramp that never stops");
    check(t_ref == '1, $sformatf("t_ref %0d after a time-out", t_ref));
    check(history.size() == 5 && history[3] == REF_RAMP && history[4] == IDLE,
          "reference time-out did not end the conversion");

    $display("sequence_test: %0d checks, %0d failures, %s", checks, failures, failures ? "FAIL" : "PASS");
    $finish;
  end

  initial begin
    #50000;
    $display("FAIL sequence_test did not finish");
    $display("sequence_test: %0d checks, %0d failures, FAIL", checks, failures + 1);
    $finish;
  end

endmodule
