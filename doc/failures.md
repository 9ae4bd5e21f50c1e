# Design failures

Each failure met while designing: what failed, its cause, its fix. Newest last.

## Logic: decode and filter in one CKR cycle missed timing
- Failed: the plan's 2.2-cycle latency (TDC decode, phase detector, PI filter and fine thermometer
  in one CKR cycle after the two capture registers) gave 10–21 ns paths against 6.5 ns on the slow
  library (1.08 V, 125 °C), in a Yosys synthesis and an OpenROAD placement estimate.
- Cause: the TDC priority encoder became a 51-level mux chain; carry chains, the multiply, the add,
  the clamp and the thermometer ran in series; the 128-bit thermometer written as 128 comparisons
  became a 128-long chain.
- Fix: a log-depth one-hot TDC decode, comparisons on the one-hot vector, constant multipliers, a
  two-level thermometer decode, and four pipeline stages after the captures: latency 5.2 cycles,
  with the loop gains set for it (doc/design.md, "Loop constants").

## Logic: stale sampler select during the band search
- Failed: ±4 UI count errors, 10–21 per 300 cycles, with CKV at 225–280 ps.
- Cause: `sel_fall` came from θ of 4–5 cycles back, while FREF moved up to 0.15 CK4 period a cycle
  during the search.
- Fix: θ is carried forward by the measured frequency error, using only a value that agrees with
  the one before: no errors in the same runs.

## Logic: empty pipeline after a preloaded start railed the fine code
- Failed: on a start preloaded "in lock", the empty pipeline reached the filter as an 11.7 UI error,
  railed the fine code and pushed φ_E to 0.22 UI.
- Cause: samples with no TDC transition (after reset) were decoded as real phase errors.
- Fix: a sample whose TDC code has no 0→1 transition is held like a glitch: largest φ_E 0.035 UI.

## Clock path: the ripple ÷2÷2 and its re-registered copies
- Failed: with the planned ripple chain (second ÷2 clocked from the first's QB) and `state_reg`
  re-registering b1 b0 on both CKV_D edges, the copies A and B were wrong at every corner: in the
  settle bench's transistor fit at typ, 35 count errors (A 35, B 71); slow 35/35/62; fast 0/17/62
  (hand runs of `benches/clk_lib.py`, build/work-clk/run_CORNER, not kept).
- Cause: in this kit a TSPC flip-flop's clock-to-Q is 84–178 ps and its setup 70–90 ps at slow (a
  fanout-of-4 inverter takes 90–96 ps at slow), so b1 of the ripple chain settles 224–449 ps after
  CKV_D, longer than the 244–256 ps CKV period: no register on CKV can take b1 b0 as one state, and
  the plan's ≤ 50 ps clock-to-Q is out of reach.
- Fix: a synchronous Johnson ÷4 (two TSPC flip-flops on CKV_D; its state is a Gray code that
  settles one clock-to-Q after each edge, one bit at a time) sampled directly by FREF at the TDC's
  start (sa) and again at FREF + D, D ≈ T/2 (sb); the logic takes the copy away from the state's
  transition window, by ε (doc/design.md, "State samples"). `state_reg` and the ripple chain are
  gone; CK4 is still the wrap to state 0, where c steps (R1).

## DCO: cross-coupled pair too narrow
- Failed: with a 24 µm pair the swing grew 1 % a nanosecond and the frequency drifted inside the
  measuring window.
- Cause: gm 8.9 mS, a loop gain of about 1.1 against the tank's loss.
- Fix: 64/0.13 µm, gm 12.8 mS a side at typ (gm·R_p ≈ 3.5); the tank settles in about 8 ns.

## DCO: tank started by `.ic`
- Failed: frequencies drifted 3 MHz within a window and a mid step read 6.5 MHz (it is 2.4).
- Cause: the operating point was solved with VP and VN held apart, which charged the bank plates and
  the fine bank's divider node to wrong DC values that took about 10 ns to settle.
- Fix: the tank starts on its true operating point with a current kick (drift ≤ 10 kHz).

## DCO: bias current too high
- Failed: 4.5 mA tail, 0.85 V swing, 1.58 V peak on the tank (R8).
- Cause: the β-multiplier's resistor (12 µm) set 48 µA a branch.
- Fix: 20 µm rppd and 8/1 PMOS: 25.6 µA a branch, 50 µA outputs, 2.5 mA tail.

## DCO: mid bank not binary
- Failed: the mid LSB was 1.04 fF against 1.65 fF per unit at the MSB; the 31→32 step was 2.6 LSB.
- Cause: fixed-size plate pull devices loaded the small units more than the large ones.
- Fix: every bit is made of exact copies of its unit, pull devices included (m = the bit's weight).

## DCO bench: figure names
- Failed: the bench printed `dco.f_low_ghz`, which signoff did not take.
- Cause: signoff adds the bench's name itself.
- Fix: the bench prints `f_low_ghz` and the other names without the prefix.

## TDC: two inverters a stage too slow
- Failed: 76 ps a stage at typ and 106 at slow: 5.5 ns through the line at slow, against the code's
  valid-by limit of 3.8 ns.
- Cause: each line inverted twice a stage.
- Fix: one inverter a line a stage, with two stage flavours (even: sampler on FREF's rising edge;
  odd: the complement, on its falling edge).

## TDC: odd and even samplers decided 9 ps apart
- Failed: steps alternated 18 and 0 ps.
- Cause: the odd sampler (PMOS-input) decided later than the even one.
- Fix: odd sampler's tail 2→4 µm and input pair 0.8→1.6 µm; about 0.5 LSB of odd/even spread is
  left at fast (open).

## TDC: first CKV edge after the gate opened 5 ps late
- Failed: the first edge through the CKV gate was 5 ps slower than the rest.
- Cause: the gate's hold signal rose 110 ps after FREF and switched in its transistor mid-edge.
- Fix: that transistor 0.4 µm against FREF's 2 µm: 0.07 ps now.

## TDC bench: a quiet-line prediction missed 10 bits
- Failed: the bench's first method, one clean edge traced through a quiet line, mispredicted 10
  bits.
- Cause: a stage's delay depends on CKV activity and on the edge's distance from FREF (the FREF line
  is 20 ps slower over 51 stages with CKV running).
- Fix: the bench measures with CKV running, on an edge well behind FREF, with the samplers' measured
  timing.

## TDC: falling CKV edges read 24 ps off (open)
- Failed: the samplers place falling CKV edges about 24 ps (2 LSB) away from rising ones.
- Cause: not found; a balanced split of the data inputs made no difference.
- Fix (workaround): no figure and no logic uses falling edges (the logic takes ε from rising edges).

## TDC: CKV dies in the fast line at slow (open)
- Failed: at slow the 4 GHz CKV pulse shrinks along the fast line and is gone near stage 30; the
  tdc bench exits with an error at slow, so tdc_step (slow) and tdc_range (slow) have no figure.
- Cause: a half period is only about 2.7 stage delays at slow; rise/fall asymmetry of the single
  inverters (and the samplers' changing load) narrows the high time every stage.
- Fix: CKV/2 down a single-ended fast line (below, "TDC: CKV/2 line").

## Logic: one state window for every corner (open)
- Failed: with the typical state window (d 520, w 250 of 1024 per CKV period), an ideal front end
  whose state switches as the corners' flip-flops do gave 42–43 of 700 count errors slow-like and
  3–4 of 700 fast-like (the logic's hand benches, build/work-logic2/run_all.sh).
- Cause: the decode tolerates |d_true − d| ≤ (w − spread)/2 ≈ 20 ps, and d moves by +44 and −32 ps
  over the corners.
- Fix: d and w become registers that a calibration step learns (later work); until then the decode
  holds at typ only, and the rows at slow and fast that depend on it are on signoff/pending.

## d_cosim: inputs beyond 32 bits lost
- Failed: a 67-bit input vector to the logic through d_cosim delivered only its first 32 nets, in a
  rotated order, and never the rest (probe decks of the retimer bench's development).
- Cause: ngspice 45's Icarus link passes at most 32 bits a port; benches/cosim.py put every input
  into one vector.
- Fix: ports of at most 32 bits each, which arrive in order, msb first (cosim.py splits its vectors).

## d_cosim: outputs one event late, and time reversal
- Failed: the logic's outputs appeared one input event late; later, in a long run, the Icarus shim
  stopped with "time reversal".
- Cause: d_cosim's `delay` defaults to 1 ns; with 1 ps, d_cosim cut an analog step back to a time
  that Icarus had already passed.
- Fix: the delay is set explicitly, equal to the largest time step (100 ps) in the settle bench,
  where the codes reach the DCO 100 ps after the clock edge.

## Verilog-A DCO: singular matrix at the operating point
- Failed: the phase node of the behavioural DCO made the operating point singular.
- Cause: OpenVAF's `analysis("static")` does not single out the operating point.
- Fix: the integrator's drive is conditioned on `$abstime > 0`.

## Retimer: clock path too slow
- Failed: CK4 → CKR took 455 ps; at slow CKR_CAP would land about 0.3 ns before the TDC code settles.
- Cause: `ckb` was derived from `ck` (50–65 ps of skew) and the CKR mux was NAND–NAND and two
  inverters.
- Fix: two parallel clock branches and an AND-OR-invert select: 330 ps at typ.

## Retimer: PATH changed next to CKR_CAP
- Failed: PATH changed within about 20 ps of CKR_CAP, where the logic captures it.
- Fix: PATH comes from the select copy of the CKR_CAP path, which holds for about 3 CK4 periods
  either side.

## Retimer bench: no operating point
- Failed: the whole bench's operating point did not converge (VDD went to NaN).
- Fix: the supplies ramp from 0 in 0.5 ns, and reset and CKV start after the ramp.

## Transistor benches ten times over their time budget (open)
- Failed: the retimer sweep (retimer, dividers, counter, 52-stage TDC, about 2,900 transistors)
  runs at about 27 s of one core per simulated nanosecond: 512 ns a mode takes about 4 hours,
  against the plan's 20 minutes (R10). A 6 ns piece of its deck took 173 s with ngspice's default
  solver and 152 s with KLU (a hand run, build/work-lead/speed, not kept). The loop deck, larger still,
  would take over an hour for its 140 ns.
- Cause: every time step evaluates every PSP transistor; the TDC alone is about 2,300 of them
  (46 a stage), and the 4 GHz clock keeps the step at about 4 ps throughout.
- Fix: the TDC rebuilt on CKV/2 with a 13–15-transistor stage (711 transistors in all) and the
  retimer cut to 200 (below); the transistor loop deck holds 1,404 transistors.

## Johnson divider: a loaded TSPC output divided by 6
- Failed: with `tspc_dff` outputs driving 12 fF, the Johnson ring divided by 6 at slow, 4.0 GHz.
- Cause: a TSPC output drives only while the clock is high; loaded, it does not swing fully in half
  a period, so states were held twice.
- Fix: the registers carry only the ring; each port is one inverter from a register that holds the
  complement (`cells/tspc_div4.sch`).

## Johnson divider: the flip-flop's delayed clock too slow above 4 GHz at slow
- Failed: a ring of `tspc_dff` failed at slow from 4.0 GHz.
- Cause: its two small clock inverters delay CK by almost half a period there, opening stage 3's
  pull-down while B is precharged, which erases held ones.
- Fix: `tspc_dffi`, without the input inverter and with a faster delayed-clock pair.

## Johnson divider: short of 1.1 × the top frequency at slow (open)
- Failed: at slow the ring counts to 4.4 GHz with an ideal clock and 4.3 GHz from the real buffer,
  against 4.7 GHz (1.1 × the DCO's top); it counts without error at 4 GHz at every corner.
- Cause: four gate delays a period at about 45 ps a gate at slow; wider stages, a directly clocked
  stage 3, a three-transistor pull-down and a larger ring inverter did not help.
- Fix: open; a CML Johnson ÷4 with CMOS conversion is the likely way.

## Retimer: C2MOS shift flip-flops kicked past the rails
- Failed: held outputs of C2MOS flip-flops went 0.3–0.5 V past the rails (1.50–1.74 V, −0.37 V);
  a wider clocked NMOS made it worse.
- Cause: about 20 ps of CK/CKB skew kicks the floating output through the clocked transistors next
  to it, and the loads inside the retimer are tiny.
- Fix: a dynamic transmission-gate flip-flop (`ret_ddff`) whose output an inverter always drives:
  kicks of 0.09 V or less.

## Retimer: an internal node named as a port
- Failed: the first C2MOS cell shorted its slave to its input.
- Cause: ngspice ignores case, so the internal node `d` was the port `D`.
- Fix: internal node names that no port has.

## Loop deck: no operating point with the whole top at full supply
- Failed: the operating point of the whole analog top failed (NaN at every node).
- Fix: the digital blocks' supply VDDD (clock path, TDC, retimer) ramps from 0 V in 0.5 ns after the
  operating point; VDD (bias, DCO) is up from the start.

## Loop deck: `.ic` on the tank
- Failed: `.ic` on VP/VN drove about 0.2 A through the 1 nH coil in the operating point.
- Fix: a current pulse from VN to VP starts the tank at its measured amplitude, from the true
  operating point.

## Loop deck: lock state 9 MHz off on transistors
- Failed: the settle run's codes put the transistor DCO 9.1 MHz high, about 75 fine steps, near the
  edge of the fine range.
- Cause: the DCO library loads VP/VN with 60 fF a side; the real `cml2cmos` loads less.
- Fix: the settle bench's DCO fit and the loop bench's fine-code check run the tank with the real
  cml2cmos and the wire to it (`benches/dco_lib.py`, load "buffer"): the same code ran 4012.9 MHz
  with it against 4000.0 MHz with the 60 fF budget at typ (build/work-lead/dcoload), and the first
  loop run on the new TDC drifted 11.5 MHz fast from the budget's codes (build/work-lead/loop-typ).
  The dco bench keeps the budget load for its range rows.

## Loop deck: too slow for CI
- Failed: the whole transistor deck runs about 2 ns of simulated time a minute: its 152 ns (ten
  counted cycles, the step and the first correction) take 70–80 minutes at typ, plus the settle run.
- Cause: as for the retimer bench (about 11.5 µs per transistor per iteration, the TDC 80 % of them).
- Fix: the TDC and the retimer cut to 711 and 200 transistors (1,404 in the deck), the step moved
  inside the counted cycles (128 ns in place of 152), KLU: the deck takes 22–30 minutes a corner in
  CI (the CI run of commit d881814), and the loop bench is in the CI configuration.

## Loop bench: figures under names signoff does not read
- Failed: in the CI run of commit d881814 the loop bench printed `loop.count_errors`, and the rows
  count_typ, sign_typ and power found no figure.
- Cause: signoff puts the bench's name before each figure itself (as "DCO bench: figure names").
- Fix: the loop bench prints `count_errors`, `sign_errors`, `power_mw` and the rest bare.

## TDC: a gated line started from rest
- Failed: the first pulses after FREF opened the CKV gate shrank 10–40 ps at slow and one was lost
  about every 8 stages; the fast stage's delay there differed from its steady state by about 5 ps.
- Cause: those first pulses are exactly the edges that the line measures.
- Fix: the CKV line runs all the time (13.7 mW at typ, against the plan's 4 mW for the TDC).

## TDC: cross-coupling does not hold the duty at slow (open)
- Failed: with a pseudo-differential CKV line (0.25/0.5 µm cross-coupling) the pulse between the two
  lines shrinks from 121 ps at stage 0 to 77 ps at stage 44 and is gone at stage 46 at slow (run
  build/sim-tdc2-slow, replayed). Stronger coupling (0.4/0.8 µm) cut the fast corner's step to
  5.5 ps (282 ps of range, under 300).
- Cause: a fast stage takes 44–47 ps at slow, so a half period is only 2.7 stage delays; duty errors
  grow along the line and the coupling does not correct them.
- Fix: CKV/2 down the line (both of its edges mark CKV rising edges; the contract was changed for
  it), below.

## TDC bench: the state step too close to sa's instant
- Failed: one sa bit wrong at typ.
- Cause: the bench's g_1 step came 3 ps before sa's real sampling instant (its clock plus about
  40 ps of aperture), and the D driver loaded sa's clock.
- Fix: D has its own driver; the bench steps g_1 midway between the two instants and checks the
  spacing.

## TDC: CKV/2 line, 46 stages
- Failed: the 52-stage pseudo-differential line lost the 4 GHz pulse at slow and held 1,857
  transistors.
- Cause: see "TDC: cross-coupling does not hold the duty at slow".
- Fix: a free-running ÷2 of CKV_T drives a single-ended fast line, so the line's pulses are one CKV
  period wide; 46 stages of one inverter a line and a TSPC sampler (13 transistors even, 15 odd),
  711 transistors with the front. tdc bench: 11.47 ps and 516 ps at typ, 16.11 ps at slow, 373 ps
  of range at fast; the narrowest pulse at stage 45 is 4.7 fast-stage delays at slow.

## TDC: master–slave ÷2 divided by 3 at slow
- Failed: a clocked-inverter, then a transmission-gate master–slave toggle divided CKV_T by 3 at slow.
- Cause: its loop is five gate delays, more than the 246 ps period there.
- Fix: a TSPC toggle.

## TDC: TSPC ÷2 duty 159/334 ps at slow
- Failed: the CKV/2 pulse died near stage 40 at slow.
- Cause: the toggle's output rises two stages after the clock and falls after one.
- Fix: the third stage runs on a clock delayed by two inverters: 259/234 ps at slow.

## TDC: odd and even TSPC samplers decided apart
- Failed: steps alternated 20.8 and 1.2 ps at typ (31 and −9 ps on falling transitions).
- Cause: with data arriving after the clock, the falling-edge sampler kept following it 19 ps longer
  than the rising-edge one.
- Fix: the output stage of each sampler type sized so that both decide together: DNL 0.14–0.30 LSB.

## TDC: sb too close behind sa
- Failed: D was 50 ps at typ.
- Cause: the RC delay of sb's clock was too short.
- Fix: rppd 5.5 → 14 µm: D 112 ps typ, 141 slow, 87 fast.

## TDC: state samplers read rising and falling g bits apart (open)
- Failed: the TSPC state samplers read a rising g bit 56 ps earlier than a falling one at typ (83 ps
  at slow), which widens the state's window as the decode sees it to about 122 ps at typ, more than
  D (112 ps).
- Cause: a TSPC flip-flop's two data paths are unlike.
- Fix: open. The decode's w is set to D at typ (457/1024); samplers that decide alike, or the
  learned window of later work.

## TDC: samplers that do not regenerate (open)
- Failed: a data edge within about one step of a sampler's decision leaves its q between the rails
  until the next FREF: 3 to 7 bits in 460 (tdc bench, each corner).
- Cause: a TSPC sampler has no regeneration; a regenerating one costs about 6 more transistors a
  stage, past the 720 budget.
- Fix: open. The logic's capture register resolves them to either side of the transition (one LSB).
  A prototype with a "freeze" transistor a stage (the input stage's data path gated by the previous
  FREF-line node, so the input is shut one stage before FREF arrives) decided cleanly at typ, slow
  and fast in hand decks (about 749 transistors with a lean front); it is not in the design.

## TDC: a sampler open for three stage delays never flipped
- Failed: an 8-transistor latch, open for three stage delays, held its old value.
- Cause: its write path could not overpower the latch, and its floating tail disturbed it.
- Fix: abandoned for the TSPC sampler.

## TDC bench: first FREF before the line ran at slow
- Failed: at slow the first conversion came before CKV/2 reached the last stage.
- Cause: the buffer starts near 1.8 ns at slow and CKV/2 reaches stage 45 near 4.6 ns.
- Fix: first FREF at 3.5 ns; the pulse count starts 1.5 ns after it.

## Retimer: 404 transistors
- Failed: the retimer held 404 transistors against the plan's 200.
- Cause: two four-stage shift registers timed CKR_CAP, and the captures had enable flip-flops and
  delayed copies of c.
- Fix: one pulse chain shared by both paths (`start` = CKR and not `seen`, four dynamic stages)
  times CKR_CAP and re-arms static latches for cr, cf and the select: 200 transistors, 0.12 mW at
  typ; the retimer's unit bench (`benches/retimer_unit.py`) finds no violation in 50 FREF cycles at
  typ, slow and fast (build/work-ret/typ, slow, fast). CKR_CAP is now one CK4 period wide.

## Retimer: cr latch shut too late against the counter
- Failed: the cr latch was still open when the buffered c moved: −6 ps at fast, −25 ps at slow at
  the 50 % points.
- Cause: its shut-off went through two gates from CK4, as fast as the counter's clock-to-Q.
- Fix: a 1.0 µm NMOS on the NOR3's CK4 input: shut 46 ps (fast) and 89 ps (slow) before c crosses.

## Retimer: a slowed c buffer could not write the latches
- Failed: with a long-channel c buffer an open latch's output sat at 0.5 V at fast.
- Cause: the buffer was about as strong as the latch's keeper.
- Fix: the unit c buffer kept.

## Logic: a clamped eps made a dead zone in the phase detector
- Failed: in the CI run of commit d881814 the transistor loop at typ locked where every TDC code read
  eps = 1023: R_V stood still, the loop saw no phase error, and one cycle later a code on the other
  side of the clamp moved R_V by a whole cycle.
- Cause: the samplers of falling CKV/2 transitions start 97 ps later than the rising ones' (the
  frame of eps), so a falling edge in between is not seen and the first transition is the next
  edge's, a period later; its eps lies in [1, 1.39), which the decode clamped to 1023.
- Fix: eps is taken mod 1 (`rtl/il_tdc_decode.sv`, `rtl/il_pd_decode.sv`); the behavioural loop at
  typ then locks with no closed-loop count error at eight start phases (hand runs in Icarus,
  build/work-lead/iv, not kept). With the typical gain at fast (8.3 ps against 11.47 built in) a
  normal edge can read past 1 and wrap: the TDC normalisation of later work ends that.

## TDC bench: the samplers' aperture search did not bracket under mismatch
- Failed: the tdc bench at slow with mismatch seed 1 stopped with "the aperture search of stage 3
  (falling data) did not bracket the flip" (the CI run of commit d881814).
- Cause: at slow that sampler flips with the data edge 115 ps after FREF's, 5 ps inside the
  search's upper end, and the seed moved it past.
- Fix: the search spans −100 to 200 ps in 9 halvings (0.6 ps): seed 1 at slow gives 15.82 ps
  (build/work-lead/tdc-s1).

