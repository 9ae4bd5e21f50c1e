Design review table
===================

Each finding of the design reviews of the plan (R1–R10 on the first plan, R11–R19 on the first
transistor loop, R20–R24 on the revised plan, R25–R41 on the first design at every corner, R42–R46
on the plan's revision for them, R47–R50 from runs outside the corners, I25, I26 and I30 from issues 25, 26 and 30), the fix that the design carries, and the test or run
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
     - model bench at every corner in the CI run of f771ad0: 1.035–1.076 MHz, 0.74–0.75 dB with the
       learned TDC gain; 0.66–1.49 MHz with the reset constants.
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
     - ``fref_buf`` (``cells/fref_buf.sch``, 4/2 then 12/6 µm) between the pad and the TDC and
       retimer in the top and in every deck that takes FREF, from a pad source with 100 ps edges
       through 50 Ω; CKV from ``cml2cmos`` on the tank's swing in the retimer deck, the clock-path
       fit and the loop's sampler runs; the DCO's rows on the real buffer.
     - tdc, retimer, settle, loop and model benches at every corner in the CI run of 4c35453 (R30).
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
     - settle bench: the learned step within 0.2 % of each corner's TDC fit; model bench in the CI
       run of f771ad0: 1.035–1.076 MHz at every corner with it, 1.49 MHz at fast with the typical
       constant.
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
     - loop bench row ``loop_start``: the codes held at the lock state through the operating point
       (the logic's outputs are 0 there) and the fine check over the deck's own start window put the
       tank 0.66 / 0.49 fine steps from 4.0 GHz at typ / slow in the CI run of 4c35453, but 7.98 at
       fast (open: ``ilitrace:spec:loop_start``); the rails through package models are still open
       (``supplies`` on ``signoff/pending``).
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
   * - R25
     - Benches shared results through a cache: the settle and loop benches took the retimer
       bench's fits, the loop bench the settle bench's lock state.
     - high
     - No shared results and no cache: every bench runs what it needs at its corner in its own
       folder. The loop bench finds its own start state from its own short runs (clock path and the
       retimer's samplers on the top's CK4, TDC fit, DCO fit and fine check at the deck's step) and
       computes the learned registers from them as the logic learns them.
     - ``tests/test_retimer.py`` and ``tests/test_loop_start.py`` (each fit in the bench's own
       folder; the start registers); the CI run of cd5a2dd: no bench reads another's results, and the
       settle and loop benches run alone at typ by ``signoff sim`` give its figures (README).
   * - R26
     - CI at 103.6 of its 120 minutes with the cache; removing it adds about 75 core-minutes.
     - high
     - Cheaper benches, each saving measured against the setting it replaced (``doc/failures.md``):
       shorter DCO windows, bracketed TDC aperture searches on small decks, a narrower R-sampler
       search, the loop's fine check at the deck's own 5 ps step, KLU in the model's retimer deck; a
       larger step in the retimer deck was measured and refused (7.5 and 10 ps move TDC codes). The
       retimer's four chunks run at nice 10, so the serial loop decks are not slowed by them.
     - ``.ci/run`` on a clean clone of cd5a2dd: 64.0 minutes (spec check 3,509 s, logic fault 285 s),
       every row met before still met; each cut's comparison in ``doc/failures.md``, the bench table
       in the README and ``doc/design.md``.
   * - R27
     - At slow the bottom code's tank decays in the dco bench's read window; band tops from coarse 7
       down still shrink.
     - high
     - Open: an AMP table by coarse code for a start-up loop gain of at least 2 at slow; start-up
       from a kick of at most 1 mV as a row; a frequency reader that fails on a decaying envelope.
     - Open (``dco_amp_table`` on ``signoff/pending``).
   * - R28
     - At slow T − D = 99 ps against the state's window w = 99 ps: a band of FREF phases where both
       samplers read at random (corner_slow: 84 of 2,000 samples a count off).
     - high
     - Open: D near T/2; min(D, T − D) − w − skew ≥ 15 ps as a row.
     - Open (``ilitrace:spec:logic`` on ``signoff/pending``).
   * - R29
     - Every block on one rail with no decoupling; the model's spur leaves supply ripple out.
     - high
     - Open: VDDO, kit MIM decoupling, package models in the loop deck, ripple in the model's spur.
     - Open (``supplies`` on ``signoff/pending``).
   * - R30
     - Ideal clocks into the retimer deck, an ideal FREF, the clock-path fit on an ideal sine, the
       DCO's rows on a stand-in load.
     - medium-high
     - ``fref_buf`` in every deck that takes FREF; the retimer deck's CKV_D and CKV_T from
       ``cml2cmos``'s branches on a 4 GHz sine of the tank's swing at the corner (the bench's own DCO
       run) behind R_p/2 a side; the clock-path fit and the loop's sampler runs driven the same way;
       the DCO's rows on the real buffer (the stand-in load is gone); rows ``buffer_duty`` (48–52 %)
       and ``buffer_edge`` (≤ 40 ps) into the serializer's 80 fF at every corner. Not yet: the model
       bench's sampler deck takes CKV_D from a source with the buffer's measured edges but no output
       impedance (the buffer there would take it past its 5-minute budget).
     - dco bench rows ``buffer_duty``, ``buffer_edge``; retimer bench (``tank_swing_v``); the CI run
       of 4c35453 at every corner.
   * - R31
     - The loop deck starts 35–40 fine steps off lock; the agreement figure passes a gain of ×1.5.
     - medium-high
     - The codes held at the lock state through the operating point; the fine check over the deck's
       own start window at its own step, moving FI until the tank is the nearest to 4.0 GHz (at most
       three runs); the comparison from the loop's first answer (closing edge + F2 + 1), on the
       tank's phase (``step_error_pct``) and on φ_E (``step_error_phie_pct``); a fine code at a
       bank end fails row ``fi_clamped``.
     - loop bench rows ``loop_start`` (±1 fine step: met at typ and slow, 7.98 at fast, open) and
       ``fi_clamped`` (0 at every corner) in the CI run of 4c35453; ``model_agreement`` 2.0 / 1.4 /
       0.9 % and ``step_error_phie_pct`` 12.2 / 9.2 / 8.5 % from the loop's first answer;
       ``tests/test_loop_agreement.py``.
   * - R32
     - 4–9 of 460 TDC bits are mid-rail when the code is read.
     - medium
     - Open: regenerating samplers, or a decode shown right whichever way each undecided bit falls.
     - tdc bench prints ``undecided_bits``; open (later work).
   * - R33
     - The retimer rows are judged on the bench's own normalisation.
     - medium
     - The rows hold the logic's own φ_E: each mode's captures, as its capture registers held them,
       replayed through ``ilitrace_logic`` in Icarus, which learns its TDC period and rise/fall
       offset from the sweep's codes and then decodes the judged edges; the bench's fit is printed
       beside them (``fit_step_error_lsb``).
     - retimer bench at every corner in the CI run of 4c35453; ``tests/test_retimer.py`` (replay
       learning, a known and a garbled replay log).
   * - R34
     - HOLD in lock drops lock and returns the codes to their reset values.
     - high
     - Lock, its counters and any restart held while HOLD is set; R_R reloaded from R_V at its
       release.
     - logic bench case ``hold`` (30 µs of HOLD in lock, the eight learned values read over SPI):
       met in the CI run of cd5a2dd
   * - R35
     - The bandwidth and peaking rows take the loop gain as 1.
     - medium-high
     - The model bench runs the logic's own learning (``benches/logic/tb_learn.sv``: reset to lock
       on a behavioural loop from its own runs at the corner) and sets the loop gain from the learned
       K̂_DCO and TDC period against the corner's transistor gains; the PI gains, dither and latency
       are read from ``rtl/`` (``read_rtl``), which fails if its two copies of the gain registers'
       reset values differ.
     - model bench at every corner in the CI run of 4c35453; ``tests/test_model.py`` (a gain changed
       in a copy of ``rtl/`` moves the bandwidth in proportion).
   * - R36
     - K̂_DCO and the mid step telescope to a window's end samples: one count error moves K̂ by 16 %.
     - medium
     - A window whose end samples fail the select's agreement test is taken again (at most three
       times).
     - logic bench case ``kdco_count_error`` (a count error at one window's end, a 4-cycle slip at
       another's): K̂_DCO +0.08 %, mid step −1.5 % (−16.2 % and +12.1 % before); met in the CI run of cd5a2dd
   * - R37
     - The fallback case never switches path in lock; loss-of-lock restarts never reach FAIL.
     - medium
     - Losses counted: the fourth before lock has held 4,096 cycles ends in FAIL.
     - logic bench cases ``fallback_f`` (lock on F, then FORCE_R: lock held, no search) and
       ``out_of_range`` (cal_fail after 7,233 cycles); met in the CI run of cd5a2dd
   * - R38
     - DCO stress at AMP 3 and at the high-current crossing never simulated.
     - medium
     - Open: stress at every AMP code a register can select, and at the crossings.
     - Open (``dco_amp_table`` on ``signoff/pending``).
   * - R39
     - The model's TDC has no DNL; its apertures come from an ideal CK4 edge.
     - medium
     - The model's quantiser takes each stage's instant from the bench's own line run (its INL over
       one period is 0.8–1.6 LSB); the samplers' apertures on the CK4 of ``tspc_div4`` and
       ``tspc_cnt3`` (CKV_D from a source with the buffer's measured edges).
     - model bench at every corner in the CI run of 4c35453.
   * - R40
     - The drawn core's 405 µm trunks carry about 0.25 nH and 110–220 fF.
     - medium-high
     - Open: a compact floor plan, trunks of about 150 µm, their inductance in the coil's model.
     - Open (``dco_core_layout`` on ``signoff/pending``).
   * - R41
     - Records named hand-run folders that were not kept; two files had no generator; the dither test compared a stored
       file; the logic fault aimed at a failing row; README counts and times not the bench's;
       ``.ci/run`` took a fixed interpreter path.
     - low
     - No such folder named; ``tests/cases/il_dither_q10.py`` writes the dither test's values and
       the test regenerates them; ``benches/plot_dco.py`` (``make dco-plot``) writes
       ``doc/dco_tuning.png``; every bench prints its own ``cpu_minutes`` and ``wall_minutes``, from
       which the README's bench times come; ``.ci/run`` uses the python3 that PATH gives and installs
       Debian's python3-venv where it has no venv module.
     - ``tests/test_model.py`` (the dither values regenerated); the CI run of cd5a2dd (empty HOME). The logic fault still aims at
       the row ``logic``, which fails one check until R28 is mended (open, on ``signoff/pending``).
   * - R42
     - The spacing rule held at the corners only; one mismatch seed and the slow top code leave
       4–5 ps.
     - high
     - Open: the rule on the mismatch seeds and at the shortest period the search visits.
     - Open (with R28).
   * - R43
     - A step-response figure cannot fail one more cycle of latency and passes a gain of ÷1.5.
     - high
     - The first CKR edge at which the fine code moves after the step equals the step's edge plus the
       pipeline's F2, read from the design's pipeline table (row ``latency_error``); the run's own φ_E
       replayed through the model's filter and fine step against the tank's phase, the step and the
       start ramp removed, gives the loop gain seen (row ``loop_gain``, within 20 %).
     - loop bench at every corner in the CI run of 4c35453: ``latency_error`` 0, loop gain 0.941 /
       0.958 / 0.952; ``tests/test_loop_agreement.py`` (gain ×1.5 reads 50 %, ÷1.5 33 %, one more
       cycle of latency 6 edges).
   * - R44
     - The 85-minute target assumed 9 ms a device-ns and perfect packing; the same tree took 139
       minutes on another machine of the same kind.
     - high
     - Every line priced at 11.3 ms and 7 cores; faults aimed at benches of at most 5 minutes alone;
       a third kept in hand below CI's 120 minutes.
     - ``.ci/run`` on a clean clone of cd5a2dd: 64.0 minutes, 464 core-minutes, 7.25 cores on
       average; 21–26 minutes left against 85 and 90 (README, "Bench times").
   * - R45
     - Even 150 µm trunks put f_high at slow at 4.02–4.07 GHz.
     - medium-high
     - Open: the coil drawn for 1.0 nH less the trunks' estimate; the bands re-centred on the
       extracted core.
     - Open (``dco_core_layout`` on ``signoff/pending``).
   * - R46
     - Regeneration in every TDC bit costs about 990 devices against 720.
     - medium
     - Open: regenerating samplers within the limit, or the decode shown both ways.
     - Open (with R32).
   * - R47
     - DCO stress at ff, 1.26 V, 125 °C with low-value passives: 1.625 V.
     - high
     - Open: a swing control that does not follow the bias resistor's spread.
     - Open (``dco_amp_table``; the crossings are not run yet).
   * - R48
     - State-sampler skew 16.0 ps at fs and 29.7 ps at ff, 1.26 V, 125 °C.
     - medium
     - Open: sb's input stack balanced; the skew held at the skewed corners.
     - Open (the crossings are not run yet).
   * - R49
     - A ½ UI FREF phase hit in lock loses lock and restarts the band search.
     - medium
     - Loss window of 16 cycles (the latency is 5.2); a loss with the integrator within ±48 fine
       LSB re-locks from ALIGN on the same codes; no re-centring while the magnitude of φ_E exceeds ½.
     - logic bench case ``phase_hit``: ½ UI, no loss, back in 0.32 µs (6.42 µs and a band search
       before); 1.5 UI, one loss, relock from ALIGN in 0.75 µs on the same codes; met in the CI run of cd5a2dd
   * - R50
     - The logic's own normalised figure reaches 2.14 LSB where the first transition changes
       polarity.
     - low
     - The logic learns its period and offset from the sweep's own codes (R33's replay): 358 in Q10
       against the fit's 354 at typ (signoff sim on 2f8a963, analysed again with the start check of
       d2ad980), where the TDC fit had put 398.
     - retimer bench at every corner in the CI run of 4c35453.
   * - I25
     - No start at the reset codes at ss, 1.14 V, −40 °C, wcs, Q 10.
     - high
     - Pair 192/0.13 µm: gm − gds 13.5 mS there, same bias.
     - dco bench row ``dco_cold_start`` at slow: +58.3 %/ns.
   * - I26
     - Retimer sweep at fast: a 16 ps step read 2.08 LSB; falling transitions only at even stages.
     - low
     - Odd stage's M13 0.8: late decisions settle as the even stage's.
     - tdc_code_hold at fast 2.41 to 1.43 LSB; retimer at fast 1.34 (signoff sim, 0c158d6).
   * - I30
     - The drawn core's top code below 4.10 GHz at typ (4.014 GHz).
     - medium
     - Open after three attempts: tank wiring cut in the layout (4.084 GHz). CFIX 21.5 µm met it with the TDC period learned from the line's start, which failed 4 more logic checks: both left out.
     - core bench of ``signoff/dco_core.toml`` in CI; model row ``tdc_wrap``; pending ``dco_core:spec:range_high``, ``tdc_reach``.
