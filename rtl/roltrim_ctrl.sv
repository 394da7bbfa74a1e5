// Roltrim controller. After a counted preset of the hold to vmid, with the vmid charging branch
// on for its first part, it searches with S on vcal, first with the coarse capacitor until the
// decision reverses and then with the fine one, and raises ready. In the background one
// evaluation in sixteen is a calibration decision, followed by one fine step against its sign.
// The drivers register every control again at the falling edge after it leaves, so the controls
// lead the switches by one clock, a step takes five clocks, and the conditions on the switches
// are read from mirrors of those registers. All flops but the Gray-coded slot counter run on
// two gated clocks (gs until ready, gb around each calibration slot).
module roltrim_ctrl (
  input  logic clk, rst_n, run, dec,
  output logic sel_cal, cal, ready, preset, charge,
  output logic up_f, park_f, share_f, up_c, park_c, share_c
);
  timeunit 1ps; timeprecision 1ps;

  // Preset length in falling clock edges after rst_n rises, with the charging branch on for
  // the first CHARGE_CLOCKS of them. The charging part is sized at slow from power-up, where
  // the hold charges slowest through the preset switch, and the rest for the step that
  // mismatch leaves at vmid when the branch turns off.
  parameter int PRESET_CLOCKS = 448;
  parameter int CHARGE_CLOCKS = 224;
  localparam int WAIT_BITS = $clog2(PRESET_CLOCKS + 1);

  // The falling edge that ends the calibration evaluation sees slot == CAL.
  localparam logic [3:0] CAL = 4'd15;
  localparam logic [7:0] MAX_C = 8'd128, MAX_F = 8'd48;
  function automatic logic [3:0] gray(logic [3:0] b); return b ^ (b >> 1); endfunction
  function automatic logic [3:0] bin(logic [3:0] g); return {g[3], g[3]^g[2], ^g[3:1], ^g}; endfunction
  function automatic logic at(logic [3:0] slot, int d); return slot == gray(CAL + 4'(d)); endfunction

  logic [3:0] slot;                         // Gray code: one bit toggles per clock
  logic [7:0] cnt;
  logic [WAIT_BITS-1:0] wait_count;
  logic fine, lastdir, sg, dq, first, coarse, gs, gb;
  logic r1, r2, r3, r4;
  logic sel_m, pre_m, park_fm, park_cm, a, b, h2, pre_a;

  // Free-running slot counter: the only flops on the ungated clock.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) slot <= '0;
    else slot <= gray(bin(slot) + 4'd1);

  // A gate passes the falling edge that sees slot s if win(s), because its enable is taken
  // while clk is low before that edge's clock pulse, when slot already holds s. gb covers the
  // slot from S's control at at(-3) to the fine capacitor's park mirror at at(5).
  wire win = at(slot, -3) || at(slot, -2) || at(slot, -1) || at(slot, 0) || at(slot, 1)
             || at(slot, 2) || at(slot, 3) || at(slot, 4) || at(slot, 5);
  roltrim_icg icg_s (.clk, .en(!r4), .gclk(gs));
  roltrim_icg icg_b (.clk, .en(!r4 || win), .gclk(gb));

  // ready delayed by four rising edges keeps the gates open until the last start-up step is
  // parked at the switches and the S mirrors and cal have followed ready. cal falls four
  // falling edges after ready rises, one edge later than before the drivers' registers.
  always_ff @(posedge gs or negedge rst_n)
    if (!rst_n) {r1, r2, r3, r4} <= '0;
    else {r1, r2, r3, r4} <= {ready, r1, r2, r3};

  // Mirrors of the drivers' registers, with the same D. At a falling edge dec holds the
  // decision of the evaluation before the last one; S was on vcal for it if a, for the one
  // before if b and two before if h2, and the preset switch was open when it began if !pre_a.
  always_ff @(negedge gb or negedge rst_n)
    if (!rst_n) {sel_m, a, b, park_fm} <= 4'b0001;
    else {sel_m, a, b, park_fm} <= {sel_cal, sel_m, a, park_f};

  always_ff @(negedge gs or negedge rst_n)
    if (!rst_n) {pre_m, pre_a, h2, park_cm} <= 4'b1101;
    else {pre_m, pre_a, h2, park_cm} <= {preset, pre_m, b, park_c};

  // A decision counts if S was on vcal for the evaluation that made it and the one before,
  // both capacitors were parked at the switches from the falling edge after it began (so the
  // last share ended before it began), and run is high. In start-up one more clock on vcal is
  // required (h2), which discards the first decision after release, and the controller's own
  // park levels must be high too, because the mirrors see a launch only one edge later and the
  // search would launch again at the edge after it. Only the step launch uses dec (inside
  // roltrim_step, with run). The search state is updated a clock after the launch, from the
  // registered decision dq.
  wire ok_s = !ready && !pre_a && h2 && a && b && park_f && park_c && park_fm && park_cm;
  wire go_b = ready && at(slot, 1) && a && b && park_fm && park_cm;
  wire rev_q = dq != lastdir;
  wire to_fine = !fine && ((cnt != 0 && rev_q) || cnt == MAX_C);

  // Counted preset, then the start-up search.
  always_ff @(negedge gs or negedge rst_n)
    if (!rst_n) begin
      preset <= 1'b1; charge <= 1'b1; wait_count <= '0;
      ready <= 1'b0; fine <= 1'b0; lastdir <= 1'b0; cnt <= '0;
      sg <= 1'b0; dq <= 1'b0;
    end else begin
      if (preset) wait_count <= wait_count + 1'b1;
      if (wait_count == CHARGE_CLOCKS - 1) charge <= 1'b0;
      if (wait_count == PRESET_CLOCKS - 1) {preset, charge} <= 2'b00;
      sg <= run && ok_s;                     // a start-up step launches now
      dq <= dec;
      if (sg) begin                          // the decision of the last launch counted
        lastdir <= dq;
        fine <= fine || to_fine;
        cnt <= to_fine ? 8'd1 : cnt + 8'd1;
        ready <= fine && (rev_q || cnt == MAX_F - 8'd1);
      end
    end

  // Decodes of the step count for the launch: no step yet, and a coarse step unless the
  // search has reversed. They are taken an edge after the count moves, which is four edges
  // before the next launch at the earliest, because they cross from gs, whose clock tree is
  // the later, to the fine sequencer on gb.
  always_ff @(negedge gs or negedge rst_n)
    if (!rst_n) {first, coarse} <= 2'b11;
    else {first, coarse} <= {cnt == 0, !fine && cnt != MAX_C};

  // S control. While rst_n is low sel_cal follows run (asynchronous load).
  roltrim_aff sc (.clk(gb), .rst_n, .ld(run), .q(sel_cal),
                  .d(run && (!ready || at(slot, -3) || at(slot, -2))));

  // cal flags the decisions of the evaluations that began with S on vcal, and the first one
  // after S returns to inp, because S's switching charge is still on a gate fed from 2 kOhm
  // when it begins.
  always_ff @(negedge gb or negedge rst_n)
    if (!rst_n) cal <= 1'b0;
    else cal <= sel_m || a;

  // Launch conditions for dec = 1 and dec = 0: in start-up the coarse
  // capacitor steps while dec == lastdir (or on the first step), else the fine.
  roltrim_step st_c (.gclk(gs), .rst_n, .run, .dec,
                     .g1(ok_s && coarse && (first || lastdir)),
                     .g0(ok_s && coarse && (first || !lastdir)),
                     .up(up_c), .park(park_c), .share(share_c));
  roltrim_step st_f (.gclk(gb), .rst_n, .run, .dec,
                     .g1(go_b || (ok_s && !(coarse && (first || lastdir)))),
                     .g0(go_b || (ok_s && !(coarse && (first || !lastdir)))),
                     .up(up_f), .park(park_f), .share(share_f));
endmodule

// Step sequencer of one injection capacitor, on a gated copy of clk. A step launches at a
// falling edge if run and g1 (dec = 1, up step) or g0 (dec = 0, down step) hold. Every output
// is a level from a flop on the falling edge (park through an inverter), one clock ahead of
// the switch, because the drivers' registers shape the up and share pulses from the clock.
// Synthesis maps this module on its own, so that run and dec reach the flops through a gate
// or two.
module roltrim_step (
  input  logic gclk, rst_n, run, dec, g1, g0,
  output logic up, park, share
);
  timeunit 1ps; timeprecision 1ps;
  logic pu, pd, p2, p3, busy;
  always_ff @(negedge gclk or negedge rst_n)
    if (!rst_n) begin
      pu <= 1'b0; pd <= 1'b0; p2 <= 1'b0; p3 <= 1'b0; busy <= 1'b0;
    end else begin
      pu <= run && dec && g1;                // launch edge L .. L+1, up step
      pd <= run && !dec && g0;               //                       down step
      p2 <= pu || pd;                        // L+1 .. L+2
      p3 <= p2;                              // L+2 .. L+3
      busy <= (run && (dec ? g1 : g0)) || pu || pd || p2;   // L .. L+3
    end
  assign up = pu;
  assign share = p3;
  assign park = !busy;
endmodule

`ifndef ROLTRIM_CELLS
// Cell-like modules. Synthesis (scripts/syn_ctrl.tcl) defines ROLTRIM_CELLS and
// supplies them built from kit cells: roltrim_icg as sky130_fd_sc_hd__dlclkp_1,
// roltrim_aff as sky130_fd_sc_hd__dfbbn_1 with set and reset decoded from ld.

// Latch-based clock gate: gclk = clk while en was high when clk last rose.
module roltrim_icg (
  input  logic clk, en,
  output logic gclk
);
  timeunit 1ps; timeprecision 1ps;
  logic en_l;
  always_latch
    if (!clk) en_l = en;
  assign gclk = clk && en_l;
endmodule

// Falling-edge flip-flop whose state follows ld asynchronously while rst_n is low.
module roltrim_aff (
  input  logic clk, rst_n, ld, d,
  output logic q
);
  timeunit 1ps; timeprecision 1ps;
  always @(negedge clk or negedge rst_n)
    if (!rst_n) q <= ld;
    else q <= d;
  always @(ld)
    if (!rst_n) q <= ld;
endmodule
`endif
