Design review table
===================

Each finding of the design reviews of the plan (R1–R10 on the first plan, R11–R19 on the first
transistor loop, R20–R24 on the revised plan), the fix that the design carries, and the test or run
that covers it. "Covered" names a run that was made; "open" names what is still to be built, and
the item on ``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - id
     - failing case
     - severity
     - fix in the design
     - covered by
   * - R1
     - The ÷2 chain counts down and CK4 rises where c does not step: ±4 UI count errors.
     - high
     - A synchronous Johnson ÷4 (``cells/tspc_div4.sch``) whose Gray state counts up; CK4 = ¬g1
       rises at the wrap to 0, where c steps.
     - ``benches/clk_lib.py`` count check inside every settle run's fit (count, c and R1 errors);
       settle bench decode check against CKV_T's own edges. Open: the retimer sweep on
       transistors (``retimer_monotonic``, ``retimer_step`` pending).
   * - R2
     - sa and sb too close at slow; the CK4 lag eats the sampler margin.
     - high
     - The Johnson state is sampled at FREF and FREF + D and the logic takes the copy away from its
       transition by ε; θ corrected by θ_ck4; hysteresis on the select.
     - tdc bench checks sa and sb at each corner (``sab_errors``); settle bench decode check. Open:
       d, w and θ_ck4 are typical constants (``logic_state_window`` pending).
   * - R3
     - The search's residual rails the fine bank and the search repeats forever.
     - high
     - Nearest-code step after each search; R_R loaded from R_V; a 128-unit fine bank.
     - settle bench from reset at every corner (``lock_typ``, ``lock``). Open: re-centring
       (``logic_recentring``).
   * - R4
     - Logic on CKR cannot start itself; LOCK stays with FREF lost.
     - high
     - Enables and start codes are asynchronous-reset values.
     - settle bench starts from reset with no register write. Open: the watchdog
       (``logic_watchdog``) and its logic bench case.
   * - R5
     - The logic timed at 8 ns while CKR cycles can be 6.8 ns.
     - medium
     - q registered at CKR_CAP, then on CKR; decode and filter pipelined over four stages (5.2
       cycles of latency, gains set for it).
     - Open: the flow bench (``setup``, ``hold`` pending).
   * - R6
     - The loop constants give 1.33 MHz at +15 % loop gain.
     - medium
     - Gains re-derived for the 5.2-cycle latency: α 0.0359, ρ 1.50e-4.
     - Open: the model bench (``bandwidth``, ``peaking`` pending).
   * - R7
     - 48 TDC stages leave too little step and range margin.
     - medium
     - Replaced by R23: 46 stages on CKV/2.
     - tdc bench at every corner (``tdc_step``, ``tdc_range`` and the mismatch rows): 16.11 ps at
       slow, 373 ps at fast, 363.7 ps at fast with mismatch (the CI run of commit d881814).
   * - R8
     - A 4 mA tail peaks the tank nodes beyond 1.5 V.
     - medium
     - 2.5 mA tail; fine bank behind a capacitive divider.
     - dco bench ``peak_v`` at every corner. Open: R13's per-terminal stress row.
   * - R9
     - The jitter budget was too optimistic; fine step 200 kHz.
     - medium
     - Fine step ≤ 150 kHz; K̂_DCO from R_V with ε.
     - dco bench ``fine_step_khz`` at every corner. Open: jitter by source (``jitter``).
   * - R10
     - Transistor benches far over CI's time.
     - high
     - Loop started in lock; the TDC cut to 46 stages on CKV/2 and the retimer to its device
       budget (R19, R20).
     - ``.ci/run`` time and the bench times in the README.
   * - R11
     - The DCO's lowest code at slow, Q 10, does not start (loop gain 0.95).
     - high
     - Open: start-up loop gain ≥ 2 at slow on every coarse code, shown from a ≤ 1 mV kick.
     - Open (later work).
   * - R12
     - The Johnson ÷4 counts to only 4.3 GHz at slow, against the DCO's 4.28 GHz top.
     - high
     - Open: counts to 1.1 × the top at each corner.
     - Open (later work).
   * - R13
     - Peak 1.507 V at fast, top code.
     - medium
     - Open: an AMP table by coarse code, the limit on gate–source, gate–drain and drain–source.
     - Open (later work).
   * - R14
     - The state window moves ±44 ps over corners; the decode holds ±20 ps.
     - high
     - Open: d, w and θ_ck4 learned by the logic.
     - Open (``logic_state_window``).
   * - R15
     - The serializer's buffer shares VDDD; 6 mV of FREF-rate ripple breaks the spur.
     - medium
     - Open: VDDO for the serializer branch, MIM decoupling, package models in the loop deck.
     - Open (later work).
   * - R16
     - Benches drive blocks from ideal pulses; FREF has no receiver.
     - medium
     - The tdc bench drives CKV_T from the buffer's TDC branch and FREF through 50 Ω. Open:
       ``fref_buf`` and the other benches.
     - tdc bench deck. Open (later work).
   * - R17
     - The TDC's 4 GHz CKV pulse dies at stage 46 at slow.
     - high
     - CKV/2 down a single-ended fast line, wire load on every node.
     - tdc bench at every corner (``last_pulse_ps``): 225 ps at slow, 4.7 fast-stage delays (the CI
       run of commit d881814).
   * - R18
     - A fixed typical TDC gain puts the fast corner's bandwidth over the limit.
     - high
     - Open: TDC normalisation in the logic.
     - Open (``logic_tdc_normalisation``).
   * - R19
     - The retimer deck runs 27 s of one core per simulated ns; the loop deck 70–80 min.
     - high
     - TDC ≤ 720 devices, retimer ≤ 200; the loop deck started with its phase error applied.
     - The loop bench in CI at every corner: the deck takes 22–30 minutes (the CI run of commit
       d881814); the README's bench times.
   * - R20
     - The revised budget summed to 90 min before the model, logic and flow.
     - high
     - Every deck priced at 9 ms per device-ns; the retimer in 4 chunks.
     - ``.ci/run`` time. Open: the chunked retimer sweep.
   * - R21
     - The loop deck's start codes put the DCO 9.1 MHz off; the rail ramp rings.
     - high
     - Start codes corrected on the transistor DCO alone (``benches/loop_lib.py``). Open: rails
       through package models over 20 ns.
     - loop bench prints ``fi_shift`` and ``f_start_mhz``: the start is still 3.8 MHz low at typ
       (the CI run of commit d881814), open.
   * - R22
     - One fixed tail cannot hold both the slow bottom code's start-up and the fast top code's
       peak.
     - high
     - Open: the tail follows the coarse code through an AMP table.
     - Open (later work).
   * - R23
     - 40 TDC stages need a 11.2–12.1 ps typical step.
     - medium
     - 46 stages.
     - tdc bench at every corner.
   * - R24
     - Learning needs ε to sweep; after a FREF loss it stands still.
     - medium
     - Open: learning ends when ε has filled its bins; the re-arm reloads the reset codes.
     - Open (``logic_state_window``, ``logic_watchdog``).
