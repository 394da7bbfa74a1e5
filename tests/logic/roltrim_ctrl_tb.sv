// Self-checking testbench of roltrim_ctrl around the drivers' registers and the behavioural memory and comparator

module roltrim_ctrl_tb;
  timeunit 1ps; timeprecision 1ps;
  import roltrim_model::*;

  // Controller figures that the checks expect
  localparam int PRESET_CLOCKS = 448;
  localparam int CHARGE_CLOCKS = 224;
  localparam int MAX_COARSE = 128;
  localparam int MAX_FINE = 48;
  localparam int STEP_CLOCKS = 5;
  localparam int SLOT_CLOCKS = 16;
  localparam int RESET_CLOCKS = 16;
  localparam realtime T = CLOCK_PS;

  // Falling edges after run falls by which S is back on inp and every capacitor is parked, at
  // the switches
  localparam int S_EDGES = 2;
  localparam int PARK_EDGES = 4;

  // Outputs are read this long after the edge that moves them, which covers the flops'
  // clock-to-output delay in the netlist and the drivers' registers
  localparam realtime SETTLE = T / 8;

  // Smallest gap between one switch turning off and a conflicting one turning on, and the
  // shortest share
  localparam realtime GAP = 1000.0;
  localparam realtime SHORTEST_SHARE = 1500.0;

  // Decision time at 0.1 mV of overdrive at slow
  localparam real SLOW_DECISION_PS = 1370.0;

  // A search from the preset ends by this many falling edges after rst_n rises: the first step
  // three edges after the preset, because the preset switch opens an edge after the preset and
  // the decision must come from an evaluation begun after that, then 128 coarse and 48 fine
  // steps of five clocks each, and ready one edge after the last of them.
  localparam int FIRST_STEP = 3;
  localparam int READY_BOUND = PRESET_CLOCKS + FIRST_STEP + STEP_CLOCKS * (MAX_COARSE + MAX_FINE - 1) + 1;
  localparam int NEVER = 1 << 30;

  logic clk = 1'b0, rst_n = 1'bx, run = 1'b1, clock_on = 1'b1;
  logic hold_wrong = 1'b0, wrong_value = 1'b0;
  logic out, dec, sel_cal, cal, ready, preset, charge, up_f, park_f, share_f, up_c, park_c, share_c;
  logic rsel, rpre, rchg, rupf, rparkf, rshf, rupc, rparkc, rshc;
  real inp = 0.9, inn = 0.9, vcal = 0.9, offset = 0.0, hold;

  roltrim_ctrl dut (.*);
  roltrim_retime_model drivers (.clk, .sel_cal, .preset, .charge, .up_f, .park_f, .share_f, .up_c, .park_c,
                                .share_c, .out, .rsel, .rpre, .rchg, .rupf, .rparkf, .rshf, .rupc, .rparkc,
                                .rshc, .dec);
  roltrim_memory_model memory (.preset(rpre), .up_f(rupf), .park_f(rparkf), .share_f(rshf), .up_c(rupc),
                               .park_c(rparkc), .share_c(rshc), .hold);
  roltrim_comparator_model comparator (.clk, .sel_cal(rsel), .hold_wrong, .wrong_value, .inp, .inn, .vcal,
                                       .offset, .hold, .out);

  // The clock stops only low
  always #(T / 2) if (clock_on || clk) clk = !clk;

  // Failures
  string case_name = "power-up";
  int failures = 0;
  int cases = 0;

  function automatic void fail(string what);
    failures++;
    $display("FAIL %0s, %0.3f us: %0s", case_name, $realtime / 1.0e6, what);
  endfunction

  // Inputs: +-1 mV about inn, changed at every falling edge, or a steady difference
  real swing = 1e-3;
  bit steady = 0, toggle = 0;
  real steady_level = 0.0;

  always @(negedge clk) begin
    toggle = !toggle;
    inp = inn + (steady ? steady_level : (toggle ? swing : -swing));
  end

  // Clock and reset bookkeeping. edges counts the falling edges since rst_n rose, falls every
  // falling edge, reset_falls those since rst_n fell and run_low_falls those since run fell.
  localparam int RING = 256;
  int edges = 0, falls = 0, reset_falls = 0, run_low_falls = 0;
  bit ready_at_edge, run_high_since_reset = 1;
  int sel_high_starts = 0;
  realtime last_rise = 0.0, share_ended = -1.0e12;

  always @(negedge clk) begin
    falls++;
    ready_at_edge = ready;
    if (rst_n === 1'b1) edges++;
    if (rst_n === 1'b0) reset_falls++;
    if (run === 1'b0) run_low_falls++;
  end

  always @(negedge rst_n) begin
    edges = 0;
    reset_falls = 0;
  end
  always @(run) run_low_falls = 0;
  always @(posedge rst_n) run_high_since_reset = run === 1'b1;
  always @(posedge run) run_high_since_reset = 1;

  // Place of an evaluation or an edge in the records
  function automatic int ring(int n);
    return ((n % RING) + RING) % RING;
  endfunction

  // The switch side is known from the second falling edge in reset on, when the drivers'
  // registers have taken the reset state once
  function automatic bit switches_known();
    return rst_n === 1'b1 || (rst_n === 1'b0 && reset_falls > 1);
  endfunction

  // Each evaluation, under the comparator's number, as the switches left it when it began, and
  // whether cal marked its decision
  bit eval_reset_free [RING], eval_on_vcal [RING], eval_preset_open [RING], eval_after_share [RING];
  bit eval_marked [RING];
  realtime eval_start [RING];

  always @(posedge clk) begin
    last_rise = $realtime;
    #1;
    begin : record
      int n;
      n = ring(comparator.evaluations);
      eval_start[n] = last_rise;
      eval_reset_free[n] = rst_n === 1'b1;
      eval_on_vcal[n] = rsel === 1'b1;
      eval_preset_open[n] = rpre === 1'b0;
      eval_after_share[n] = rshf === 1'b0 && rshc === 1'b0 && share_ended <= last_rise;
      if (rsel === 1'b1) sel_high_starts++;
    end
  end

  // What the controller sees at each falling edge: dec, the evaluation that the decision
  // register took it from, the evaluation it should come from (the one before the last), run
  // and ready, and when the last share ended by then
  logic seen_dec [RING];
  int seen_index [RING], seen_expected [RING];
  bit seen_genuine [RING], seen_run [RING], seen_ready [RING];
  realtime seen_share_ended [RING];
  int taken_index = 0;
  bit taken_genuine = 0;

  always @(posedge clk) begin
    taken_index = comparator.shown_index;
    taken_genuine = comparator.shown_genuine;
  end

  always @(negedge clk) begin : seen
    int k;
    k = ring(falls);
    seen_dec[k] = dec;
    seen_index[k] = taken_index;
    seen_genuine[k] = taken_genuine;
    seen_expected[k] = comparator.evaluations - 1;
    seen_run[k] = run;
    seen_ready[k] = ready;
    seen_share_ended[k] = share_ended;
  end

  // Outputs while rst_n is low, at the controller's pins and, once the drivers' registers have
  // taken them, at the switches
  function automatic void reset_state(string when);
    if (preset !== 1'b1 || charge !== 1'b1 || ready !== 1'b0 || cal !== 1'b0)
      fail($sformatf("%0s: preset %b, charge %b, ready %b, cal %b", when, preset, charge, ready, cal));
    if ({up_f, share_f, up_c, share_c} !== 4'b0 || {park_f, park_c} !== 2'b11)
      fail($sformatf("%0s: switch controls not parked", when));
    if (sel_cal !== run)
      fail($sformatf("%0s: sel_cal %b does not follow run %b", when, sel_cal, run));
    if (switches_known() && ({rupf, rshf, rupc, rshc} !== 4'b0 || {rparkf, rparkc, rpre, rchg} !== 4'b1111))
      fail($sformatf("%0s: switches not parked and preset", when));
  endfunction

  always @(negedge rst_n) #(SETTLE) reset_state("just after rst_n fell");
  always @(clk) if (rst_n === 1'b0) #(SETTLE) reset_state("with rst_n low");

  // Counted preset (design review S1)
  always @(negedge clk) #(SETTLE)
    if (rst_n === 1'b1) begin
      if (preset !== (edges < PRESET_CLOCKS))
        fail($sformatf("preset %b at falling edge %0d after rst_n rose", preset, edges));
      if (charge !== (edges < CHARGE_CLOCKS))
        fail($sformatf("charge %b at falling edge %0d after rst_n rose", charge, edges));
    end

  // Switches of each capacitor: never up with park, never share with either, and a gap between
  // one turning off and a conflicting one turning on
  string NAME [2] = '{"fine", "coarse"};
  realtime up_off [2] = '{-1.0e12, -1.0e12};
  realtime park_off [2] = '{-1.0e12, -1.0e12};
  realtime share_on [2] = '{-1.0e12, -1.0e12};
  realtime share_off [2] = '{-1.0e12, -1.0e12};

  function automatic void overlap(int cap, logic up, logic park, logic share);
    if (!switches_known()) return;
    if (^{up, park, share} === 1'bx)
      fail($sformatf("%0s switches unknown (up %b, park %b, share %b)", NAME[cap], up, park, share));
    else if (up && park)
      fail($sformatf("%0s up and park on together", NAME[cap]));
    else if (share && (up || park))
      fail($sformatf("%0s share overlaps %0s", NAME[cap], up ? "up" : "park"));
  endfunction

  function automatic void gap(int cap, string rising, realtime first, string first_name,
                              realtime second, string second_name);
    realtime now = $realtime;
    if (rst_n !== 1'b1) return;
    if (now - first < GAP)
      fail($sformatf("%0s %0s on %0.0f ps after %0s off", NAME[cap], rising, now - first, first_name));
    if (now - second < GAP)
      fail($sformatf("%0s %0s on %0.0f ps after %0s off", NAME[cap], rising, now - second, second_name));
  endfunction

  always @(rupf, rparkf, rshf) #1 overlap(0, rupf, rparkf, rshf);
  always @(rupc, rparkc, rshc) #1 overlap(1, rupc, rparkc, rshc);

  always @(negedge rupf) up_off[0] = $realtime;
  always @(negedge rupc) up_off[1] = $realtime;
  always @(negedge rparkf) park_off[0] = $realtime;
  always @(negedge rparkc) park_off[1] = $realtime;

  always @(posedge rupf) gap(0, "up", park_off[0], "park", share_off[0], "share");
  always @(posedge rupc) gap(1, "up", park_off[1], "park", share_off[1], "share");
  always @(posedge rshf) gap(0, "share", up_off[0], "up", park_off[0], "park");
  always @(posedge rshc) gap(1, "share", up_off[1], "up", park_off[1], "park");
  always @(posedge rparkf) gap(0, "park", up_off[0], "up", share_off[0], "share");
  always @(posedge rparkc) gap(1, "park", up_off[1], "up", share_off[1], "share");

  // Shares fall in the latch's reset phase: each one opens after a falling edge, is closed when
  // the clock rises, and lasts long enough to settle
  function automatic void share_closed(int cap);
    share_off[cap] = $realtime;
    share_ended = $realtime;
    if (rst_n === 1'b1 && $realtime - share_on[cap] < SHORTEST_SHARE)
      fail($sformatf("%0s share of %0.0f ps", NAME[cap], $realtime - share_on[cap]));
  endfunction

  always @(posedge rshf) share_on[0] = $realtime;
  always @(posedge rshc) share_on[1] = $realtime;
  always @(negedge rshf) share_closed(0);
  always @(negedge rshc) share_closed(1);

  always @(posedge clk) #1
    if (rst_n !== 1'bx && (rshf !== 1'b0 || rshc !== 1'b0))
      fail($sformatf("share on while the latch evaluates (fine %b, coarse %b)", rshf, rshc));

  // Steps at the switches. A step starts when park falls there, one edge after the controller
  // launched it. It must follow the decision that the controller saw at the launch edge, which
  // must come from the evaluation before the last one, begun after the preset switch opened and
  // the last share ended, with S on vcal for it and the one before, and marked by cal. A
  // decision that the comparator lost leaves the one before it on show, which the step may
  // follow.
  bit stepping [2], went_up [2];
  logic step_decision [2];
  real step_margin [2];
  int step_shares [2];
  int launch_edge [2] = '{-1, -1};
  bit launch_background [2];
  int coarse_steps = 0, fine_steps = 0, background_steps = 0;
  int fine_turns = 0, fine_turn_step = 0;
  logic coarse_direction, fine_direction;
  int last_background_edge = -1, calibration_eval = 0;
  bit background_clean = 0;
  bit check_residual = 0;
  real worst_residual = 0.0;
  int lost_decisions_followed = 0;
  real slowest_followed_ps = 0.0;

  function automatic void launched(int cap);
    string name = NAME[cap];
    int k, e;
    if (stepping[cap]) fail($sformatf("%0s step started during another", name));
    stepping[cap] = 1;
    went_up[cap] = 0;
    step_shares[cap] = 0;
    k = ring(falls - 1);
    e = seen_expected[k];
    step_decision[cap] = seen_dec[k];
    step_margin[cap] = 0.0;
    launch_edge[cap] = edges - 1;
    launch_background[cap] = seen_ready[k];

    if (seen_run[k] !== 1'b1) fail($sformatf("%0s step started with run low", name));
    if (seen_dec[k] !== 1'b0 && seen_dec[k] !== 1'b1) fail($sformatf("%0s step on an unknown decision", name));
    if (!seen_genuine[k])
      fail($sformatf("%0s step follows a stale decision", name));
    else if (seen_index[k] != e && !comparator.lost[ring(e)])
      fail($sformatf("%0s step follows a decision older than the evaluation before the last", name));
    else if (seen_index[k] != e) begin
      lost_decisions_followed++;
      step_margin[cap] = magnitude(comparator.overdrive[ring(e)]);
    end
    else if (comparator.decision_ps[ring(e)] > slowest_followed_ps)
      slowest_followed_ps = comparator.decision_ps[ring(e)];
    if (!(eval_on_vcal[ring(e)] && eval_on_vcal[ring(e - 1)]))
      fail($sformatf("%0s step follows a decision that did not begin with S settled on vcal", name));
    if (!eval_preset_open[ring(e)])
      fail($sformatf("%0s step follows a decision that began before the preset switch opened", name));
    if (!eval_after_share[ring(e)] || eval_start[ring(e)] < seen_share_ended[k])
      fail($sformatf("%0s step follows a decision that began before the last share ended", name));
    if (!eval_marked[ring(e)]) fail($sformatf("%0s step follows a decision that cal does not mark", name));

    if (launch_background[cap]) begin
      background_steps++;
      calibration_eval = e;
      if (cap == 1) fail("coarse step in the background");
      if (last_background_edge >= 0 && background_clean) begin
        if (launch_edge[cap] - last_background_edge != SLOT_CLOCKS)
          fail($sformatf("background steps %0d clocks apart", launch_edge[cap] - last_background_edge));
        if (sel_high_starts != 2)
          fail($sformatf("S on vcal for %0d evaluations of a slot, not 2", sel_high_starts));
      end
      last_background_edge = launch_edge[cap];
      background_clean = run === 1'b1;
      sel_high_starts = 0;
    end else if (cap == 1) begin
      if (fine_steps > 0) fail("coarse step after the fine phase began");
      if (coarse_steps > 0 && step_decision[cap] !== coarse_direction) fail("coarse step after the coarse phase reversed");
      coarse_direction = step_decision[cap];
      coarse_steps++;
    end else begin
      if (fine_steps > 0 && step_decision[cap] !== fine_direction) begin
        fine_turns++;
        fine_turn_step = fine_steps + 1;
      end
      fine_direction = step_decision[cap];
      fine_steps++;
    end
  endfunction

  function automatic void upped(int cap);
    if (rst_n !== 1'b1) return;
    if (!stepping[cap]) fail($sformatf("%0s up outside a step", NAME[cap]));
    went_up[cap] = 1;
  endfunction

  function automatic void shared_step(int cap);
    if (rst_n !== 1'b1) return;
    if (!stepping[cap]) begin
      fail($sformatf("%0s share outside a step", NAME[cap]));
      return;
    end
    step_shares[cap]++;
    if (went_up[cap] !== step_decision[cap])
      fail($sformatf("%0s %0s step after a decision of %b", NAME[cap], went_up[cap] ? "up" : "down",
                     step_decision[cap]));
  endfunction

  // A step that followed a lost decision may go the wrong way from within that decision's
  // overdrive of the trip point, which margin allows for
  function automatic void residual(string when, real margin);
    real error, limit;
    error = offset - trim(hold);
    limit = fine_step(hold) + margin;
    if (magnitude(error) > magnitude(worst_residual)) worst_residual = error;
    if (magnitude(error) > limit)
      fail($sformatf("residual %0.4f mV %0s, beyond the fine step of %0.4f mV", error * 1e3, when, limit * 1e3));
  endfunction

  function automatic void parked(int cap);
    if (rst_n === 1'b1 && stepping[cap]) begin
      if (step_shares[cap] != 1) fail($sformatf("%0s step ended after %0d shares", NAME[cap], step_shares[cap]));
      if (launch_background[cap] && check_residual) residual("after a background step", step_margin[cap]);
    end
    stepping[cap] = 0;
  endfunction

  always @(negedge rparkf) if (rst_n === 1'b1) launched(0);
  always @(negedge rparkc) if (rst_n === 1'b1) launched(1);
  always @(posedge rupf) upped(0);
  always @(posedge rupc) upped(1);
  always @(posedge rshf) shared_step(0);
  always @(posedge rshc) shared_step(1);
  always @(posedge rparkf) parked(0);
  always @(posedge rparkc) parked(1);

  // Launches at the controller's pins, which the cases time their events from
  int pin_launch_edge [2] = '{-1, -1};
  bit pin_launch_background [2];

  function automatic void pin_launch(int cap);
    if (rst_n !== 1'b1) return;
    pin_launch_edge[cap] = edges;
    pin_launch_background[cap] = ready_at_edge;
  endfunction

  always @(negedge park_f) pin_launch(0);
  always @(negedge park_c) pin_launch(1);

  always @(negedge rst_n) begin
    last_background_edge = -1;
    background_clean = 0;
  end
  always @(negedge run) background_clean = 0;

  // cal marks every decision whose evaluation began with S on vcal at the switch, and the first
  // one after S returns to inp. A decision is read as in the trim bench: it belongs to the
  // evaluation that began at a rising edge, and cal is read just after the falling edge that
  // ends it.
  always @(negedge clk) begin : cal_check
    int n;
    bit judged, expected;
    n = comparator.evaluations;
    judged = eval_reset_free[ring(n)] && eval_reset_free[ring(n - 1)] && rst_n === 1'b1;
    expected = eval_on_vcal[ring(n)] || eval_on_vcal[ring(n - 1)];
    #(SETTLE);
    eval_marked[ring(n)] = cal === 1'b1;
    if (judged && cal !== expected)
      fail($sformatf("cal %b for a decision that began with S on %0s, the one before on %0s", cal,
                     eval_on_vcal[ring(n)] ? "vcal" : "inp", eval_on_vcal[ring(n - 1)] ? "vcal" : "inp"));
  end

  // run low (design review R6 and R7): S back on inp at the switch from the second falling
  // edge, every switch parked from the fourth, no step, and no ready while run has been low
  // since reset
  function automatic string switches_on();
    string on = "";
    if (rupf !== 1'b0) on = {on, " fine up"};
    if (rshf !== 1'b0) on = {on, " fine share"};
    if (rparkf !== 1'b1) on = {on, " fine not parked"};
    if (rupc !== 1'b0) on = {on, " coarse up"};
    if (rshc !== 1'b0) on = {on, " coarse share"};
    if (rparkc !== 1'b1) on = {on, " coarse not parked"};
    return on;
  endfunction

  function automatic bit contains(string text, string part);
    for (int i = 0; i + part.len() <= text.len(); i++)
      if (text.substr(i, i + part.len() - 1) == part) return 1;
    return 0;
  endfunction

  function automatic void parked_check(string when);
    string on;
    on = switches_on();
    if (on != "") fail($sformatf("%0s:%0s", when, on));
  endfunction

  always @(clk) #(SETTLE)
    if (rst_n === 1'b1 && run === 1'b0 && run_low_falls >= PARK_EDGES)
      parked_check("run low for four falling edges");

  always @(negedge clk) #(SETTLE)
    if (rst_n === 1'b1 && run === 1'b0 && run_low_falls >= S_EDGES && rsel !== 1'b0)
      fail("S on vcal at the switch two falling edges after run fell");

  // ready within its bound
  int ready_bound = READY_BOUND;
  int ready_edge = -1;

  always @(posedge ready)
    if (rst_n === 1'b1) begin
      ready_edge = edges;
      if (!run_high_since_reset) fail("ready rose with run low since reset");
      if (edges > ready_bound)
        fail($sformatf("ready rose at falling edge %0d after rst_n, bound %0d", edges, ready_bound));
    end

  // Case steps. A case starts with a reset of exactly RESET_CLOCKS, with rst_n falling at
  // phase after a falling edge (or at once for a negative phase) and run set while rst_n is
  // low. With stale set, the SR latch holds the wrong decision until the first evaluation
  // that begins after the preset switch opens.
  bit stale = 0;

  task automatic reset_pulse(realtime phase, logic run_level);
    if (phase >= 0.0) begin
      @(negedge clk);
      #(phase);
    end
    rst_n = 1'b0;
    run = run_level;
    coarse_steps = 0;
    fine_steps = 0;
    background_steps = 0;
    fine_turns = 0;
    ready_edge = -1;
    if (stale) begin
      wrong_value = offset < 0.0;
      hold_wrong = 1'b1;
    end
    #(RESET_CLOCKS * T);
    rst_n = 1'b1;
  endtask

  task automatic start_case(string name, real case_offset, logic run_level, realtime phase);
    cases++;
    case_name = name;
    check_residual = 0;
    worst_residual = 0.0;
    offset = case_offset;
    ready_bound = run_level ? READY_BOUND : NEVER;
    reset_pulse(phase, run_level);
  endtask

  task automatic finish_case();
    string line;
    line = $sformatf("  %0s: ready at falling edge %0d (bound %0d), %0d coarse, %0d fine and %0d background steps",
                     case_name, ready_edge, ready_bound, coarse_steps, fine_steps, background_steps);
    if (check_residual) line = {line, $sformatf(", worst residual %0.4f mV", worst_residual * 1e3)};
    $display("%0s", line);
  endtask

  task automatic wait_ready();
    while (ready !== 1'b1 && edges <= ready_bound) @(negedge clk);
    if (ready !== 1'b1) begin
      fail($sformatf("ready still low %0d falling edges after rst_n rose (bound %0d)", edges, ready_bound));
      return;
    end
    if (coarse_steps > MAX_COARSE) fail($sformatf("%0d coarse steps", coarse_steps));
    if (fine_steps > MAX_FINE) fail($sformatf("%0d fine steps", fine_steps));

    // The fine phase ends at its first reversal, or after its last allowed step
    if (fine_turns > 1 || (fine_turns == 1 && fine_turn_step != fine_steps))
      fail($sformatf("fine phase went on after reversing at step %0d of %0d", fine_turn_step, fine_steps));
    if (fine_turns == 0 && fine_steps != MAX_FINE)
      fail($sformatf("ready after %0d fine steps without a reversal", fine_steps));
    repeat (PARK_EDGES) @(negedge clk);
    #(SETTLE);
    if (check_residual) residual("after start-up", step_margin[0]);
  endtask

  task automatic background(int slots);
    int target, last;
    target = background_steps + slots;
    last = edges + (slots + 1) * SLOT_CLOCKS + STEP_CLOCKS;
    while (background_steps < target && edges < last) @(negedge clk);
    if (background_steps < target)
      fail($sformatf("%0d background steps in %0d slots", slots - (target - background_steps), slots));
    repeat (PARK_EDGES + 1) @(negedge clk);
  endtask

  // Waits for the controller to launch a step of one capacitor, in start-up or in the
  // background, and returns just after its launch edge
  task automatic wait_launch(int cap, bit in_background, output bit found);
    int last;
    last = (edges > PRESET_CLOCKS ? edges : PRESET_CLOCKS) + 4 * SLOT_CLOCKS;
    found = 0;
    while (!found && edges < last) begin
      @(negedge clk);
      #(SETTLE);
      found = pin_launch_edge[cap] == edges && pin_launch_background[cap] == in_background;
    end
    if (!found) fail($sformatf("no %0s %0s step to interrupt", NAME[cap], in_background ? "background" : "start-up"));
  endtask

  // A search held by run low gets that time back, and the clocks that S needs on vcal again
  task automatic extend_bound(int low_clocks);
    if (ready !== 1'b1) ready_bound += low_clocks + STEP_CLOCKS + 1;
  endtask

  task automatic drop_run(realtime after, int low_clocks);
    #(after);
    run = 1'b0;
    repeat (PARK_EDGES) @(negedge clk);
    #(SETTLE);
    parked_check("four falling edges after run fell");
    #((low_clocks - PARK_EDGES) * T);
    run = 1'b1;
    extend_bound(low_clocks);
  endtask

  // run falls in each clock of a step, once while clk is low and once while it is high
  task automatic drops_in_each_phase(int cap, bit in_background, int low_clocks);
    bit found;
    for (int k = 0; k < STEP_CLOCKS; k++)
      for (int half = 0; half < 2; half++) begin
        wait_launch(cap, in_background, found);
        if (!found) return;
        drop_run(k * T + (half ? 0.75 : 0.25) * T - SETTLE, low_clocks);
      end
  endtask

  // run falls just after the controller launches a step, and the clock stops low after
  // stop_edges falling edges for STOP_CLOCKS. on returns what was on at the switches during the
  // stop, blank for nothing.
  localparam int STOP_CLOCKS = 10;

  task automatic stop_clock(int cap, bit in_background, int stop_edges, output string on);
    bit found;
    string now_on;
    wait_launch(cap, in_background, found);
    on = "no step";
    if (!found) return;
    run = 1'b0;
    repeat (stop_edges) @(negedge clk);
    clock_on = 1'b0;
    #(SETTLE);
    on = "";
    repeat (4 * STOP_CLOCKS) begin
      now_on = switches_on();
      if (now_on != "") on = now_on;
      #(T / 4);
    end
    clock_on = 1'b1;
    repeat (2) @(negedge clk);
    #(T / 4);
    run = 1'b1;
    extend_bound(stop_edges + 2);
  endtask

  function automatic string millivolts(real level);
    string text;
    text = $sformatf("%0.1f mV", level * 1e3);
    if (level > 0.0) text = {"+", text};
    return text;
  endfunction

  real SWEEP [8] = '{-31.7e-3, -12.3e-3, -3.1e-3, -0.4e-3, 0.2e-3, 2.9e-3, 8.6e-3, 27.4e-3};

  task automatic trim_case(string name, real case_offset, real coarse_ratio);
    memory.coarse_ratio = coarse_ratio;
    start_case(name, case_offset, 1'b1, T / 4);
    check_residual = 1;
    wait_ready();
    background(16);
    finish_case();
    memory.coarse_ratio = 32.0;
  endtask

  task automatic beyond_range_case(string name, real case_offset);
    start_case(name, case_offset, 1'b1, T / 4);
    wait_ready();
    background(16);
    finish_case();
  endtask

  task automatic stale_release_case(string name, real case_offset);
    stale = 1;
    start_case(name, case_offset, 1'b1, T / 4);
    stale = 0;
    @(negedge rpre);
    @(posedge clk);
    #1 hold_wrong = 1'b0;
    check_residual = 1;
    wait_ready();
    background(8);
    finish_case();
  endtask

  task automatic steady_case(string name, real case_offset, real level);
    start_case(name, case_offset, 1'b1, T / 4);
    check_residual = 1;
    wait_ready();
    steady = 1;
    steady_level = level;
    background(64);
    steady = 0;
    finish_case();
  endtask

  // cal at the switches: of the sixteen decisions around each calibration decision, exactly
  // three are marked, the one before it (discarded), the calibration decision itself and the
  // first one after S returns to inp
  task automatic cal_case(string name, real case_offset, int slots);
    int e, steps_before, marked, good;
    start_case(name, case_offset, 1'b1, T / 4);
    check_residual = 1;
    wait_ready();

    // The first slot's window still reaches into the start-up, where every decision is marked
    background(1);
    good = 0;
    for (int slot = 0; slot < slots; slot++) begin
      steps_before = background_steps;
      while (background_steps == steps_before && edges < ready_edge + (slots + 2) * SLOT_CLOCKS) @(negedge clk);
      if (background_steps == steps_before) begin
        fail("no background step to read cal around");
        break;
      end
      e = calibration_eval;
      repeat (SLOT_CLOCKS / 2) @(negedge clk);
      #(SETTLE);
      marked = 0;
      for (int n = e - 7; n <= e + 8; n++) marked += eval_marked[ring(n)];
      if (marked != 3 || !eval_marked[ring(e - 1)] || !eval_marked[ring(e)] || !eval_marked[ring(e + 1)])
        fail($sformatf("cal marks %0d of 16 decisions (before %b, calibration %b, after %b)", marked,
                       eval_marked[ring(e - 1)], eval_marked[ring(e)], eval_marked[ring(e + 1)]));
      else if (eval_on_vcal[ring(e - 2)] || !eval_on_vcal[ring(e - 1)] || !eval_on_vcal[ring(e)]
               || eval_on_vcal[ring(e + 1)])
        fail("S not on vcal for exactly the calibration evaluation and the one before");
      else
        good++;
    end
    $display("  %0s: cal marked 3 of 16 decisions in %0d of %0d slots", name, good, slots);
    finish_case();
  endtask

  // run held low after a background step for 16 to 31 clocks, rising once while clk is low and
  // once while it is high at each phase of the slot, and then low for two clocks from each phase
  // of the slot, so that S is on vcal for only part of some slots
  task automatic slot_phase_case(string name, real case_offset);
    bit found;
    start_case(name, case_offset, 1'b1, T / 4);
    check_residual = 1;
    wait_ready();
    for (int k = 0; k < SLOT_CLOCKS; k++)
      for (int half = 0; half < 2; half++) begin
        wait_launch(0, 1, found);
        if (!found) break;
        drop_run((half ? 0.75 : 0.25) * T - SETTLE, SLOT_CLOCKS + k);
      end
    for (int k = 0; k < SLOT_CLOCKS; k++)
      for (int half = 0; half < 2; half++) begin
        wait_launch(0, 1, found);
        if (!found) break;
        #(k * T + (half ? 0.75 : 0.25) * T - SETTLE);
        run = 1'b0;
        #(2 * T);
        run = 1'b1;
      end
    background(4);
    finish_case();
  endtask

  // run falls just after a launch, and the clock stops low: after the fourth falling edge
  // nothing may be on at the switches, while after the third the share register is still set
  // and the share is on for the whole stop, which the bench must see
  task automatic clock_stop_case(string name, real case_offset);
    string on;
    start_case(name, case_offset, 1'b1, T / 4);
    stop_clock(1, 0, PARK_EDGES - 1, on);
    if (!contains(on, " coarse share"))
      fail($sformatf("stop three falling edges after run fell, coarse step: the bench saw%0s on, not the share", on));
    stop_clock(1, 0, PARK_EDGES, on);
    if (on != "") fail($sformatf("stop four falling edges after run fell, coarse step:%0s on", on));
    wait (fine_steps > 0);
    stop_clock(0, 0, PARK_EDGES, on);
    if (on != "") fail($sformatf("stop four falling edges after run fell, fine step:%0s on", on));
    wait_ready();
    stop_clock(0, 1, PARK_EDGES - 1, on);
    if (!contains(on, " fine share"))
      fail($sformatf("stop three falling edges after run fell, background step: the bench saw%0s on, not the share", on));
    stop_clock(0, 1, PARK_EDGES, on);
    if (on != "") fail($sformatf("stop four falling edges after run fell, background step:%0s on", on));
    background(8);
    finish_case();
  endtask

  initial begin
    bit found;
    $display("logic bench of roltrim_ctrl, clock %0.0f ps, decision time %0.0f ps + %0.0f ps ln(1 mV / |od|), controls at the drivers' registers %0d or %0d ps after their edge, S time constant %0.0f ps",
             T, comparator.T0_PS, comparator.TAU_PS, drivers.EARLY_PS, drivers.LATE_PS, comparator.S_TAU_PS);

    // power-up, with the hold at 0 V
    #100;
    start_case("offset +20 mV from power-up", 20e-3, 1'b1, -1.0);
    check_residual = 1;
    wait_ready();
    background(32);
    finish_case();

    trim_case("offset -20 mV", -20e-3, 32.0);
    trim_case("offset +20 mV, coarse capacitor 16 fine units", 20e-3, 16.0);
    trim_case("offset -20 mV, coarse capacitor 16 fine units", -20e-3, 16.0);

    // offsets across the range, which end the coarse phase at different distances from the trip point
    foreach (SWEEP[i]) trim_case({"offset ", millivolts(SWEEP[i])}, SWEEP[i], 32.0);

    // trim beyond the range (R7, S4)
    beyond_range_case("offset +45 mV", 45e-3);
    beyond_range_case("offset -45 mV", -45e-3);

    // run low from reset (R7). The inputs sit 100 mV below the trip point, so the SR latch
    // still holds the opposite decision when run rises. S reaches vcal at the switch two edges
    // after run rises and must stay there for three evaluations, so the first step launches at
    // the sixth falling edge.
    start_case("run low from reset", 20e-3, 1'b0, T / 4);
    steady = 1;
    steady_level = -100e-3;
    repeat (READY_BOUND + 250) @(negedge clk);
    if (ready !== 1'b0) fail("ready high with run low since reset");
    if (background_steps + coarse_steps + fine_steps != 0) fail("steps with run low since reset");
    #(T / 3);
    ready_bound = (edges + 6 > PRESET_CLOCKS + FIRST_STEP ? edges + 6 : PRESET_CLOCKS + FIRST_STEP)
                  + STEP_CLOCKS * (MAX_COARSE + MAX_FINE - 1) + 1;
    run = 1'b1;
    check_residual = 1;
    wait_ready();
    steady = 0;
    background(8);
    finish_case();

    // stale decision at release (R8)
    stale_release_case("wrong decision held at release, offset +20 mV", 20e-3);
    stale_release_case("wrong decision held at release, offset -20 mV", -20e-3);

    // run falling in each clock of a step (R6)
    start_case("run falls during coarse and fine steps, offset +45 mV", 45e-3, 1'b1, T / 4);
    drops_in_each_phase(1, 0, 12);
    wait (fine_steps > 0);
    drops_in_each_phase(0, 0, 12);
    wait_ready();
    drops_in_each_phase(0, 1, 20);
    background(4);
    finish_case();

    start_case("run falls during coarse and fine steps, offset -45 mV", -45e-3, 1'b1, T / 4);
    drops_in_each_phase(1, 0, 12);
    wait (fine_steps > 0);
    drops_in_each_phase(0, 0, 12);
    wait_ready();
    background(4);
    finish_case();

    start_case("run falls during background steps, offset -20 mV", -20e-3, 1'b1, T / 4);
    check_residual = 1;
    wait_ready();
    drops_in_each_phase(0, 1, 20);
    background(16);
    finish_case();

    slot_phase_case("run rises at each phase of the slot, offset +20 mV", 20e-3);

    // the clock stopped low as run falls (R6)
    clock_stop_case("clock stopped low after run falls in a step, offset +20 mV", 20e-3);

    // cal in the background, at the switches
    cal_case("cal around each calibration decision, offset -20 mV", -20e-3, 16);

    // warm resets of exactly 16 clocks in the middle of a share at the switches (S1), and one
    // with rst_n rising just after a rising edge
    start_case("search before a reset during a coarse share", 20e-3, 1'b1, T / 4);
    repeat (5) wait_launch(1, 0, found);
    #(3 * T + T / 4);
    start_case("reset during a coarse share", -20e-3, 1'b1, -1.0);
    check_residual = 1;
    wait_ready();
    background(2);
    finish_case();
    wait_launch(0, 1, found);
    #(3 * T + T / 4);
    start_case("reset during a background share", 20e-3, 1'b1, -1.0);
    check_residual = 1;
    wait_ready();
    background(8);
    finish_case();
    start_case("reset released just after a rising edge", -20e-3, 1'b1, T / 2 + 200);
    check_residual = 1;
    wait_ready();
    background(8);
    finish_case();

    // steady inputs through the background (R5, S3)
    steady_case("steady +50 mV on inp through the background", 20e-3, 50e-3);
    steady_case("steady -50 mV on inp through the background", -20e-3, -50e-3);

    // The decision register must have carried a decision as slow as the curve gives at 0.1 mV
    // of overdrive, which the controller could not take at the falling edge.
    case_name = "end";
    if (comparator.evaluations < 15000)
      fail($sformatf("only %0d evaluations", comparator.evaluations));
    if (slowest_followed_ps < SLOW_DECISION_PS)
      fail($sformatf("no step followed a decision slower than %0.0f ps", SLOW_DECISION_PS));
    $display("slowest decision that a step followed %0.0f ps, %0d decisions lost by the latch, %0d of them followed",
             slowest_followed_ps, comparator.missed, lost_decisions_followed);
    $display("%0d cases, %0d evaluations", cases, comparator.evaluations);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(600_000_000);
    fail("bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
