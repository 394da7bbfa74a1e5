// Reset test of roltrim_ctrl with the drivers' registers. The logic bench runs it on the RTL and
// on the synthesised netlist with the kit's sky130_fd_sc_hd cell models.

module roltrim_reset_tb;
  timeunit 1ps; timeprecision 1ps;
  import roltrim_model::*;

  localparam realtime T = CLOCK_PS;
  localparam int RESET_CLOCKS = 16;
  localparam int OUTPUTS = 11;

  // Every input starts unknown. The clock starts after a quarter clock, rst_n goes low with
  // it, run becomes known halfway through the reset, and the SR latch's out, and so dec, stays
  // unknown until rst_n rises.
  logic clk = 1'bx, rst_n = 1'bx, run = 1'bx;
  logic hold_wrong = 1'b1, wrong_value = 1'bx;
  logic out, dec, sel_cal, cal, ready, preset, charge, up_f, park_f, share_f, up_c, park_c, share_c;
  logic rsel, rpre, rchg, rupf, rparkf, rshf, rupc, rparkc, rshc;
  real inp = 0.9, inn = 0.9, vcal = 0.9, offset = 20e-3, hold;

  roltrim_ctrl dut (.*);
  roltrim_retime_model drivers (.clk, .sel_cal, .preset, .charge, .up_f, .park_f, .share_f, .up_c, .park_c,
                                .share_c, .out, .rsel, .rpre, .rchg, .rupf, .rparkf, .rshf, .rupc, .rparkc,
                                .rshc, .dec);
  roltrim_memory_model memory (.preset(rpre), .up_f(rupf), .park_f(rparkf), .share_f(rshf), .up_c(rupc),
                               .park_c(rparkc), .share_c(rshc), .hold);
  roltrim_comparator_model comparator (.clk, .sel_cal(rsel), .hold_wrong, .wrong_value, .inp, .inn, .vcal,
                                       .offset, .hold, .out);

  string NAME [OUTPUTS] = '{"sel_cal", "cal", "ready", "preset", "charge", "up_f", "park_f", "share_f",
                             "up_c", "park_c", "share_c"};
  bit unknown [OUTPUTS];
  realtime first [OUTPUTS];
  int samples = 0;

  wire [OUTPUTS-1:0] outputs = {share_c, park_c, up_c, share_f, park_f, up_f, charge, preset, ready, cal, sel_cal};

  initial begin
    #(T / 4);
    clk = 1'b0;
    rst_n = 1'b0;
    forever #(T / 2) clk = !clk;
  end

  initial begin
    #(T / 4 + RESET_CLOCKS * T / 2);
    run = 1'b1;
  end

  function automatic void sample();
    samples++;
    for (int i = 0; i < OUTPUTS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown[i]) begin
        unknown[i] = 1;
        first[i] = $realtime;
      end
  endfunction

  // Sampled 0.5 ns either side of every clock edge, from the end of the 16 reset clocks to the
  // end of the run
  initial begin
    #(T / 4 + RESET_CLOCKS * T - T / 8);
    forever begin
      sample();
      #(T / 4);
    end
  end

  // After the reset, a start-up search, run low and high again in the background, and a
  // second reset of 16 clocks
  initial begin : steps
    int count;
    #(T / 4 + RESET_CLOCKS * T);
    rst_n = 1'b1;
    hold_wrong = 1'b0;
    #(1600 * T + T / 3);
    run = 1'b0;
    #(40 * T);
    run = 1'b1;
    #(200 * T);
    rst_n = 1'b0;
    #(RESET_CLOCKS * T);
    rst_n = 1'b1;
    #(700 * T);

    count = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i]) begin
        count++;
        $display("unknown output %0s, first at %0.3f us", NAME[i], first[i] / 1.0e6);
      end
    $display("samples = %0d", samples);
    $display("search %0s", ready === 1'b1 ? "ended" : "did not end");
    $display("unknown_outputs = %0d", count);
    $finish;
  end
endmodule
