Design review
=============

The plan was reviewed against the specification before any circuit was drawn up. Each finding
below came with a failing case worked on the kit's models, and the plan was changed to fix it.
The last column names the bench or row that now covers the case. Where a row is printed by the
sign-off run, its figure is in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Switch S as a standard-vt transmission gate at 0.9 V common mode, ss, 1.62 V, 0 C
       measures 65 to 99 kOhm, so with the preamp's input capacitance a calibration slot
       barely moves the gate toward vcal.
     - high
     - S and its dummy are lvt transmission gates (10/0.15 and 20/0.35), under 0.9 kOhm at slow.
     - ``slot_error`` row at slow and sf (also prints ``tau_ns``); ``decision_time`` at slow.
   * - R2
     - Standard-vt share gates stop conducting at mid-hold at slow, so a fine up step stops at
       57 to 66% of a(vdd - Vh) and the step law misfits by 26 to 75%.
     - high
     - lvt share gates. The fine pair was later cut to 0.42/0.5, because the channel charge of a
       1/1 pair bent the step law by up to 64% (design notes).
     - range bench prints ``step_law_error_pct`` over hold levels 0.7 to 1.2 V at every corner;
       ``model_fine_step`` compares 44 fine steps from 0.33 to 1.47 V with the model at every
       corner.
   * - R3
     - With K = 0.07 and 10 to 18 kOhm of degeneration the hold-side tail collapses, and the
       downward range reaches only 19 to 25 mV at slow and fs.
     - high
     - lvt trim pair, 2 x 40 uA tails, about 6 kOhm of degeneration, K near 0.11 at tt, vmid from
       lvt diodes so that it follows the pair's gate voltage.
     - ``trim_range_up`` and ``trim_range_down`` at every corner; the range bench prints the tail
       drain voltages at both ends. Trim rows at slow with both signs of vos.
   * - R4
     - At fast the preamp gain falls to 4.4 to 4.7 and the noise estimate reaches 248 to 297 uV;
       noisy source resistors would add 180 uV.
     - high
     - Gain above 6 at fast, a noise-limiting pole at each preamp output, an lvt latch pair, source
       resistors noiseless with their share printed apart.
     - ``noise`` row at every corner; the bench prints gain, pole and each contribution.
   * - R5
     - Switching S half a clock before the calibration slot leaves 2.3% of a 50 mV step at the
       sampling edge, so the loop trims to a 1.1 mV residual in normal use.
     - high
     - S moves to vcal one and a half clocks before the calibration evaluation. The decision in
       between is discarded and flagged by cal.
     - ``slot_error`` row (own row, 0.05 mV) at slow and sf. The model bench carries the loop
       over 16,000 slots with steady +50 and -50 mV inputs and prints its wander.
   * - R6
     - Reset-switch leakage at fast drives an idle injection node to a rail, so the share gate
       leaks 1 to 3.5 nA into the hold, 0.8 to 2 mV of drift. Stopping the clock during a share
       leaves the hold on the reset switches.
     - high
     - Injection nodes parked at vss by their reset NMOS between steps and while run is low. After
       run falls no step starts and all controls are low within three clocks (four falling edges
       at the switches since the drivers' registers, T8). The coarse share
       NMOS is standard-vt, because an lvt one of its width leaks over 100 pA.
     - ``drift`` row at fast, with run dropped right after a slot and no initial conditions on the
       injection nodes; the bench prints the hold current. The logic bench drops run in every
       half clock of coarse, fine and background steps and checks the controls.
   * - R7
     - A die that needs more trim than the range never reverses in the fine phase, so ready never
       rises and S stays on vcal. The same happens with run low at release.
     - high
     - Fine phase bounded at 48 steps with ready asserted all the same, and S on inp while run is
       low before ready.
     - Logic bench cases with offsets of +45 and -45 mV and with run low from reset
       (``logic_bench``), on the RTL and on the synthesised netlist.
   * - R8
     - A stale decision at release can end the coarse phase after one wrong step, leaving hundreds
       of fine steps and blowing the trim run's CPU budget.
     - medium
     - Only decisions from evaluations that began with S settled on vcal count, and the first
       decision after release is discarded.
     - ``residual_offset`` and ``function`` rows at vos = -20 mV; the logic bench case with a wrong
       decision held at release.
   * - R9
     - sky130_fd_sc_hd flops take about 41 fJ of clock energy a cycle, so 25 ungated flops draw
       about 0.29 mW at 250 MHz.
     - medium
     - Every flop but the slot counter is clock-gated, and the slot counter is Gray-coded.
     - ``power`` row at tt, whose bench prints the controller's share from its own supply. The
       flow bench prints report_power of the routed controller in the background.

Second round
------------

The second round ran cases on the first cut on transistors (schematic netlists, copies of the
trim bench) and read its waveforms. S1 to S3 came from the plan alone, S4 to S6 from the range,
noise and decision runs, and S7 to S9 from a further reading of the fixes for S1 and S2 with
short transients of the bias, memory and preamp.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Power-up at slow with the hold and vmid at 0 V and rst_n low for 16 clocks. The search
       ran against a vmid that was still charging, ready rose after 0.8 us, and 3.5 us later
       the trip point was still beyond -40 mV. The trim bench waited 1.5 us in reset before
       its first clock, which hid this.
     - high
     - A counted preset after rst_n rises, with a charging branch for vmid during its first
       part (S7). The trim bench starts from power-up with every node at 0 V, the clock running
       and rst_n low for exactly 16 clocks.
     - Every ``residual_offset`` and ``function`` row, now from power-up;
       ``residual_offset_warm_reset`` at slow and fast.
   * - S2
     - 10 Ohm on inp and 2 kOhm on inn with vcal on inn: residual -0.53 mV at fast. The latch
       kicks op and on in common mode, the input pair's overlap carries it onto the gates, and
       with unequal source impedances it becomes an offset that calibration cannot see.
     - high
     - A cascode on the input pair (20/0.3 lvt), its gate set by a long lvt diode from the
       preamp tail and held by a 0.5 pF capacitor. The offset fell to at most 0.056 mV on the
       schematic at any corner, either way round.
     - ``residual_offset_source_inp`` and ``residual_offset_source_inn`` at every corner, each
       with a stretch row of 0.2 mV.
   * - S3
     - Steady 50 mV on inp through the background could let the controller take the next
       input decision for the calibration decision if it sampled out late.
     - checked
     - The controller sampled out at the falling edge that ends the evaluation. Since T3 the
       drivers register out at the rising edge that starts the next evaluation, before clkl
       rises, and the controller reads that register.
     - ``residual_offset_steady_input`` at slow, sf and fast; ``dec_capture_errors``; the
       flow's slack rows.
   * - S4
     - Below a hold of about 0.45 to 0.52 V an up step moves the trim back by 1 to 2 uV, past
       the lower knee of the characteristic.
     - low
     - None in the circuit. It lies within 0.03 mV of the saturated trim.
     - The model takes the characteristic from a DC sweep of the hold at each corner, fold
       included, and the logic bench's memory folds past the lower knee in its cases beyond
       the range.
   * - S5
     - Between holds of 0.7 and 1.2 V the fine step departs from a (Vr - Vh) by up to 16% at
       fast, from the share gates' channel charge, so a model with a alone misses its row.
     - medium
     - The model takes a from the capacitances and the injection term e for each direction from
       a share with no gap at the same corner, never fitted to the steps it is compared with.
     - ``model_fine_step`` at every corner. A fixed e for each direction left 13.6% at fast and
       sf, so e runs linearly in the hold between the two zero-gap shares (design notes).
   * - S6
     - The noise estimate was 230 uV at fast, and a cascode for S2 adds its own noise.
     - medium
     - The latch input pair went from 12 to 20 um, which lowers the latch term more than the
       cascode adds.
     - ``noise`` at every corner, with the cascode printed as its own contribution.
   * - S7
     - With the preset closed, the 5 uA vmid branch charges the hold and the vmid filter
       together, 19 pF, and settles within 1 mV only after 6.9 us at slow.
     - high
     - A charging branch of 16 mirror units into a diode stack 16 times wider runs during the
       first 256 clocks of a 384-clock preset and is off for the last 128.
     - Trim rows from power-up; ``residual_offset_warm_reset``.
   * - S8
     - A preset of 1,750 clocks would make a trim run about 315 CPU seconds at tt and the power
       run ten times longer.
     - high
     - The charging branch keeps the count at 448 clocks. The power bench synthesises the
       controller with an 8-clock preset, which only delays the background it measures. The
       trim bench's time step is held to 25 ps for the latch at fast from 16 clocks before the
       preset opens, with free steps before it, the window follows ready and the trackers run
       48 clocks, so a trim run at tt took about 160 CPU seconds and CI 1413 s on 8 cores. With
       the drivers' registers, five-clock steps and the third tracker, a trim run at tt took
       about 9 minutes beside other runs on the machine of the CI run on 8cf6571, and that CI
       run did not finish within its two hours (design notes, "Open after the retiming").
     - CI wall time in the README.
   * - S9
     - A cascode biased from vbnc puts the input pair in triode, and at the ends of the trim
       range the cascode keeps only tens of millivolts, so a range read from op - on comes
       from a compressed stage.
     - medium
     - The cascode gate tracks the tail (S2). The range bench reads the range where op equals
       on and prints the tail, pair and cascode margins at both ends.
     - ``trim_range_up`` and ``trim_range_down`` at every corner.

The same second reading raised three cases, found from the plan and the specification without
simulation. Each was checked on the first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - After a reset of 16 clocks at slow from 0 V, ready can rise with the trim several
       millivolts off, because the hold and vmid have not reached the trim centre. A bench that
       starts from the operating point in reset passes.
     - high
     - Held. Fixed as S1 and S7.
     - As S1.
   * - C2
     - If the controller sampled out on the next rising edge, it could take the decision on
       inp for the calibration decision, and the trim would walk to its end with a steady
       input. Co-simulation has no clock-tree delay.
     - high
     - Did not hold in co-simulation, since out was sampled at the falling edge that ends the
       evaluation (S3). The decision register of T3 samples at the next rising edge, but in the
       drivers, before the six-stage clkl buffer lets the latch evaluate again, so out still
       holds the decision of the evaluation before.
     - As S3; the drive bench prints ``dec_hold_ps``, the time from the capturing edge to out's
       earliest change.
   * - C3
     - Unequal source impedances turn the latch's kickback into an offset that calibration does
       not see, and benches with 1 kOhm on every input hide it.
     - high
     - Held, with -0.53 mV at fast. Fixed as S2.
     - As S2.

Work on the drawn core raised one more case, which changed the architecture and was reviewed
in the same way.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - With vcal on inn, 2 kOhm on inp and 10 Ohm on inn, the first input decision after each
       calibration slot went wrong at tt and fast (4 of 57 in the trim bench). S returns to inp
       at the falling edge right after the calibration evaluation, and its switching charge is
       still on the 2 kOhm gate 2 ns later, when the next evaluation begins.
     - high
     - sel and selb now cross together (two inverters against a transmission gate and one
       inverter) and S's NMOS devices went from 10 to 15 um, which cut the disturbance 10 to 15
       times at tt but left -6.7 mV at the preamp output at fast and +13.5 mV at slow. cal now
       also flags that first decision after the slot, so 13 of every 16 decisions compare inp
       with inn.
     - ``errors_source_inp`` and ``errors_source_inn`` at every corner. The trim bench's
       background pattern flips every 16 clocks, so the decisions after successive slots take
       both signs (T7).

Third round
-----------

The third round read the landed design as a whole (netlists, layout, benches, controller, flow,
model and the records of a CI run) and ran small loop models beside it. T1 to T6 were found in
the built design, and T7 to T11 in a reading of the plan's fixes before they were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The routed controller brings its controls out up to 2.3 ns after their edges at slow,
       which put a fine share inside the next evaluation, so the trim followed a steady input.
       With 50 mV steady on inp the trim bench left -1.10 mV at slow for the negative sign and
       +-0.64 mV at sf, where the own row (positive sign, slow and fast) read +0.46 mV.
     - high
     - Every switch control is registered again in the drivers (roltrim_retime) at the falling
       edge after it leaves the controller, and each share is gated by clock low, so no switch
       edge depends on the controller's delay and every share ends before clkl rises.
     - ``residual_offset_steady_input`` at slow, sf and fast with both signs; ``steady_shift``
       (the short bench with the loop held); ``share_gap`` and ``edge_shift`` on the drive
       bench; the flow's slack against the registers' setup and hold.
   * - T2
     - The background steps on every calibration decision, while one decision carries 142 to
       219 uV of noise against a 0.10 to 0.14 mV fine step. The model's trim wanders 0.14 mV rms
       with a 0.53 mV peak over 1 ms at fast, and no transistor row sees it.
     - high
     - A decision filter and a settle phase in the controller, and the trim bench run with
       seeded decision noise. Not built yet.
     - Not covered yet.
   * - T3
     - The controller sampled out at the falling edge, 2 ns after the evaluation began, with
       its input delay taken at 1 mV. Near the trip point the decision takes up to 1.46 ns at
       slow (0.05 mV), past the constraint.
     - high
     - out is registered in the drivers at the rising edge that starts the next evaluation,
       and the controller reads that register (dec) at the falling edge after it.
     - ``dec_capture_errors`` at fast with 100 mV of overdrive; the flow's input constraint on
       dec; the logic bench's comparator, whose delay grows as the overdrive falls.
   * - T4
     - Most measurements in the decks' control blocks had no known-answer test, and an error
       echoed by the power bench did not stop the run.
     - medium
     - Each judged figure computed in a deck has a test that runs its control block against a
       stand-in with a known answer, and every error stops the run.
     - tests/test_*_deck.py.
   * - T5
     - Each residual row read one level of the background's limit cycle, so a trim one fine
       step away in the same cycle went unjudged.
     - medium
     - The trim bench reads the residual at both levels: after the second tracker the loop
       runs for exactly one more slot and a third tracker reads the other level. The larger
       in magnitude is the figure.
     - Every ``trim.residual_mv`` row (``residual_a_mv``, ``residual_b_mv`` and
       ``level_step_mv`` are printed beside it).
   * - T6
     - The fine injection capacitor is undrawn, with 1 fF of estimated route, where the core's
       own 2.5 fF of wiring raised the fine step by about 18 uV per fF. The coarse share gate
       was sized for 64 fF against 126 to 145 fF drawn, and the stacked hold capacitors put
       hold on the shared electrode of one and vss on it of the other.
     - medium
     - The coarse share gate is resized and the range bench prints the coarse reach after 128
       steps. The hold stack has vss on its shared electrode. The injection capacitors move
       into the drawn core with the rest of the layout, which is not built yet.
     - ``trim_range_up``, ``trim_range_down`` and ``fine_step``; the coarse reach printed by the
       range bench. The drawn injection capacitors are not covered yet.
   * - T7
     - Counting the first decision after a slot again (14 of 16) with the retimed S: with
       2 kOhm on inp S's charge made that decision up to about 2 mV wrong input-referred.
     - high
     - 13 of 16 stays. The background pattern now flips every 16 clocks, so the decisions
       after successive slots take both signs.
     - ``errors_source_inp``, ``errors_source_inn``, ``function`` and ``function_typical``.
   * - T8
     - After retiming the switches run one clock behind the controller, so a clock stopped
       low three clocks after run falls leaves a share gate on for the whole stop.
     - high
     - The stop rule is counted at the switches: the clock may stop, low, only after the
       fourth falling edge after run falls. The drift bench stops it at exactly that count,
       through the drivers, after a step launched at the last edge before run falls.
     - ``drift`` at fast (three vos); the logic bench's stop case; the drift pattern's tests.
   * - T9
     - Retiming adds a clock of latency that the controller, the benches and the model would
       not carry: the controller would read a parked switch and S on vcal a clock early and cal
       would flag the wrong decisions.
     - high
     - A step takes five clocks. The controller keeps mirrors of the drivers' registers and
       tests the switch side, cal moves with S, and the ready chain gained a stage. The trim
       bench's timeline comes from the same pipeline (``reg_lag``, ``step_clocks``).
     - ``logic_bench`` and ``logic_reset``; every trim row. The model's loop does not take the
       pipeline yet.
   * - T10
     - With a decision filter, a 17-slot steady trim run can take at most 4 steps, so a bias
       of the calibration decision under a steady input would pass unseen.
     - high
     - The steady input is judged where it arises, in a short bench with the loop held that
       reads the calibration trip point with inp at 0, +-50 and +-100 mV, besides one steady
       trim run per sign and corner. The controls' delay is not swept on transistors, because
       no switch edge moves with it.
     - ``steady_shift`` at slow, sf and fast.
   * - T11
     - The routes between separately drawn leaves (clkl and sel to the core, hold and vmid
       from the capacitors, outa and outb to the SR latch) would be in no main row.
     - medium
     - The SR latch moves into the core and the assembled macro gets its own configuration.
       Not built yet.
     - Not covered yet.
