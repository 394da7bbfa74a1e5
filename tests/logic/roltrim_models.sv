// Behavioural trim memory and comparator for the controller's logic bench

package roltrim_model;
  localparam real VDD = 1.8;
  localparam real VMID = 0.95;
  localparam real CLOCK_PS = 4000.0;

  // Memory: a = Cinj / (Cinj + Chold) with Chold = 12 pF. The injection terms are in units
  // of a * vdd, one for each direction, so the up step comes out larger than a (vdd - Vh).
  localparam real A_FINE = 5e-4;
  localparam real E_UP = 0.05;
  localparam real E_DOWN = -0.03;

  // Trim transconductor, input-referred
  localparam real K = 0.11;
  localparam real TRIM_SAT = 0.040;

  // Below the lower knee an up step moves the trim back a little (design review S4), by at
  // most FOLD_DEPTH in all.
  localparam real KNEE = 0.45;
  localparam real FOLD_SLOPE = 2e-3;
  localparam real FOLD_DEPTH = 30e-6;

  function automatic real clamp(real level);
    return level < 0.0 ? 0.0 : (level > VDD ? VDD : level);
  endfunction

  function automatic real saturate(real x);
    real u4;
    u4 = (x / TRIM_SAT) ** 4;
    return x / $sqrt($sqrt(1.0 + u4));
  endfunction

  function automatic real trim(real hold);
    real fold;
    if (hold >= KNEE) return saturate(K * (hold - VMID));
    fold = FOLD_SLOPE * (KNEE - hold);
    return saturate(K * (KNEE - VMID)) + (fold < FOLD_DEPTH ? fold : FOLD_DEPTH);
  endfunction

  // Hold after one share of an injection node at level onto the hold
  function automatic real shared(real hold, real level, real a);
    return clamp(hold + a * (level - hold) + a * VDD * (level > VDD / 2 ? E_UP : E_DOWN));
  endfunction

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Largest input-referred fine step, either way, from this hold and from its two neighbours
  function automatic real fine_step(real hold);
    real level, up, down, worst;
    worst = 0.0;
    for (int i = -1; i <= 1; i++) begin
      level = i < 0 ? shared(hold, 0.0, A_FINE) : (i > 0 ? shared(hold, VDD, A_FINE) : hold);
      up = magnitude(trim(shared(level, VDD, A_FINE)) - trim(level));
      down = magnitude(trim(level) - trim(shared(level, 0.0, A_FINE)));
      if (up > worst) worst = up;
      if (down > worst) worst = down;
    end
    return worst;
  endfunction
endpackage

// Charge-sharing memory. Each injection node is driven to vdd while up is high and to 0 while
// park is high, and floats otherwise. A share moves the hold by one step and leaves the node
// at the hold. The preset pulls the hold to vmid with a first-order settling.
module roltrim_memory_model (
  input  logic preset, up_f, park_f, share_f, up_c, park_c, share_c,
  output real  hold
);
  timeunit 1ps; timeprecision 1ps;
  import roltrim_model::*;

  // Coarse injection capacitor in fine units, 32 as drawn in roltrim_caps
  real coarse_ratio = 32.0;

  // The hold follows vmid through the preset switch with about 160 ns at slow
  real preset_tau_ps = 160000.0;
  real node_f = 0.0, node_c = 0.0;

  initial hold = 0.0;

  function automatic real driven(logic up, logic park, real node);
    if (up === 1'b1 && park === 1'b1) return VDD / 2;
    if (up === 1'b1) return VDD;
    if (park === 1'b1) return 0.0;
    return node;
  endfunction

  always @(up_f, park_f) node_f = driven(up_f, park_f, node_f);
  always @(up_c, park_c) node_c = driven(up_c, park_c, node_c);

  always @(posedge share_f) begin
    hold = shared(hold, node_f, A_FINE);
    node_f = hold;
  end

  always @(posedge share_c) begin
    hold = shared(hold, node_c, A_FINE * coarse_ratio);
    node_c = hold;
  end

  always @(posedge preset)
    while (preset === 1'b1) begin
      #100;
      hold = VMID + (hold - VMID) * $exp(-100.0 / preset_tau_ps);
    end
endmodule

// Clocked comparator with the trim transconductor. The evaluation that begins at a rising clock
// edge decides on the preamp's input at that instant, and out (the SR latch) follows after a
// decision time that grows as the overdrive falls. A decision that is not made by the falling
// edge is lost, because the latch resets then, and out keeps the decision before it. S (sel_cal)
// moves the preamp's positive input between inp and vcal with a first-order lag, so an
// evaluation soon after S moves still sees part of the old level. While hold_wrong is high out
// keeps wrong_value, as a stale SR latch would.
module roltrim_comparator_model (
  input  logic clk, sel_cal, hold_wrong, wrong_value,
  input  real  inp, inn, vcal, offset, hold,
  output logic out
);
  timeunit 1ps; timeprecision 1ps;
  import roltrim_model::*;

  parameter real S_TAU_PS = 400.0;

  // Decision time T0 + TAU ln(1 mV / |od|), fitted to the decision-time curve at slow (1.08 ns
  // at 1 mV, 1.17 ns at 0.5 mV), which gives 1.37 ns at 0.1 mV, and no faster than at fast
  // with a large overdrive
  parameter real T0_PS = 1082.0;
  parameter real TAU_PS = 126.0;
  parameter real FASTEST_PS = 380.0;

  real base = 0.0, target = 0.0;
  realtime base_time = 0.0, last_fall = -1.0e12;

  // Evaluations are numbered from 1 at the first rising edge. The ring keeps the overdrive and
  // decision time of the recent ones and whether each was lost.
  localparam int RING = 256;
  int evaluations = 0, missed = 0;
  bit lost [RING];
  real overdrive [RING], decision_ps [RING];
  real slowest_ps = 0.0;

  // Evaluation on show at out
  bit shown_genuine = 0;
  int shown_index = 0;
  realtime shown_start = 0.0;

  function automatic real settling(realtime now);
    return target + (base - target) * $exp(-(now - base_time) / S_TAU_PS);
  endfunction

  function automatic real decision_time(real od);
    real time_ps;
    if (od == 0.0) return 1.0e12;
    time_ps = T0_PS + TAU_PS * $ln(1e-3 / magnitude(od));
    return time_ps < FASTEST_PS ? FASTEST_PS : time_ps;
  endfunction

  always @(sel_cal, inp, vcal) begin
    base = settling($realtime);
    base_time = $realtime;
    target = sel_cal === 1'b1 ? vcal : inp;
  end

  initial out = 1'bx;

  always @(hold_wrong, wrong_value)
    if (hold_wrong) begin
      out = wrong_value;
      shown_genuine = 0;
    end

  always @(negedge clk) last_fall = $realtime;

  always @(posedge clk) begin : evaluate
    logic decision;
    real level, delay;
    realtime start;
    int index;
    start = $realtime;
    evaluations++;
    index = evaluations;
    level = settling(start) - inn + offset - trim(hold);
    decision = sel_cal === 1'bx || sel_cal === 1'bz ? 1'bx : level > 0.0;
    delay = decision_time(level);
    overdrive[index % RING] = level;
    decision_ps[index % RING] = delay;
    lost[index % RING] = 0;
    if (delay > CLOCK_PS / 2) delay = CLOCK_PS / 2;
    #(delay);
    if (delay == CLOCK_PS / 2 || last_fall > start) begin
      lost[index % RING] = 1;
      missed++;
    end else if (!hold_wrong) begin
      if (delay > slowest_ps) slowest_ps = delay;
      out = decision;
      shown_genuine = 1;
      shown_index = index;
      shown_start = start;
    end
  end
endmodule

// Drivers' retiming registers (roltrim_retime), fed from the controller's pins. Every control is
// taken at the falling edge of clk. up passes while clk is high, and share while clk is low from
// a delayed copy of its falling edge, later than the registers' clock-to-output delay, so the
// share register clearing at the next falling edge cannot glitch it. out is taken at the rising
// edge as dec. The controls reach the registers EARLY_PS or LATE_PS after their edge, alternately,
// the range in which the routed controller brings them out.
module roltrim_retime_model (
  input  logic clk, sel_cal, preset, charge, up_f, park_f, share_f, up_c, park_c, share_c, out,
  output logic rsel, rpre, rchg, rupf, rparkf, rshf, rupc, rparkc, rshc, dec
);
  timeunit 1ps; timeprecision 1ps;

  parameter int EARLY_PS = 300;
  parameter int LATE_PS = 2500;
  parameter int CLOCK_TO_Q_PS = 200;
  parameter int SHARE_OPEN_PS = 400;
  parameter int DEC_EARLY_PS = 150;
  parameter int DEC_LATE_PS = 600;
  parameter int SEED = 20261221;

  int seed = SEED;
  logic up_fq, share_fq, up_cq, share_cq, low_late = 1'b0;

  wire #(LATE_PS)  sel_in = sel_cal, charge_in = charge, park_f_in = park_f, up_c_in = up_c,
                   share_c_in = share_c;
  wire #(EARLY_PS) preset_in = preset, up_f_in = up_f, share_f_in = share_f, park_c_in = park_c;

  always @(negedge clk)
    {rsel, rpre, rchg, up_fq, rparkf, share_fq, up_cq, rparkc, share_cq} <= #(CLOCK_TO_Q_PS)
      {sel_in, preset_in, charge_in, up_f_in, park_f_in, share_f_in, up_c_in, park_c_in, share_c_in};

  always @(clk)
    if (clk === 1'b1) low_late = 1'b0;
    else low_late <= #(SHARE_OPEN_PS) clk === 1'b0;

  assign rupf = up_fq && clk;
  assign rupc = up_cq && clk;
  assign rshf = share_fq && !clk && low_late;
  assign rshc = share_cq && !clk && low_late;

  always @(posedge clk)
    dec <= #(DEC_EARLY_PS + $urandom(seed) % (DEC_LATE_PS - DEC_EARLY_PS + 1)) out;
endmodule
