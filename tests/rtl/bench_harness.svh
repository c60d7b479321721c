  logic clk = 1'b0;
  logic start = 1'b0;
  logic cmp = 1'b0;
  logic [7:0] tap_q;
  logic dis, sel_ref, sel_sen, line_en, done, err;
  logic [12:0] t_ref, t_sen;
  logic [15:0] ratio;

  period_cap_ctrl dut (.*);
  line_model line (.clk(clk), .line_en(line_en), .stop(cmp), .tap_q(tap_q));

  always #(PERIOD / 2) clk = ~clk;

  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask
