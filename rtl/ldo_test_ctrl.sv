// Test-mode decode for the regulator's analog test bus.

module ldo_test_ctrl (
  input  logic tm_fb,
  input  logic tm_out,
  input  logic tm_load,
  input  logic bias_ok,
  input  logic fb_done,   // feedback tap delay in the test block has run out
  output logic fb_sel,
  output logic fb_tap,
  output logic out_tap,
  output logic pre_tap,
  output logic load_on
);

  // TAP SELECT
  // Code 11 selects neither tap, so vfb is never joined to vout on the bus.
  assign fb_sel  = tm_fb & ~tm_out & bias_ok;
  assign fb_tap  = fb_sel & fb_done;
  assign out_tap = tm_out & ~tm_fb & bias_ok;

  // BUS PRECHARGE
  assign pre_tap = tm_fb & bias_ok & ~fb_tap;

  // LOAD ENABLE
  assign load_on = tm_load & bias_ok;

endmodule
