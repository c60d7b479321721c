`timescale 1ns / 1ps

module reset_test;

  localparam real PERIOD = 4.0;

  logic rst_n;

  `include "bench_harness.svh"

  wire [50:0] outputs = {dis, sel_ref, sel_sen, line_en, t_ref, t_sen, ratio, done, err};

  int unknowns = 0;

  task automatic check_known(input string when);
    if ($isunknown(outputs)) unknowns++;
    check(!$isunknown(outputs), $sformatf("%s: unknown output %b", when, outputs));
  endtask

  task automatic check_idle(input string when);
    check({dis, sel_ref, sel_sen, line_en} == 4'b1110,
          $sformatf("%s: controls %b, not idle", when, {dis, sel_ref, sel_sen, line_en}));
    check(!done && !err, $sformatf("%s: done %b err %b", when, done, err));
  endtask

  initial begin
    // power-up reset, before and after the first clock edges
    #0.5 rst_n = 1'b0;
    #0.5 check_known("reset, no clock edge yet");
    check_idle("reset, no clock edge yet");
    repeat (3) @(negedge clk) check_known("reset, clock running");
    check(t_ref == '0 && t_sen == '0 && ratio == '0, "reset: codes not cleared");

    // release and idle
    @(negedge clk) rst_n = 1'b1;
    repeat (20) @(negedge clk) check_known("idle after release");
    check_idle("idle after release");

    // assert in the middle of a ramp, away from any clock edge
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait (!dis);
    repeat (10) @(posedge clk);
    #1.3 rst_n = 1'b0;
    #0.1 check_known("asynchronous reset in a ramp");
    check_idle("asynchronous reset in a ramp");
    repeat (3) @(negedge clk) check_known("held in reset");
    @(negedge clk) rst_n = 1'b1;
    repeat (10) @(negedge clk) check_known("idle after second release");
    check_idle("idle after second release");

    $display("reset_test: %0d samples with an unknown output", unknowns);
    $display("reset_test: %0d checks, %0d failures, %s", checks, failures, failures ? "FAIL" : "PASS");
    $finish;
  end

  initial begin
    #200000;
    $display("FAIL reset_test did not finish");
    $display("reset_test: %0d checks, %0d failures, FAIL", checks, failures + 1);
    $finish;
  end

endmodule
