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
       settle bench decode check against CKV_T's own edges; the retimer sweep on transistors in four
       chunks (``benches/retimer.py``): 0 backward steps and 1.40 / 1.00 LSB at typ / slow in the CI
       run of 7035b87; fast 0 and 1.07 LSB from the same run's chunks with the normalisation of the
       next commit (README).
   * - R2
     - sa and sb too close at slow; the CK4 lag eats the sampler margin.
     - high
     - The Johnson state is sampled at FREF and FREF + D and the logic takes the copy away from its
       transition by ε; θ corrected by θ_ck4; hysteresis on the select.
     - tdc bench checks sa and sb at each corner (``sab_errors``); settle bench decode check
       (``settle_decode``, 0 at every corner); the retimer sweep (R1). d, w and θ_ck4 are learned
       (R14); the state samplers read rising and falling g bits within 2.8 / 5.1 / 1.0 ps (row
       ``sampler_skew``), and the sweep's count errors at slow are gone (the CI run of 7035b87).
   * - R3
     - The search's residual rails the fine bank and the search repeats forever.
     - high
     - Nearest-code step after each search; R_R loaded from R_V; a 128-unit fine bank.
     - settle bench from reset at every corner (``lock_typ``, ``lock``); hitless re-centring in the
       logic bench's ``drift`` case, and ``band_low``, ``band_high`` (lock held on the fine bank's
       outer codes): met in the CI run of 7035b87.
   * - R4
     - Logic on CKR cannot start itself; LOCK stays with FREF lost.
     - high
     - Enables and start codes are asynchronous-reset values.
     - settle bench starts from reset with no register write; logic bench ``power_up``,
       ``reset_in_search`` and ``fref_stop`` (the watchdog's re-arm): met in the CI run of 7035b87.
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
     - model bench at every corner: 1.027 MHz, 0.76 dB with the learned TDC gain; 0.65–1.58 MHz
       with the reset constants (build/work-model/final2-typ, -slow, -fast).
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
     - dco bench ``fine_step_khz`` at every corner (row ``fine_step``); model bench jitter by
       source (linear sum 0.79–1.01 ps with the dither's own share) and the time-domain run at the
       worst lock phase, 0.73 / 1.05 / 0.52 ps with the phase error's offset and dither (rows
       ``jitter`` and ``spur`` met, the CI run of 7035b87).
   * - R10
     - Transistor benches far over CI's time.
     - high
     - Loop started in lock; the TDC cut to 46 stages on CKV/2 and the retimer to its device
       budget (R19, R20).
     - ``.ci/run`` time and the bench times in the README: 103.6 minutes in the CI run of 7035b87
       (99.2 in that of 926402b), over the 75 and the revised plan's 85: open. The settle and loop
       benches shared their fits and the settle run through a cache then (since removed, R25); the
       retimer sweep and the loop decks set the time.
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
     - The limit on gate–source, gate–drain and drain–source (the dco bench's ``peak_v``, row
       ``dco_stress``; the largest voltage between any terminals is reported as ``peak_any_v``).
       Open: the AMP table by coarse code (R22).
     - dco bench at fast: 1.455 V at an off coarse switch, gate to drain (a hand run of
       signoff sim, not kept); 1.507 V between the pair's gate and bulk, which the limit does not
       hold.
   * - R14
     - The state window moves ±44 ps over corners; the decode holds ±20 ps.
     - high
     - d, w and θ_ck4 learned by the logic at start-up and tracked in lock (doc/design.md, "Logic:
       calibration and sequencer").
     - settle bench at every corner (0 closed-loop count errors); the window is learned for each
       kind of divider edge; logic bench ``window_move`` (±60 ps in lock) met; loop bench 0 count
       errors at every corner (the CI run of 7035b87). Open: the logic bench's corner_slow sweep,
       84 of 2,000 samples a count off with its random reading over the clock path's whole window
       (``logic`` pending).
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
     - The logic learns the TDC period and the rise/fall offset (doc/design.md).
     - settle bench: the learned step within 0.2 % of each corner's TDC fit; model bench: 1.027 MHz
       at every corner with it, 1.58 MHz at fast with the typical constant.
   * - R19
     - The retimer deck runs 27 s of one core per simulated ns; the loop deck 70–80 min.
     - high
     - TDC ≤ 720 devices, retimer ≤ 200; the loop deck started with its phase error applied.
     - The loop bench in CI at every corner: the deck of 168 ns takes 44–54 minutes under CI's
       load (the CI run of 7035b87); the README's bench times.
   * - R20
     - The revised budget summed to 90 min before the model, logic and flow.
     - high
     - Every deck priced at 9 ms per device-ns; the retimer in 4 chunks.
     - ``.ci/run`` time; the retimer sweep in four chunks: 126–128 core-minutes at typ, 110 at slow
       alone, over the plan's 100 (build/work-ret); 62–65 minutes a corner in the CI run of 7035b87.
   * - R21
     - The loop deck's start codes put the DCO 9.1 MHz off; the rail ramp rings.
     - high
     - Start codes corrected on the transistor DCO alone (``benches/loop_lib.py``). Open: rails
       through package models over 20 ns.
     - loop bench prints ``fi_shift`` and ``f_start_mhz``: the start is still 3.8 / 4.0 MHz low at
       typ / slow (the CI run of 7035b87), open (doc/failures.md, "Loop deck: the transistor DCO
       starts 3–4.5 MHz low"); the model starts from the deck's own frequency, and the step's
       response agrees with it to 9.8 / 6.3 % (``model_agreement``).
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
     - Learning ends when ε has filled 8 groups of 4 bins (at slow a 16 ps step leaves single bins
       empty: doc/failures.md); the re-arm reloads the reset codes.
     - logic bench ``exact_32`` and ``fref_stop`` (met in the CI run of 7035b87).
