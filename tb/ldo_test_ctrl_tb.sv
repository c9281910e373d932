// Mode-table testbench of the test-mode logic over every code and every change between codes.

`timescale 1ns / 1ps

module ldo_test_ctrl_tb;

  localparam int CODES = 32;
  localparam int SETTLE_NS = 10;

  logic [4:0] code;   // tm_fb, tm_out, tm_load, bias_ok, fb_done
  logic [4:0] expected [CODES];   // fb_sel, fb_tap, out_tap, pre_tap, load_on
  wire  [4:0] outputs;
  string      table_file;
  string      names [5] = '{"fb_sel", "fb_tap", "out_tap", "pre_tap", "load_on"};
  int         failures = 0;
  int         checks = 0;

  ldo_test_ctrl dut (
    .tm_fb   (code[4]),
    .tm_out  (code[3]),
    .tm_load (code[2]),
    .bias_ok (code[1]),
    .fb_done (code[0]),
    .fb_sel  (outputs[4]),
    .fb_tap  (outputs[3]),
    .out_tap (outputs[2]),
    .pre_tap (outputs[1]),
    .load_on (outputs[0])
  );

  task automatic apply(input logic [4:0] next, input logic [4:0] previous);
    code = next;
    #SETTLE_NS;
    checks++;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      if (outputs[bit_index] !== expected[next][bit_index]) begin
        failures++;
        if (failures <= 20)
          $display("mismatch: %s = %b, want %b, code %05b from %05b",
                   names[4 - bit_index], outputs[bit_index], expected[next][bit_index], next, previous);
      end
    end
  endtask

  // TABLE
  initial begin
    if (!$value$plusargs("table=%s", table_file))
      $fatal(1, "no +table=FILE given");
    foreach (expected[index])
      expected[index] = 'x;
    $readmemb(table_file, expected);
    foreach (expected[index])
      if ($isunknown(expected[index]))
        $fatal(1, "table %s has no entry for code %05b", table_file, index[4:0]);

    // EVERY CODE AND EVERY CHANGE
    code = 'x;
    for (int from = 0; from < CODES; from++)
      for (int to = 0; to < CODES; to++)
        if (to != from) begin
          apply(from[4:0], code);
          apply(to[4:0], from[4:0]);
        end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
