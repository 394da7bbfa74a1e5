// Preset and charge of roltrim_ctrl around reset. Prints one line per falling edge of preset or
// charge and per first step, each with the number of falling clock edges since rst_n rose, and
// a line for every clock where preset or charge is low while rst_n is.
module ctrl_preset_tb;
  timeunit 1ps; timeprecision 1ps;
  parameter int PRESET = 448;
  parameter int CHARGE = 224;
  logic clk = 0, rst_n = 1'bx, run = 1, dec = 1;
  logic sel_cal, cal, ready, preset, charge, up_f, park_f, share_f, up_c, park_c, share_c;
  int edges = 0;

  roltrim_ctrl #(.PRESET_CLOCKS(PRESET), .CHARGE_CLOCKS(CHARGE)) dut (.*);

  always #2000 clk = !clk;
  always @(negedge clk) edges++;

  always @(negedge preset) if (rst_n) $display("preset_low %0d", edges);
  always @(negedge charge) if (rst_n) $display("charge_low %0d", edges);
  always @(posedge share_c) $display("coarse_share %0d", edges);
  always @(posedge clk) if (rst_n === 1'b0 && (preset !== 1'b1 || charge !== 1'b1)) $display("reset_open %0d", edges);

  // power-up, then two reset pulses of 16 clocks, the second while the search runs
  initial begin
    #1 rst_n = 0;
    #62999 rst_n = 1; edges = 0;
    #((PRESET + 40) * 4000) rst_n = 0;
    #1000 if (preset !== 1'b1 || charge !== 1'b1) $display("reset_open_async");
    #63000 rst_n = 1; edges = 0;
    $display("second_reset");
    #((PRESET + 40) * 4000) $finish;
  end
endmodule
