// Reset test of the test-mode logic with bias_ok low and the test pins unknown or floating.

`timescale 1ns / 1ps

module ldo_test_ctrl_reset_tb;

  localparam int SETTLE_NS = 10;

  logic       tm_fb, tm_out, tm_load, fb_done;
  logic       bias_ok = 1'b0;
  wire  [4:0] outputs;   // fb_sel, fb_tap, out_tap, pre_tap, load_on
  logic       levels [4] = '{1'b0, 1'b1, 1'bx, 1'bz};
  string      names [5] = '{"fb_sel", "fb_tap", "out_tap", "pre_tap", "load_on"};
  int         unknown = 0;
  int         cases = 0;

  ldo_test_ctrl dut (
    .tm_fb   (tm_fb),
    .tm_out  (tm_out),
    .tm_load (tm_load),
    .bias_ok (bias_ok),
    .fb_done (fb_done),
    .fb_sel  (outputs[4]),
    .fb_tap  (outputs[3]),
    .out_tap (outputs[2]),
    .pre_tap (outputs[1]),
    .load_on (outputs[0])
  );

  // EVERY PIN AT 0, 1, X AND Z
  initial begin
    foreach (levels[fb])
      foreach (levels[out])
        foreach (levels[load])
          foreach (levels[done]) begin
            tm_fb = levels[fb];
            tm_out = levels[out];
            tm_load = levels[load];
            fb_done = levels[done];
            #SETTLE_NS;
            cases++;
            for (int bit_index = 0; bit_index < 5; bit_index++)
              if (outputs[bit_index] !== 1'b0) begin
                unknown++;
                if (unknown <= 20)
                  $display("not a known 0: %s = %b with tm_fb %b tm_out %b tm_load %b fb_done %b",
                           names[4 - bit_index], outputs[bit_index], tm_fb, tm_out, tm_load, fb_done);
              end
          end

    $display("cases = %0d", cases);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
