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

## DCO: no start at its reset codes at ss, 1.14 V, -40 °C (issue 25)
- Failed: at ss, 1.14 V, −40 °C, wcs passives, Q 10 the swing from a 1 mV kick decayed by 8.2 %/ns
  at the reset codes and by 23.6 %/ns at coarse 15, mid 63, fine 64 (the dco bench's
  `cold_start_growth_pct_ns` at slow on 8aee274; hand runs of the bench's circuit).
- Cause: bias_cgm's β-multiplier current goes as 1/(μR²): at that crossing its branch carries
  16.1 µA against 25.5 µA at typ, so the tail is 1.54 mA. The tail mirror still gives 95 % of
  50 × IDCO with 0.47 V across it, so headroom is not the cause. The 64 µm pair at 0.77 mA a side,
  in moderate inversion, gives gm − gds 9.5 mS against the 10 mS that the tank, its switches and
  the buffer take. The current cannot rise there alone: the fast corner is also cold, with bcs
  rppd (1.49 × the current), and its stress row stood at 1.450 of 1.5 V.
- Fix: a pair of 192/0.13 µm in 48 fingers, near weak inversion, with the same bias: gm − gds
  13.5 mS at the crossing (gm 18.0 mS at typ). CFIX goes from 23.95 to 22 µm square for the
  pair's added capacitance. Drawn as three pair rows. Growth at the crossing: +58.3 %/ns at the
  reset codes (dco bench at slow on 9815063), +21.7 %/ns at coarse 15, mid 63 (hand run).
  Hand runs on 9815063 (the bench's circuit, growth over 2-8 ns): at coarse 15, mid 63, fine 64,
  the band search's lowest code, over the 54 crossings of ss, tt and ff, wcs, typ and bcs
  passives, −40, 27 and 125 °C, 1.14 and 1.26 V at Q 10, the lowest is +20.7 %/ns (tt, wcs,
  1.14 V, −40 °C); at ss, wcs, 1.14 V, −40 °C coarse 0 mid 0, coarse 0 mid 63 and coarse 15 mid 0
  give +115, +112 and +27 %/ns. On the extracted core (signoff run signoff/dco_core.toml) at ss,
  1.14 V, −40 °C, wcs, Q 10: +31.3 %/ns at the reset codes, +6.7 %/ns at coarse 15, mid 63.
  The stress row reads 1.464 V at fast (1.450 before); at ff, 1.26 V, 125 °C, bcs, Q 12 the top
  code's stress went from 1.650 to 1.666 V by hand (R47, still open).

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
  solver and 152 s with KLU (a hand run, not kept). The loop deck, larger still,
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
  with it against 4000.0 MHz with the 60 fF budget at typ (a hand run, not kept), and the first
  loop run on the new TDC drifted 11.5 MHz fast from the budget's codes (a hand run, not kept).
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

## TDC: state samplers read rising and falling g bits apart
- Failed: the TSPC state samplers read a rising g bit 56 ps earlier than a falling one at typ (83 ps
  at slow) against sa's clock; against FREF, sa 58.5 / 85.9 / 41.3 ps and sb 87.0 / 120.2 / 60.4 ps
  at typ / slow / fast (build/work-tdc/before-CORNER), which widened the state's window as the
  decode sees it past D.
- Cause: a TSPC flip-flop's input stage reads a rising bit through its pmos stack before the clock
  and a falling one through its input nmos against the x stage after it; sb's clock, an inverter fed
  by the RC's slow ramp (95–120 ps 10–90 % against 44 ps), reads a falling bit later still.
- Fix: the g bits' inverters skewed (nmos 0.8 µm, pmos 0.5 µm: a falling g reaches the samplers
  slowly) and sb's input stacks 2.8 µm against sa's 1.2 µm; no new devices (711). Against FREF: sa
  0.2 / 1.7 / 1.0 ps and sb 2.8 / −5.1 / 0.2 ps at typ / slow / fast (signoff sim of the tdc bench,
  build/work-tdc/typ, slow-mc, fast-mc; the bench prints sampler_skew_ps, row sampler_skew). D grew
  by 10–12 ps (123.4 ps at typ) and sa's instant moved 12–23 ps earlier; the tdc rows stay met.
- Open: with mismatch sb's skew spreads to −7.8 / −20.9 / 8.1 ps over the three seeds at slow (sa
  within 4.1); the row sampler_skew is judged at the corners only. Not tried: a wider, longer input
  nmos on sb, or one more inverter pair after the RC for a sharper ckb (+4 devices, 715).

## TDC bench: sb's skew taken against its own clock read 15 ps small
- Failed: the first run of the new sizes read sb's skew as 4.3 ps at typ against ckb, where the g_1
  step's delays after FREF at which sb flips lay 19.3 ps apart (build/work-tdc/old/typ).
- Cause: ckb is a slow edge, and sb's input stacks load it more when g_1 is high: ckb crossed about
  15 ps later in the falling-g run than in the rising one.
- Fix: the instants are taken against FREF's crossing at the port, which no g state moves.

## TDC bench: state samplers' apertures without their load
- Failed: the aperture run left sa_1 and sb_1 unloaded; on the same netlist at slow it read sb's
  skew as 13.8 ps against 1.9 ps with 5 fF on the outputs (build/work-tdc/explore).
- Cause: a sampler does not regenerate; at its flip its output sits between the rails and drifts,
  and the read at the end of the run depends on the charge it drives.
- Fix: 5 fF on sa_1 and sb_1 in the aperture run, as on every output in the line deck.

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
  not kept). With the typical gain at fast (8.3 ps against 11.47 built in) a
  normal edge can read past 1 and wrap: the TDC normalisation of later work ends that.

## TDC bench: the samplers' aperture search did not bracket under mismatch
- Failed: the tdc bench at slow with mismatch seed 1 stopped with "the aperture search of stage 3
  (falling data) did not bracket the flip" (the CI run of commit d881814).
- Cause: at slow that sampler flips with the data edge 115 ps after FREF's, 5 ps inside the
  search's upper end, and the seed moved it past.
- Fix: the search spans −100 to 200 ps in 9 halvings (0.6 ps): seed 1 at slow gives 15.82 ps
  (a hand run of signoff sim, not kept).


## Logic: a sweep check on 32 bins of ε never filled at slow
- Failed: with learning waiting until ε had filled all 32 of its bins (R24), the behavioural loop at
  slow never left the first calibration step: CO stepped 16 times and the sequencer failed
  (Icarus, the slow corner's fitted blocks, build/work-logic/iv).
- Cause: the slow corner's TDC step (16.1 ps, 66/1024 of a period) is wider than a bin (7.8 ps),
  and ε takes only the values of its two transition lattices: 5 of the 32 bins were never hit.
- Fix: the sweep is judged on 8 groups of 4 bins (31 ps, wider than the 18 ps step the
  specification allows), each with 4 samples; the scan lets an empty bin take no side and puts an
  edge across empty bins in the middle of the gap. The slow run then locks at 8.3 µs.

## Logic: a histogram taken before its clear
- Failed: the state window's step ended one cycle after it began and its scan found no edge:
  FAIL at slow.
- Cause: the clear was registered, so in its first cycle the step saw the previous step's full
  histogram, and the scan then ran on the cleared one.
- Fix: a learning step waits for the clear to take effect before it tests `full`.

## Logic: the SPI frame counter unknown in Icarus
- Failed: the first read through the register port returned x (hand run in Icarus).
- Cause: the frame logic was reset only by `spi_csn` high, and a high level held from time 0 gives
  Icarus no edge to act on.
- Fix: the frame logic is reset by `rst_n` low as well, and a bench that drives the port takes
  `spi_csn` high after time 0 (doc/design.md, "Logic: signals the benches observe"). With the port
  tied idle `spi_miso` is 0 from reset.

## Logic: the typical state window and TDC gain learned instead
- Failed: the open entry "Logic: one state window for every corner" (the decode's d, w, θ_ck4 and
  the TDC gain were typical constants and miscounted at slow and fast).
- Fix: the logic learns the TDC period and falling offset, d and w, and the retimer samplers'
  instants at every start, and tracks the edges in lock (doc/design.md, "Logic: calibration and
  sequencer"); the constants are only reset values. Behavioural loops at slow, typ and fast lock
  with no count error with the loop closed (Icarus, build/work-logic/iv); the settle bench's runs
  are in the report of each run.

## Logic bench: Icarus read known outputs as unknown
- Failed: the logic bench's first reset test counted every CK4 edge as one with an x or z output,
  while every output printed 0 or 1.
- Cause: Icarus 13's `$isunknown` returns 1 for a known vector wider than 64 bits (the outputs with
  the 128-bit fine word).
- Fix: the bench tests the outputs' XOR reduction against x (`(^v) !== 1'bx`).

## Logic bench: the behavioural TDC took most of the run
- Failed: 10 ms of one core a reference cycle, about 25 minutes for the bench's cases.
- Cause: each of the 46 stages searched the DCO's edges back from the newest one (80 % of the run).
- Fix: the stage from which each edge is seen is worked out once an edge: 4.5 ms a cycle, about 5
  minutes for the cases (commit bff6f63's logic).

## Logic bench: count errors judged by steps missed a wrong region
- Failed: with the state decode's Gray-to-binary step removed for sb (the bench's planted fault),
  the FREF sweep at +1 MHz counted 48 steps of R_V off by a count, the same as the clean logic.
- Cause: a region of phases decoded one count off changes R_V's step only where FREF enters and
  leaves it, two steps a passage, and those fall where the clean decode already misses (the state
  window's edges).
- Fix: a count error is a sample whose whole-count difference from the truth is not the most
  common one of its set (the samples in lock, or the whole sweep): 473 against 40 for the clean
  logic in the same sweep (commit bff6f63's logic).

## Model bench: the coil's own noise read as flicker
- Failed: `.noise` at the DCO's bias points, with VP and VN held by sources across the whole
  oscillator, gave 120 pA/√Hz of differential current at 1 MHz, which the model took as flicker.
- Cause: at 1 MHz the coil is a short between the held nodes, so its series resistance's thermal
  noise flowed through the holding sources; in the oscillator that current circulates in the coil
  and never reaches the tank voltage.
- Fix: `.noise` runs on the core without its coil; the coil's loss enters as 4kT/R_p across the
  tank.

## Model bench: kick responses read before the amplitude settled, and kicks of one sign
- Failed: the phase shift of each charge kick, read from the crossings 0.7 to 2.5 ns after it, was
  off by up to 0.2 ps of 0.5 ps. With a joint fit, kicks of 2 % of the tank's charge all of one
  sign still gave the ISF a mean of −0.045, and the DCO's flicker term at 1 MHz read −98.7 dBc/Hz
  (typical corner, build/work-model/typ).
- Cause: the tank's amplitude relaxes back after a kick with a time constant of 1.4–2 ns, and
  through AM-PM conversion the phase keeps moving meanwhile. A shift's part in dq², the same sign
  for either kick, then adds to the ISF's mean, to which the flicker term is most sensitive.
- Fix: every crossing of the run is fitted at once, each kick as a step plus a decaying part with a
  common time constant (about 2 fs rms left), and the kicks alternate in sign: ISF mean 0.005,
  flicker −106.2 dBc/Hz at 1 MHz (build/work-model/final2-typ).

## Model: the F path's capture edge wrapped at the R edge
- Failed: in dual-edge mode the time-domain run counted ±4 UI errors on the F path whenever FREF
  sat near the CK4 rising edge, where the F path is the safe one.
- Cause: the edge that the logic assumes was taken from its own θ wrapped to half a period around
  the falling edge, and that wrap point is the rising edge, where θ and the sampler's phase lie on
  either side of it.
- Fix: the assumed edge is referred to the same edge as the sampler's; no errors in dual-edge mode.

## Loop: limit cycle inside one TDC step
- Failed: the model bench's time-domain run at typ (build/work-model/final2-typ) gives 3.09 ps
  rms of jitter in dual-edge mode at its worst lock phase, against the specification's 1.5 ps,
  while the linear budget of the same parameters sums to 0.88 ps; without any noise source the same
  loop still jitters 3.2 ps, with a tone at 387 kHz, −35.1 dBc (a run of the model on the same
  parameters). At slow, 3.99 ps at the worst phase (the CI run of 926402b).
- Cause: ALIGN loads R_R from R_V, which is the centre of the TDC bin read at that moment, so in
  lock φ_E reads 0 anywhere in that bin: a dead zone one step wide, in which the DCO's phase drifts
  with the fine code's rounding until it reaches an edge, where the proportional step (2.4 fine LSB
  a TDC LSB) with 5.2 cycles of latency throws it across. The DCO's own noise (about 0.2 ps) is too
  small to dither it. With ALIGN mirrored in the model every lock phase cycles: 3.44 / 4.75 / 2.54
  ps (typ / slow / fast). A white dither on φ_E alone does not break it: the loop carries the DCO's
  phase with the dither low-passed to about 0.15 of its rms, and 0 to 6 LSB wide left 2.0–4.9 ps at
  every corner (the model's sweeps, build/work-model/notes.md).
- Fix: rtl/il_dither.sv adds half a TDC step (in units of the learned step) to φ_E in TRACK, which
  moves the lock point from the bin's centre to its edge, where every sample tells the loop which
  side the phase is on, and a white uniform part half a step wide from a 31-bit LFSR; the lock
  detector and the glitch filter see φ_E without it. The model holds the same equation: signoff sim
  of the model bench, 0.730 / 1.057 / 0.526 ps and −54.2 / −48.5 / −60.4 dBc (build/work-model/
  dither2-typ, dither2-slow, dither-fast); with the offset 0.3 step off the edge either way,
  0.64–0.94 ps. Its own noise through the loop is 0.27 / 0.38 / 0.19 ps of the linear sum.

## Logic: the top TDC bin reads past one period
- Failed: in the model bench at fast (build/work-model/final2-fast), the dual-edge run jitters
  18.5 ps rms with 3,841 glitches and no retimer error, at lock phases where FREF lies within about
  4 ps of a CKV edge; 0.52 ps at other lock phases (a run of the model on the same parameters).
- Cause: the logic reconstructs ε as (k − ½) times the TDC gain and takes it mod 1. At fast the
  period holds 29.37 steps of 8.51 ps, so the top bin (k = 30) is more than half full and its centre
  reads 251 ps of a 250 ps period: mod 1 that is ε ≈ 0, and R_V is one UI off.
- Fix: for the bin whose lower edge lies below one period, ε = min((k − ½ + RF·[falling])/P,
  ((k − 1 + RF·[falling])/P + 1)/2), then mod 1 (rtl/il_tdc_decode.sv); a bin wholly past one
  period keeps its centre, since with CKV/2 on the line a first transition past one period is a
  reading of its own whenever the edge before it fell before its samplers started (taken over every
  bin, the rule broke exact_32 and window_move at 0.21 UI in lock: build/work-logic/r3b). The model
  mirrors the decode: at fast on the CI parameters without dither, 18.5 ps with 3,841 glitches
  became 2.54 ps with none (build/work-model/notes.md).

## Logic: lock lost where the target needs the fine bank's outer codes at a band end
- Failed: in the logic bench, with the target 1.5 MHz inside the lowest frequency of the range
  (coarse 15, mid 63, fine near 112) or inside the highest (coarse 0, mid 0, fine near 16), LOCK
  rises (8.0 and 9.5 µs) and is lost once or twice in the next 1,024 cycles (the CI run of 926402b).
- Cause: a re-centring that would take the mid code past 63 or 0 was a loss of lock, and the search
  then found the same band again.
- Fix: at a band end there is no re-centring (the integrator is not moved either); lock holds on the
  fine bank's outer codes and is lost only when the fine code rails (128 at mid 63, 0 at mid 0).
  band_low and band_high pass (signoff sim of the logic bench, build/work-logic/final2).

## Logic: the learned state window against the samplers' skew (open at typ and slow)
- Failed: in the logic bench at typ, with the state samplers reading a rising g bit 56 ps before a
  falling one ("TDC: state samplers read rising and falling g bits apart") and reading either state
  within the clock path's 65.5 ps window about each switch, the logic learned d 52.5 ps early
  (66 ps at slow), measured K_DCO 16 % high, did not relock after FREF returned, lost lock in the
  drift and the ±60 ps window move, and the FREF sweeps found 413 and 219 of 2,000 samples a count
  off: 44 of 184 checks failed (the CI run of 926402b).
- Cause (traced in runs of the logic bench with a monitor of the learned registers and the
  samples, build/work-logic/dbg): one window for both kinds of edge mixed two windows 56 ps apart;
  the histogram saw about one sample a bin, so its votes were noise; the scan could start at a bin
  that still voted for the window and learn a one-bin run; inside the window the samplers read
  either state at random, so a run's ends lie anywhere inside it and d came out early and D short;
  and with the skew, sa = sb near one kind's sa switch also arises from the other kind's sb switch.
- Fix: the window is learned for each kind of edge, on the samples with sb = 01 (rising g0) and then
  sb = 10 (falling g0), on which sa and sb disagree exactly over that edge's window; 12 samples a
  group of 4 bins; the scan goes twice round; d = the run's middle + D/2, D the share of
  disagreements; the four state edges are tracked each on its own, in steps of 2 units before TRACK
  and 1/16 in TRACK; the decode takes sa or sb, whichever reads farther from its own two switches
  (no window width). STATE_D reads (d_r + d_f)/2 and a new STATE_SKEW (0x34) d_f − d_r. signoff sim
  of the logic bench: 8 of 184 fail (build/work-logic/final2; with the dither wired,
  a hand run not kept, the same 8 checks). Lock from reset takes 18 µs in place of about 9
  (two learning passes, a stall limit of 512 cycles), and the logic grew from 17,154 to 19,058
  generic cells (build/work-logic/syn).
- Open: the bench's sampler model leaves no decode right at every phase at typ and slow: an
  enumeration of every reading it allows (build/work-logic/dec/opt2.py) finds an ε band where one
  reading fits two counts, 11 ps wide at typ (sa = sb = 11 from n = 2 reading the new state or n = 3
  the old), 42 ps at slow, none at fast and none at any corner without the skew. The sweeps (no count
  error allowed) and corner_slow's sweep cannot pass on it; with the skew at 0 in a copy of the
  model file, 3 of 184 fail (window_move and corner_slow's sweep, build/work-logic/noskew-a and
  noskew-b). Samplers that decide alike are the fix ("TDC: state samplers read rising and falling g
  bits apart").

## Logic: tracking in big steps rode the sweep
- Failed: a run of sweep_down with the state edges tracked in steps of 8 units before TRACK: d_r
  moved 736 → 784 → 728 in one pass of the phase and ended 80 units early (build/work-logic/dbg).
- Cause: in one pass the samples come in phase order; each contradiction moved the estimate at once,
  so it followed the sweep through the either-state region and stopped at its far side.
- Fix: 2 units a contradiction before TRACK, 1/16 in TRACK.

## Logic: state edges moved as one in TRACK dragged each other
- Failed: corner_fast sweep_one_count 15 with the four state edges moved by the sum of their steps in
  TRACK (build/work-logic/final); 5 with each edge on its own (build/work-logic/r5b).
- Cause: in lock FREF stood in one edge's either-state region; that edge settles wherever FREF is in
  it, and the others moved with it, all 77 units down over 2,500 cycles, so the sweep after lock
  began 90 units off.
- Fix: each edge tracked on its own in TRACK.

## Logic: window_move loses lock (open)
- Failed: window_move, lock_through_window (1 loss) and no_count_error_locked (9 of 8,205) in
  build/work-logic/final2; with the dither wired, 4 losses and 32 of 3,563 (a hand
  run, not kept).
- Cause (from a monitored run, build/work-logic/dbg): FREF locks 138 units from the nearest learned
  state edge, outside every tracker's reach (128 units), so no sample contradicts any edge while
  the divider's outputs move; when the falling-bit edge's sa window reaches FREF its estimate is
  still where it was learned, the decode takes sa, and sa reads the state before the switch.
- Fix: open. A wider reach in TRACK (256) with 1-unit steps did not help and let the estimates drift
  in the drift case; samplers that decide alike would shrink the region.

## Retimer sweep: one deck a mode, over CI's line
- Failed: the sweep ran as two decks, one a mode (about 1,020 transistors each: the TDC, divider,
  counter and one retimer), each 80 FREF cycles (644 ns) in one piece: about 100 core-minutes a
  mode, stopped at the bench's 20-minute line in CI (the CI run of d881814).
- Cause: each deck repeated the TDC (711 transistors), divider and counter for one 200-transistor
  retimer, and the 64 steps ran in series behind 8 judged-out cycles for the select's pipeline and
  the logic's own pipeline at the end.
- Fix: both retimers in one deck on the shared TDC, divider and counter (1,220 transistors), each
  with its own logic in one d_cosim wrapper; four chunks of 18 FREF edges run at once, each from its
  own FREF phase, with the logic's learned registers set from the bench's short runs at the corner
  and its select from the phase; the wrapper's own CKR edges carry the last capture through the
  pipeline. signoff sim at typ (build/work-ret/typ-chunks): 40 minutes, 128 core-minutes.

## Retimer bench: the transient ran twice
- Failed: a chunk's ngspice kept running after it had written its waveforms; its log held a
  second transient.
- Cause: in batch mode ngspice runs a deck's `.tran` line again after a `.control` section that
  has run it, unless the section ends with `quit`.
- Fix: `quit` at the end of the control section (benches/retimer.sp).

## Retimer bench: too few like transitions to normalise
- Failed: on synthetic codes of the 46-stage line (11.47 ps, 516 ps of range) the sweep's
  normalisation found 4 distances where it needs 64 (tests/test_retimer.py).
- Cause: it took the CKV period from distances between like transitions, two CKV periods apart,
  which a code of about two CKV periods seldom holds.
- Fix: P from neighbouring transitions of opposite polarity: rise -> fall is P - rf steps, fall ->
  rise P + rf.

## Retimer bench: count and eps in different frames
- Failed: the typ sweep read 4 backward steps and a 22.4 LSB step error, each a whole CKV period.
- Cause: the logic takes eps mod 1 (a falling edge before its samplers' start is read as the next
  edge, less one period) and counts n in that frame; the bench's own normalised eps was not wrapped,
  so R_V = n + 1 - eps was one period off on those edges.
- Fix: the bench takes its eps in the period of the logic's own (eps_q10, logged with n): the
  same run's logs give 0 backward steps and 1.39 LSB.

## Retimer bench: the R sampler's aperture from an ideal CK4 edge
- Failed: the short run that sets the logic's theta_ck4 put the R sampler's decision 11.9 ps after
  CK4's crossing at typ; the fallback retimer's CKR in the sweep stepped a CK4 period later at
  65.2 ps (build/work-ret/typ-chunks), so the start theta_ck4 was 53 ps early.
- Cause: the short run drove CK4 with an ideal 42 ps edge; the deck's CK4 rises in about 170 ps
  (10-90 %), from the divider's output inverter into two retimers, the counter and its wire, and the
  retimer's clock buffers switch later on it.
- Fix: the short run times a rising edge of the deck's own CK4 (divider, counter and both retimers)
  and bisects FREF against it: 57.4 ps at typ (build/work-ret/plumb/ap1), within the sweep's 16 ps
  step of the fallback's figure.

## Loop deck at slow: a window learned on behavioural blocks
- Failed: the loop bench at slow, started on the registers that the logic learned in its settle run
  at slow, read one count 1 UI high in its ten counted cycles (`signoff sim ... loop --corner slow`:
  count_errors 1, sign_errors 0; the typical constants gave 5 in the CI run of d881814). FREF lay
  0.5 ps after a CKV edge, and `sb`, taken D = 143 ps later, had already seen the state that the
  learned d (203 ps after the edge in the TDC's frame) puts 60 ps later.
- Cause (from the logs, not yet shown by a transistor run of the samplers alone): the settle
  bench's behavioural TDC samples the divider state ideally, so the window it
  learns is the clock path's (its fits put it at −171/1024, the logic learned −192/1024); the
  transistor state samplers read a rising g bit 83 ps earlier than a falling one at slow ("TDC:
  state samplers read rising and falling g bits apart"), which moves the window on transistors by
  more than the decode's margin there, (w − spread)/2 ≈ 13 ps.
- Fix: state samplers that decide alike ("TDC: state samplers read rising and falling g bits
  apart"), so the behavioural TDC's ideal sampling and the transistor samplers see one switch: the
  CI run of 7035b87 counts 0 errors at slow (and at typ). The settle bench's behavioural TDC still
  samples ideally; the samplers' remaining skew is the tdc bench's row sampler_skew.

## Retimer sweep at slow: count errors next to the state's switch
- Failed: signoff sim at slow (build/work-ret/slow-chunks): two count errors in the 64 steps, the
  same in both modes and on the R path (FREF 272-288 ps and 528 ps into the sweep, eps 0.85-0.93):
  n one high for one or two edges, 2 backward steps and 15.6 LSB (one CKV period at 16.07 ps).
  The retimer is not in it: both retimers and both logics read the same counts there.
- Cause (from the logs, not traced in the waveforms): those edges lie 55-75 ps after the state's
  switch as the logic places it (d -38 ps from the short runs), at the edge of its window (w 143 ps,
  capped at D); at slow the switch as the samplers see it spans about 182 ps (the clock path's 99 ps
  window and the state samplers' 83 ps between rising and falling g bits), more than D, so neither
  sa nor sb is clean across all of it.
- Fix: state samplers that decide alike ("TDC: state samplers read rising and falling g bits
  apart"): in the CI run of 7035b87 the sweep at slow gives 0 backward steps and 1.00 LSB in both
  modes.

## Settle and loop benches: the TDC fit took 80 % of their time
- Failed: the settle bench took 21–23 minutes a corner in the CI run of d881814, 19 of them in its
  transistor fits and 14.5 in the TDC's line run alone; the loop bench repeats the settle run, so
  the line ran three times a corner with the tdc bench's.
- Cause: the fit ran the tdc bench's whole line deck, ten conversions at a 2 ps largest step, for
  the four numbers that the behavioural TDC takes (step, the two offsets, the samplers' instants).
- Fix: the fit runs four conversions (`tdc_lib.FIT_CONVERSIONS`; each code holds about four
  transitions), and the line deck's largest step is 5 ps for the bench and the fits alike: at
  slow, 5 ps against 2 ps moved the step by 0.02 ps, the range by 0.9 ps and the offsets by 0.7
  ps, in half the time (a hand run, not kept, against the CI run of d881814). The settle bench now
  takes about 10 minutes of one core a corner (a hand run of signoff sim, not kept).

## DCO bench: the stress figure took the pair's gate against the bulk
- Failed: the dco bench's `peak_v` read 1.507 V at fast (the CI run of d881814), over the plan's
  1.5 V, between XM1's gate (VN) and its bulk.
- Cause: it took the largest voltage between any two terminals of any device, bulk included; the
  plan's limit (R13) holds gate-source, gate-drain and drain-source only.
- Fix: `peak_v` is the largest of those three over the core's transistors, printed with the
  transistor and its terminal pair, and is the row `dco_stress`; the voltage between any two
  terminals stays reported as `peak_any_v`. At fast: 1.455 V, an off coarse-bank switch gate to
  drain, at the top of the range (a hand run of signoff sim, not kept).

## Retimer sweep in CI: its 60-minute line too short under CI's load
- Failed: in the CI run of 926402b the retimer bench was stopped at its 60-minute line at typ and
  fast, with each chunk about 80 % through its 18 FREF edges (slow finished in 59.3 minutes, its
  chunks in 52.7); alone on the machine the bench
  takes 34-40 minutes (hand runs of signoff sim at typ, build/work-ret/typ-chunks2 and one more, not kept).
- Cause: signoff gives the bench one core, while its four chunks run at once; with the three
  corners' twelve chunks beside the model, settle and loop jobs, the machine carried a load of
  15-17 on its 8 cores for an hour, and each chunk ran at about half speed.
- Fix: the bench's line is 100 minutes, and its clock-path and TDC fits are shared with the settle
  and loop benches (a cache of results shared between benches, since removed: benches share no
  results). In the CI run of 7035b87 the bench took 65.3 / 61.9 /
  65.0 minutes (typ / slow / fast) under the same load, each corner's chunks 54–59 minutes. The sweep's
  price itself (126 core-minutes at typ against the plan's 100) is not cut: the CI run's whole time
  stays over the plan (README, "Bench times").

## Loop bench: the settle run made twice a corner, and the fits three times
- Failed: in the CI run of 926402b the loop bench took 47-56 minutes a corner, 21 of them in a
  settle run of its own (the clock path, the TDC fit and the DCO's codes one after another, then the
  behavioural loop), the same run that the settle bench made beside it; the retimer bench ran the
  same clock path and TDC fit a third time.
- Cause: signoff runs each bench as its own job, so a bench had no way to take another's result;
  the architecture's budget line for the loop ("the start codes come from the settle run") assumed
  one script.
- Fix (since withdrawn: benches share no results, see "Loop bench: started from another bench's
  run"): a cache, a run that several benches of a corner need (the clock path, the TDC
  fit, the settle run) is made once under a SHA-256 key over the corner's header, the cells'
  netlists and every source file, and taken by the other benches from a folder under build/ (a lock per
  key: a bench that needs a run another is making waits for it). The settle bench runs its three
  fits at once. In the CI run of 7035b87 the settle benches took the retimer bench's clock-path and
  TDC fits and ran 9.6–11.6 minutes a corner (20–22 before), and each loop bench took its corner's
  settle state with no run of its own (after waiting 0, 0 and 284 s; each run folder's
  settle/shared.json and fits/*/shared.json say which run made what).

## Loop bench: a step record too short to compare with the model
- Failed: the first step_error_pct, on the logic's reading φ_E over the seven FREF edges from the
  step to the end of the record, read 23.1 / 25.4 / 6.9 % on the CI run of 926402b's loop decks
  (typ / slow / fast; build/work-agree/notes.md), against the row's 20 %, while the tank's own
  phase against the same model read 2.2 / 0.5 / 0.9 %.
- Cause: the record ended six cycles after the step, so with 5.2 cycles of latency the loop's answer
  reached only the last compared edge: the figure held the start drift and the TDC's reading, not
  the answer. A reading carries up to half a TDC step at every sample, which a linear model does not
  follow, and the one start sample both begin from puts up to a step between them: one step is
  18.5 % of the ¼-UI step at typ and 25.7 % at slow, so a perfect TDC can read past 20 % at slow.
  Over that short record a tank answering a step of the wrong sign read only 10.8 % on the tank's
  phase (tests/test_loop_agreement.py).
- Fix: the step comes one edge after the loop closes (FREF edge 5) and the run goes on to the
  architecture's record, 168 ns: 13 compared edges, the last eight with the fine code's answer in
  the phase. The row's figure is the loop's output phase (the tank's phase at each FREF edge against
  R_R) against the model's, both from the same start sample; the reading's figure is printed beside
  it as step_error_phie_pct. The wrong-sign tank now reads well past 20 % (the test above).

## Loop deck: the transistor DCO starts 3–4.5 MHz low (open, R21)
- Failed: in the CI run of 7035b87 the tank runs 3.77 / 4.01 / 3.21 MHz below 4.0 GHz over the
  first FREF edges (loop.f_start_mhz, typ / slow / fast) although the lock state's fine code gives
  4.0 GHz on the DCO alone (the check's two runs, within one fine step); at typ it drifts from −2.72
  MHz at 1 ns to −3.93 at 21 ns and −4.33 at 57 ns (zero crossings of the deck's VP − VN in 4 ns
  windows, loop/typ/loop/loop_waves.dat). The loop then moves the fine code by 40–50 steps in the
  record, and at slow it reaches the bank's end three times (loop.step_fi_clamped 3).
- Cause: not found. Ruled out by a run of the DCO with the real buffer alone
  (a hand run, not kept): with the lock codes from the operating point on it holds 4.0 GHz within
  0.13 MHz for 60 ns; with the reset codes at the operating point and the lock codes from 20 ps on
  it starts 16.7 MHz low and settles to 0.16 MHz low with a time constant of about 8 ns (the banks'
  plates), unlike the deck. What the deck adds: the real divider, TDC and retimer on the buffer's
  outputs in place of lumped loads, VDDD for the buffer, and the codes through d_cosim's bridges.
- Fix: open. The bench measures the start from the deck itself and the model starts there
  (step_f_off_mhz), so the comparison holds; R21's one fine step is not met.

## DCO core layout, first cut (layout/dco_core.tcl)
Faults met while drawing the core, each with its fix; the runs are `make layout` then `signoff run
signoff/dco_core.toml` by hand (build/layout, build/signoff/dco_core: DRC, LVS and the C-only
extraction pass).
- Small generated devices broke metal and via spacing (M1.b, M2.b, V1.b on 0.15/0.13 and
  0.31/0.3 devices): the kit's generators put Via1 and a Metal2 stub on every terminal. Fix: every
  MOS generated with Metal1 terminals and one gate contact; the script places its own vias.
- Via cuts missing from the GDS (LVS: 541 NMOS against 294, pull-up drains open): contact areas
  drawn at exactly cut plus border fall off Magic's cut grid. Fix: 0.26 µm areas (Via1-4), 0.8 µm
  (TopVia1).
- One plate node a bit (LVS: 162 MIM caps against 26): the schematic gives each bank bit one plate
  node. Fix: the plates of a bit's slices joined by a Metal4 strap (its cost below).
- rppd without EXTBlock (LVS: no device; then DRC Rppd.d): Magic writes rppd without it. Fix:
  layout/extblock.py adds EXTBlock over each body with its heads, 0.18 µm beyond.
- Substrate-only ties to VSS (RX's end, CX's plate): moved beside the fine rows' VSS tracks.
- Rows overlapping after the tank tracks were widened (VSS shorted to VP): row heights from the
  extents each run prints.
- XP and XN not symmetric (204 against 155 fF): both fine tracks ran to the axis and the packer put
  them on different levels. Fix: tracks extend outward only; 201.3 fF each.
- The drawn wiring's capacitance, and the tank sized on it: "DCO: the drawn core's top below
  4.10 GHz at typ (issue 30)".

## Retimer bench: too few pairs at fast
- Failed: in the CI run of 7035b87 the retimer bench at fast ran its four chunks to the end and then
  stopped: "too few neighbouring transitions in the TDC codes (8 fall -> rise, 24 rise -> fall)".
- Cause: the normalisation asked for 64 neighbouring pairs of transitions in all; at fast the 46
  stages of 8.29 ps hold 1.57 CKV periods, so a code holds two transitions only where its first lies
  near the line's start.
- Fix: 6 pairs of each kind (each mean within about 0.15 step); tests/test_retimer.py builds codes
  of such a short line. The same analysis on the CI run's own chunk folders gives 0 backward steps
  and 1.07 LSB in both modes, with an LSB of 8.287 ps (the TDC's step at fast).

## Logic: HOLD dropped lock (R34)
- Failed: the logic bench's case hold (HOLD written 256 cycles into lock, held 30 µs while the eight
  learned values are read) on the RTL of 513132a, run by hand: LOCK fell once in HOLD, the codes
  went back to the reset values and the search ran again after the release; 6 of 12 checks failed.
- Cause: the loss of lock was not gated by HOLD and a restart took priority over it; with the fine
  code frozen the phase drifts, so |φ_E| passed ½.
- Fix: lock, its counters and every loss-restart are held while HOLD is set; at the release R_R is
  loaded from R_V again and the filter and lock detector wait 4 cycles (`hold_f`). The case passes,
  12 of 12 (signoff sim of the logic bench on d739683).

## Logic: K_DCO and the mid step from a window's two end samples (R36)
- Failed: case kdco_count_error with one error alone (both state samplers read one state on at
  window A's last sample), run by hand on the RTL of 513132a: K̂_DCO 16.2 % and the mid step 61 %
  off the loop's; with a 4-cycle slip at window C's end as well, 16.2 % and 12.1 %.
- Cause: a window's sum of dv telescopes to R_V at its two ends; a count error there does not cancel.
- Fix: a window whose first dv, or the dv after its last, differs by more than ½ UI from the dv
  before it (the select's own test) is taken again, at most three times running. A first cut
  summed the last agreeing dv in place of a failing one: with a 4-cycle slip also planted at window
  C's end the mid step read 6.4 % off (each replaced sample costs up to one TDC step of the sum).
  With both errors planted the case reads K̂_DCO 0.08 % and the mid step −1.5 % off the loop's
  (signoff sim of the logic bench on d739683).

## Logic: a FREF phase hit of ½ UI restarted the band search (R49)
- Failed: case phase_hit on the RTL of 513132a: a ½ UI hit in lock lost lock, the search restarted
  from the reset codes and LOCK with |φ_E| < 1/8 came back 6.42 µs later; a 1.5 UI hit the same.
- Cause: the loss window (4 cycles) was shorter than the loop's 5.2-cycle latency, and every loss
  restarted the search.
- Fix: loss after 16 cycles above ½; a loss with the integrator within ±48 fine LSB re-locks from
  ALIGN on the same codes. A first cut relocked through the search after the 1.5 UI hit: the
  proportional path alone took the fine code past 96 and two re-centrings moved the integrator to
  50 LSB; a re-centring now waits while |φ_E| > ½. Back in 0.32 µs with no loss after ½ UI, 0.75 µs
  after 1.5 UI (one loss, same codes) (signoff sim on d739683).

## Logic: a target that no band holds cycled search, lock, loss (R37)
- Failed: case out_of_range (the target 100 kHz inside the range's lowest frequency, where the fine
  code rails in lock) on the RTL of 513132a: 23 lock rises and no cal_fail in 32,768 cycles.
- Cause: losses of lock restarted the search without count; only wide-gear timeouts counted.
- Fix: the fourth loss before lock holds 4,096 cycles ends in FAIL: cal_fail after 7,233 cycles and
  4 lock rises (signoff sim on d739683). Targets 20, 60 and 200 kHz beyond the range never locked
  and ended in FAIL through the wide-gear timeouts on the RTL of 513132a (hand runs).

## Logic: FORCE_R in lock on the F path (R37, part open)
- Failed: case fallback_f (FREF moved in ALIGN so that lock comes at the R sampler's instant, on the
  F path; then FORCE_R) on the RTL of 513132a: 17 glitches, 32 count errors, a loss and a band
  search within 2,048 cycles.
- Cause: with FREF at the R sampler's instant the R path slips ±4 cycles at random; the glitch
  filter holds one sample, not a run, and 4 cycles above ½ were a loss.
- Fix: the loss window of 16 cycles (R49 above) holds lock: no loss and no search (signoff sim on
  d739683). Open: at this phase the slips go on, 115 glitches and 156 count errors in 2,048 cycles
  in the same run; the fallback's spur and jitter there are the model's to count.

## DCO bench: the frequency reader passed a dying tank (open, R11, R27)
- Failed: at slow the lowest code (coarse 15, mid 63, fine 128) does not sustain: after the bench's
  kick its amplitude falls from 0.22 V to 7 mV in 39 ns (a 40 ns run of the bench's circuit), yet
  the bench read it as f_low, 3.447 GHz (signoff sim dco at slow on 513132a), and reads 3.448 GHz
  with its shorter windows. Every coarse code from 9 down at slow falls by more than 3 %/ns.
- Cause: the fit checked only that ten crossings lie on a line, which a dying ring's do; the kick
  starts every code at full amplitude.
- Fix: each code's amplitude fall over its window is measured (dco_lib.amplitude_change) and
  reported (dco.amp_fall_pct_ns, a column of dco_codes.csv, pale bars in doc/dco_tuning.png);
  fit_frequency fails on it when given max_decay. The dco bench does not fail on it yet: 2 ns after
  the kick a live code settling to a lower amplitude falls too (coarse 8's top at slow: 2.2 %/ns,
  steady at 0.279 V by 20 ns). The start-up run from a small kick (R11) is the check.

## Model bench: the ISF's mean carries the kicks' dq^2 (open)
- Failed: fewer kicks could not be shown to hold the DCO's L(1 MHz): at typ (the kick run of
  signoff sim model on 513132a, rerun by hand with one setting changed) 30 kicks give
  −105.9 dBc/Hz, the same 30 with every sign swapped −104.3, 20 kicks −107.7, 30 at a 1.2 ns
  gap −107.0; the white part stays within 0.1 dB and the ISF's rms within 0.5 %.
- Cause: alternate signs cancel a shift's part in dq^2 only between neighbouring phases, and the
  flicker term is the square of the ISF's weighted mean, a small remainder of large parts. The two
  runs of 30 together, each phase kicked with both signs, give −103.9 dBc/Hz: the bench's figure
  reads about 2 dB low, and the loop's jitter 0.006 ps low (0.735 against 0.741 ps at typ).
- Fix: the bench keeps its 30 kicks. Open: kick each phase with both signs (60 kicks, twice the
  run), or take the ISF's mean from a DC current's frequency shift.

## Model bench: the loop's figures move with the DCO's offset at 10 kHz
- Failed: reading the lock codes 2 to 5 ns after the kick in place of 3 to 7 ns moves the offset
  at FI 64 by −66 kHz, and with it the spur from −53.6 to −55.8 dBc and the jitter from 0.735 to
  0.711 ps at typ (the model on that run's parameters).
- Cause: the worst of 40 FREF phases is picked from short runs, and the dither pattern follows the
  integrator's fraction of a fine step: offsets of 500, 530, 540, 550 and 560 kHz give jitter
  0.717–0.748 ps and spur −53.1 to −54.6 dBc, while the frequency still rises by about 6 kHz/ns
  4 to 6 ns after the kick.
- Fix: the lock runs keep 3 + 4 ns; only the runs that choose the band are shorter. Open: the
  figures' spread over the offset's own uncertainty is their resolution, about ±0.02 ps and ±1 dB.

## TDC bench: KLU on the line deck stopped at typ
- Failed: with `.options klu` in the line deck, the tdc bench at typ stopped with "ngspice reported
  'Warning: singular matrix'" (check node n.xtdc.x43.xm4.nsg13_lv_pmos#NOI), though the transient ran
  to its end (signoff sim at typ, tdc_lib of 513132a with KLU in the line deck).
- Cause: KLU's first Newton step of the operating point finds PSP103's noise node singular and falls
  back to gmin stepping; the bench takes any singular-matrix line as an error. At slow the same deck
  gave no warning and saved only 6.5 % (209 against 223 CPU-s side by side, figures equal).
- Fix: the line deck keeps the default sparse solver; the aperture decks too (KLU gained nothing on
  70 devices).

## TDC bench: the split aperture decks drew another mismatch sample for the front
- Failed: with the state samplers' searches on the front alone, mismatch seed 2 at slow gave
  sampler_skew 3.23 ps against 20.94 ps from the single aperture deck (seed 1: 4.22 against 7.76),
  while the stages' flips agreed within the bisection (signoff sim at slow with two samples, tdc_lib
  of 3f74437 against 513132a, side by side).
- Cause: a mismatch deck draws its devices in the order of its lines; the front had come after the
  line inverters and stages 0-4, and alone it drew the first values: another sample, not a finer
  measure of the same one.
- Fix: the front's decks hold those five stages ahead of it, their sources still; every deck's
  instances are the single deck's first ones in its order (tests/test_tdc_bracket.py).

## Retimer sweep: a larger time step moves TDC codes
- Failed: a larger largest step (T_MAX) for the chunks changed judged codes. Chunk 0 at typ, the
  deck of 513132a run by hand at four steps side by side from one set of start values (CPU of
  each ngspice run, 8 cores loaded 8-10): 2.5 ps 33.2 CPU-minutes (67,795 time points, mean step
  2.2 ps), 5 ps 24.0 (40,294; 3.6 ps), 7.5 ps 19.4 (32,076; 4.6 ps), 10 ps 17.8 (27,682; 5.3 ps).
  2.5 and 5 ps log the same at all 17 judged edges of both modes (every TDC bit, n, eps, sa, sb,
  path, cr, cf, rv, phe); their CK4 and CKR edges agree within 0.07 ps, CKR_CAP within 0.33 ps.
  7.5 ps reads edge 14's first transition one stage later (19 -> 20) and edge 10's second one
  stage later; 10 ps those two and edge 12 (22 -> 23, n and eps wrapped alike); CK4 edges move by
  up to 0.27 ps (7.5) and 0.47 ps (10).
- Cause: the larger step's integration error moves the edges by a few tenths of a ps, and a stage
  whose FREF and CKV/2 edges meet closer than that reads the other way (a stage is 11.6 ps). Not an undecided bit read by the bridge: the codes hold no bubble,
  and CKR_CAP takes them nanoseconds after the line has decided (inferred: the line's waveforms
  were not saved).
- Fix: none taken; T_MAX stays 5 ps, which the 2.5 ps run confirms. KLU is already in the deck, and
  looser tolerances were tried on chunk 0 side by side, stopped at 61-69 ns: with 588-592
  CPU-seconds each, the default, reltol 2e-3, vntol 1e-5 with abstol 1e-10, and trtol 14 all stood
  between the logic's 61 and 69 ns lines (the same pace within about 13 %) with the same codes;
  reltol 2e-3 passed 69 ns first, and moved the CKR and CK4 times that the logic sees by 2.7 ps.
  None taken: not measured to the end.

## Retimer bench: the R sampler's aperture on a replayed CK4
- Failed: a cheaper aperture search, one retimer on CK4 replayed from the clock-path run as an ideal
  source, put the R sampler's decision 57.9 ps after CK4 at typ (58.3 ps with the record thinned to
  115 points), against 57.4 ps from the deck's own clock path; 1 ps steps gave the same in both
  decks (runs by hand on the working tree of 2a41587, one typ header).
- Cause: an ideal CK4 takes no kickback from the retimers on it; the loaded net does, and that moves
  the decision by 0.5 ps, above the search's 0.34 ps resolution.
- Fix: the search stays on the deck's own clock path (divider, counter, both retimers) and is
  narrowed instead: 87.5 ps around 0.449 times the retimer's own clock delay after the CK4 edge (the
  ratio at typ), 8 runs in place of 10 over 350 ps, moved a span where it ends at a side: 57.58 ps
  against 57.40 ps at typ; at slow 81.53 against 81.66, at fast 36.48 against 36.55, each in its
  first span, with 80-88 CPU-seconds against 98-103 (the CK4 run included; slow and fast side by
  side, on headers written by hand like signoff's, on 60b8701).

## Loop bench: started from another bench's run
- Failed: the loop bench took its start (codes, fine count, the logic's learned registers and
  integrator) from the settle bench's final state, and the clock-path and TDC fits through a shared
  cache of the retimer bench's runs: a bench read files that another bench wrote, waited for it
  (the last loop deck started 62 minutes into the CI run of 513132a), and started the transistor
  loop on registers learned on behavioural blocks.
- Cause: the start state was the settle run's, for want of a way to make it from short runs.
- Fix: the loop bench makes its own start from three short runs at the corner (the clock path and
  then the retimer's samplers on the top's CK4, the TDC fit, the DCO fit and then the fine check)
  and computes each register that loop_top.v preloads as the logic learns it (benches/pll.py,
  loop_start; the bench prints a `# start state` block with each value and its source); the settle
  bench runs its fits in its own folder. signoff sim loop at typ / slow / fast (on 649eab5,
  a389d97 with the same arithmetic, a1aff74): count and sign errors 0 at each, power 14.27 / 12.53
  / 16.13 mW, step_error_pct 8.91 / 1.41 / 0.91 (9.76 / 6.29 / 4.27 in the CI run of 7035b87),
  step_error_phie_pct 16.99 / 12.05 / 8.32 (17.6 / 20.9 / 7.9); the short runs took 3.3-4.8
  minutes and 6.8-8.1 CPU-minutes. At typ the
  registers agree with those the logic learned in the settle run (signoff sim settle at typ on
  e643357) to within the logic's own sampling (d_r 988 against 970, e2_r 478 against 462, g_q16
  3030 against 3043, khat 12662 against 12672); theta_ck4 is 219 units (53 ps) later: the R
  sampler's aperture, which the settle run's behavioural retimer does not have.

## Loop deck: the fine check at another time step than the deck's (R21, R31)
- Failed: the deck's tank ran 3.77 / 4.01 / 3.21 MHz below 4.0 GHz over its first FREF edges (CI
  run of 7035b87, "Loop deck: the transistor DCO starts 3–4.5 MHz low") though the fine check put
  its code at 4.0 GHz.
- Cause: trap reads a tank's frequency low by about (omega h)^2 / 12; the check ran at a 2 ps
  largest step and the deck at 5 ps: 4.42 MHz apart at 4 GHz. The check's two runs side by side at
  typ (co 7, mi 31, fine counts 46 and 78): 2 ps read 4.43 and 4.42 MHz higher than 5 ps (fi* 121.1
  against 71.4).
- Fix: the loop bench's DCO fit and fine check run at the deck's step (5 ps) and method (trap, the
  header's); the check costs 0.52 CPU-minutes in place of 1.23 (side by side, the machine loaded).
  signoff sim loop at typ on 649eab5: the deck's tank, in 4 ns windows of its zero crossings,
  reads +1.37 MHz at 4-8 ns, +0.10 at 52-56 ns and +0.003 at 76-80 ns, before the loop's first
  answer; step_f_off_mhz 0.10 (FREF edges 4-9), f_start_mhz +0.63 (edges 0-4; -3.77 before). At
  slow (a389d97): f_start_mhz +0.46 (-4.01), step_f_off_mhz -0.05, step_fi_clamped 0 (3). At fast
  (a1aff74): f_start_mhz +1.20 (-3.21), and the tank settles 0.50 MHz high (76-80 ns). Open: a
  start transient of +1.4-1.8 MHz decaying in about 25 ns (the old runs drifted 1.6 MHz down over
  their first 57 ns alike) keeps the first 50 ns outside one fine step, and at fast a 0.5 MHz offset
  that the check does not see; the trap offset is gone.

## CI: the loop decks slowed by the retimer's chunks
- Failed: in the CI run of 513132a (another machine of this kind) the whole run took 139 minutes;
  the last loop deck started 62 minutes in and ran 70, beside the three retimer benches' twelve
  chunks at a load of 15–17 on 8 cores.
- Cause: signoff runs eight jobs at once in the order of the locked rows and counts the retimer
  bench as one job, while it runs four chunks at once; every process had the same priority, so the
  serial loop decks, which start late in that order, ran at about half speed for most of the run.
- Fix: the chunks run at nice 10 (benches/retimer.py), so they take the cores that the other jobs
  leave. With the benches' own costs cut as well, the CI run of cd5a2dd took 64.0 minutes (spec
  check 3,509 s); its loop decks ran at full speed from about 18 minutes in and the retimer
  benches, each 51–54 minutes, ended last. No figure depends on it: the runs are deterministic.

## DCO bench: the rows measured on a 60 fF stand-in (R16, R30)
- Failed: the dco bench took every row on the tank loaded by 60 fF a side and a diode on ICML,
  where the loop, the model and the settle fits run the real cml2cmos. On the real buffer
  (signoff sim dco on 0e38f1e and 21ce098, the same figures; the stand-in's on f6a9644) the range reads 3.6147-4.4763 / 3.4562-4.2977 / 3.7973-4.6732 GHz (typ /
  slow / fast) against 3.6054-4.4592 / 3.4479-4.2819 / 3.7863-4.6534: 8-20 MHz higher, 80-190 fine
  steps; fine step 99.96 / 93.84 / 103.97 kHz against 98.42 / 95.98 / 102.47; the overlaps move by
  at most 0.26 points, peak_v by at most 6 mV.
- Cause: the stand-in loads the tank more than the buffer does (20 fF of wire and the AC coupling in
  series with the pair's gates).
- Fix: dco_lib.circuit holds only the real buffer (on its own supply, VDDO) with its own loads, and
  every run of the bench uses it; every dco row is still met. The bench costs 4.1-4.7 core-minutes a
  corner against 3.4-3.8 on the stand-in (+21-23 %, the two benches run side by side at each corner).

## cml2cmos: duty 47.7 % into the serializer at slow (R30)
- Failed: the new row buffer_duty (48-52 %) read 47.67 % (CKV_P; CKV_N 48.21) at slow on 2ff29d0;
  typ 50.62, fast 50.30. A 20 ns run at slow settles CKV_P at 47.40.
- Cause: at slow (125 °C) the stages with slow input edges rise slower than they fall. Each node's
  duty at VDD/2 (a 20 ns hand run at slow, coarse 4, mid 32, fine 64): the second stage (a1 swings
  only 0.26-0.86 V) takes 2.2 points and the CKV_P/N first stages (5u/2.5u, fanout 2.3) 1.8 points
  off the duty; at typ each takes less than 0.2.
- Fix: the CKV_P and CKV_N first stages 8u/4u (fanout 1.5). Hand runs at slow before the fix: the
  CML pair 20u wide 48.60 %, the self-biased inverters 1.5x 47.39 %, the coupling caps 5u x 5u
  broke CKV_P (33.5 %), the fix with the second stage 12u/6u overshoots (53.27 %). After (signoff sim
  dco on 0e38f1e): 49.25 / 50.91 / 50.41 % (slow / typ / fast), edges 32.4 / 23.3 / 17.2 ps, the
  buffer's supply 6.21 / 7.72 / 8.98 mW (+0.13-0.17). CKV_D and CKV_T come about 3.5-3.9 ps later
  (a3's larger load), CKV_P/N 3-11 ps earlier (hand runs at slow and typ).
- Also: that run read the duty 5-8.5 ns after the kick, 0.14 points above its value at 25 ns at
  slow (a 30 ns hand run). The bench reads it 10-13.5 ns after the kick, 0.05 points off, and fails
  a drift over 0.05 points: 49.16 % at slow on 21ce098.

## Model: the bin that straddles one CKV period (R39)
- Failed: with the line's own sample instants in the quantiser (signoff sim model on 07d4da2), the
  jitter read 11.36 / 16.43 / 18.05 ps (typ / slow / fast, limit 1.5) and the spur -22.4 / -20.6 /
  -18.9 dBc (limit -40) at the worst lock phase, eps near 1 (FREF just after a CKV edge); on a
  uniform line the same runs read 0.72 / 1.02 / 0.54 ps.
- Cause: two. The line's INL over one period (1.34 / 0.83 / 1.59 LSB: its first stages are faster
  than the mean) puts the stage a period in below T_CKV (slow: stage 16 at 245.7 ps) while the
  logic's decode, with its learned step (16 g = 1.036), takes that stage's bin as wholly past the
  period and wraps it: eps reads 0.068 for a true 0.983 to 1. The model then took that as a 1 UI
  error, but the logic counts the CKV edge before FREF by the same eps (il_pd_decode: sa or sb,
  and whether the state has switched, from 1 - eps), so its count moves by one with it and phi_E
  errs by the INL alone (0.07 UI): a model fault (the decode's error is now taken mod 1,
  tests/test_model.py, test_a_bin_across_the_period_costs_its_inl_not_a_period). What is left is
  real: at the wrap the decoded eps jumps by the INL (about 1.6 LSB at typ), and a lock phase
  there cycles across it. signoff sim model on 24c0911: 2.83 / 1.137 / 0.547 ps and -32.7 / -51.7 /
  -58.6 dBc, so typ still fails (its median lock phase 0.70 ps; 4 of 65 candidate phases over
  1.5 ps, all at the wrap); the base tree's line run's instants give 2.09 ps and -36.5 dBc there.
- Fix: open (rtl/il_tdc_decode.sv, not in this work's files): the decode would need the line's
  reach of one period (the INL there) rather than P uniform steps, for example learned as the mean
  first-transition index at which eps wraps. A plain clamp below 1 would break the decode's own
  case of a falling edge not seen before its samplers start, whose rising successor lies past one
  period and is rightly wrapped. The instants come from one conversion, whose samplers meet both
  edges near its own transition: the size of the jump is an estimate; the base tree's line run,
  without fref_buf, shows the same INL (stage 22 at 246.4 ps against 22 mean steps of 11.94 ps).

## Model: fref_buf's noise read at the threshold's gain
- Failed: the first estimate of the FREF receiver's jitter (.noise at its output with the input at
  the chain's threshold, 10 kHz to 1 THz, over the output's slew) read about 11 ps rms at typ.
- Cause: at that operating point the two inverters' small-signal gain (202 at typ) multiplies the
  first stage's noise and the retimer input's at a high-impedance output; no transient holds the
  chain there, it crosses in about 35 ps a stage.
- Fix: stage by stage (benches/model.py receiver_noise): each stage's output current noise with the
  node held at its bias, integrated on the node's capacitance over the time it takes to reach
  mid-rail, over its own slew; 0.055 ps at typ, 0.094 at slow.

## Model: ngspice vectors live in their plot
- Failed: the samplers' second delay run (FREF 1 ps before the flip) ran at the first one's
  delay; the receiver deck's threshold echoed empty after its operating point.
- Cause: `let` puts a vector in the current plot, and every `tran` or `op` makes a new one, so a
  vector computed before is not found after (ngspice prints the error to stderr, at the log's end).
- Fix: values carried across runs as shell variables (`set sdr0 = "$&ddr0"`), and echoed before
  the next analysis.

## Model: the retimer's samplers power up in either state
- Failed: on the divider's CK4 the F sampler's delay was not found at its first CK4 fall.
- Cause: the divider's CK4 starts low and first rises at 1.1 ns; until a sampler has taken FREF
  once, its output holds its power-up state, which was high.
- Fix: the R and F tests are on the second CK4 rise and the fall after it (about 2.1 and 2.6 ns),
  after both samplers have taken FREF low once. Searched in the same runs, both flips equal those of
  separate runs (typ, R -77.8 ps and F -129.1 ps of pad delay; the F aperture 0.4 ps apart).

## fref_buf: the first cut's edges and noise at slow
- Failed: the first cut (1.2/0.6 then 4.8/2.4 µm) drove FREF with 76 ps edges (20–80 %) at slow
  into the TDC front, the 30 fF of wire and one retimer, slower than the 60 ps that the TDC's port
  had from 50 Ω straight before, and its `.noise` estimate was 0.281 ps at slow against 0.3 (hand
  decks on the netlist of f6a9644).
- Cause: its input stage's own edge (58 ps) limited the output stage, and the input stage's flicker
  (1.8 µm of gate) set the noise.
- Fix: 4/2 then 12/6 µm: 37–39 ps edges and 0.116 ps at slow (doc/design.md, "FREF receiver").

## TDC state searches: sb read too soon after its clock
- Failed: with FREF through fref_buf, the state search of sb at slow found its falling-g flip
  22.7 ps before its rising one: sampler_skew 22.7 ps against 15 (typ 3.3, fast 0.7; tdc_lib.search
  by hand on the tree of c4746f5 before this fix).
- Cause: sb does not regenerate. Each search run read the bit at its end, 0.8 ns, which came 190 ps
  after sb's clock once FREF reached the front 107 ps later; the output was still drifting there, the
  falling direction more.
- Fix: the state searches' runs end 0.4 ns later (AP_STATE_LATE). At slow the flips moved to 274.68
  and 273.91 ps, 0.8 ps apart (1.8 ps at an end of 1.0 ns). The stage searches are unchanged.
  Open: with mismatch, sb's two directions still differ by 19.6 ps at slow seed 2 (3.6 and 10.9 at
  seeds 1 and 3; fast 3.3, 10.8, 3.2; signoff sim tdc at slow and fast on 0145780), against 21.1
  before; the row holds the corners only.

## TDC aperture brackets with the receiver in place
- Failed: sa's and sb's known flips (AP_KNOWN, ±8 ps brackets) no longer held: every state search
  widened its bracket twice (hand searches on the tree of c4746f5).
- Cause: their delays count from the pad's edge, and fref_buf adds its delay less what the front
  gains on a sharper edge: sa moved +74 / +104 / +54 ps, sb +77 / +110 / +59 ps at typ / slow / fast
  (sb with the later read above).
- Fix: sa and sb re-centred on those searches; G_SWITCH, the Gray step's place between them, moved
  by the mean of their moves (175 / 227 / 145 ps). The stage searches drive f_0 from ideal edges
  through line inverters (no FREF pin) and kept their brackets. No search widened in the tdc runs
  at typ (signoff sim on 4ecc35a), slow and fast (95d3eba).

## TDC line run: the next FREF edge inside the run
- Failed: the first tdc run at typ with the receiver stopped on "11 FREF rising edges, against 10".
- Cause: the run ends a little after the last conversion's read, which now counts from fref_buf's
  output; the eleventh pad edge reached Y (85 ps later) before the run's end.
- Fix: the analysis takes the conversions' own edges (before T0 + (n − 0.5) periods), fref_buf's
  figures those before T0 + n periods.

## Retimer deck: the select set from a start-up edge of the buffer's clock
- Failed: the first sweep with CKV from cml2cmos on the tank's swing and FREF through fref_buf
  (signoff sim at typ on cf3ce6c) read backward_steps 1 and step_error_lsb 87.6 in dual-edge mode
  (the fit 87.7): a count of 4 UI at chunk 0's edge 3 (slide 48 ps), on the R path.
- Cause: on the deck's 0.5 ns supply ramp the buffer's AC coupling and self-biased stages took until
  3.2 ns to clock the divider. The wrapper set sel_fall at 2.7 ns from the last CK4 rise it had
  seen, a start-up pulse at 0.70 ns: theta 0.45 where FREF lay at -0.05 of the R sampler, so R
  served the four edges before the logic's own select takes over.
- Fix: a chunk's first FREF edge at 5 ns (chunk 0's select set from the CK4 rise at 4.2 ns), the
  aperture search's CK4 edge taken at 4.3-5.3 ns, and a chunk whose select was set from a CK4 rise
  more than a CK4 period before it fails. Starting the tank and the buffer at full supply instead
  (the latch nodeset of clk_lib; signoff sim at typ on ac0084a) gave dual-edge 0 backward steps and
  1.40 LSB, but its operating point left the latch mid-rail and took source stepping, whose
  warnings the bench rejects.

## Retimer rows: judged on the bench's own normalisation (R33, R50)
- Failed: the rows held a period and rise/fall offset fitted by the bench from the sweep's codes;
  the logic's own figure was printed and held by nothing, and came from start values of the TDC
  fit (rf 398 in Q10, where the deck's codes give 348-351).
- Cause: a chunk is 18 FREF edges; the logic needs 16 period samples of each polarity and a full
  histogram before it takes g and rf (172 captures at typ), ten chunks' worth of transistor time.
- Fix: each mode's captures (q, sa, sb, cr, cf, path as taken at CKR_CAP) replayed through
  ilitrace_logic in Icarus: it learns g and rf from them, then decodes each chunk's judged
  captures, and its own phi_E is the rows' code, in its own LSB; the fit is printed beside it. On
  ac0084a at typ (signoff sim; the bench stopped on the operating point's warnings once its chunks
  had run, and its analysis was run by hand on their folders): the logic learned P 21.875 steps and rf 348 (the fit 21.78, 350.5); dual-edge 0
  backward steps, 1.40 LSB (the fit 1.39; 1.86 on the start values); the fallback 2 backward steps,
  87.4 LSB (the fit 1, 87.0), its misalignment glitch near the R sampler.

## Retimer deck: the divider's start-up moves with the time step (open)
- Failed: chunk 0 at typ on 49d332f run by hand at 5 and 2.5 ps from one set of start values could
  not be compared code by code, as the deck of ideal clocks was: CK4 ran 250.4 ps (one CKV period)
  apart in the two runs while FREF agreed within 0.5 ps, so n, sa and the codes' phase differ at
  every edge. Each alone: 5 ps 1.00 LSB, 2.5 ps 1.39 LSB in dual-edge mode (the fit on chunk 0's
  codes), no backward step; the fallback 88.1 (its glitch at the R sampler) and 1.39.
- Cause: the buffer starts clocking CKV_D while it biases up on the supply ramp, and whether the
  Johnson divider takes its first short pulses depends on the step (inferred: the start-up
  waveforms were not saved).
- Fix: none yet. The four chunks share one start, so one run's sweep still covers one CK4 period and
  a step without a gap; what is not shown on this deck is that 5 ps gives the 2.5 ps codes edge by
  edge. Starting the divider's supply once CKV_D runs clean would make the two comparable.

## Loop deck: the tank's start transient came from the codes' operating point (R21, R31)
- Failed: in the loop deck the tank read +1.69 MHz at 1–5 ns, +0.58 at 17–21 ns and +0.10 at
  53–57 ns from 4.0 GHz, though the fine check (3–11 ns of the DCO alone) had put its code at
  4.0 GHz (signoff sim loop at typ on 2e7d7d1: +1.81 fine steps over FREF edges 2–9, the counted
  start; f_start_mhz +0.63 / +0.46 / +1.20 in the CI run of cd5a2dd).
- Cause: d_cosim's outputs are 0 in the operating point, so the deck solved the tank's operating
  point with every bank and the tail trim off and switched them to the lock codes at t = 0; the
  bias and the bank plates then settle for tens of ns, the swing falling from 0.385 to 0.361 V.
  The check's circuit alone (DCO, bias, buffer; co 7, mi 31, fi 71; 48 ns at 5 ps; run by hand at
  typ beside each other on the tree of e27070b): with the code sources at 0 through the operating
  point it read +0.81 MHz at 5–9 ns and +0.08 at 41–45 ns, swing 0.385 → 0.366 V, as the deck did;
  with them at their levels, −0.17 to +0.03 MHz from 1 ns, swing 0.364 V; VDDD's ramp alone
  settles within 10 ns. The check's 3–11 ns window also misses the drift that follows any start
  (about −85 kHz over 19–75 ns).
- Fix: the deck holds the codes at the lock state's levels through the operating point until
  50 ps (the logic drives the same levels by 17 ps); the fine check reads the DCO over the deck's
  own start window (19–75 ns from t = 0) and moves the code until it is the nearest to 4.0 GHz
  there. signoff sim loop at typ on d4f724d (and 28e85de, the same figures): check fi 71 −1.33,
  fi 70 −0.35 fine steps; the deck's start offset +0.71 fine steps (row loop_start, within ±1),
  f_start_mhz +0.19. At slow (d4f724d): check fi 59 −1.69, fi 57 +0.34; the deck +0.47.
- Open: over that window the deck reads the tank a constant +95 kHz (about one fine step) above
  the check (8 ns windows, typ, same run): the logic's and FREF's events cut the deck's time steps
  (rms 4.935 ps against the check's 5.000; time-weighted mean h² 24.55 against 25.00 ps²) and
  trap's low reading falls with h²: 5.26 MHz × (1 − 24.55/25.00) = 95 kHz. At slow (signoff sim
  loop on d4f724d) the deck's mean h² is 24.91 ps² and the gap +12 to +24 kHz; fast edges cut more
  steps, so fast is the corner to watch (not run here). A check that cuts its steps alike would need
  the switching clock path and TDC beside the tank.

## Loop deck: a count error with FREF through fref_buf and the samplers timed without it
- Failed: signoff sim loop at typ on f6a9644 (the top's FREF through fref_buf, driven by the ideal
  42 ps source with no resistance): count_errors 1, FREF edge 11 read 3.996 UI (one CK4 period)
  off; rows count_typ and count missed.
- Cause: the start runs timed the retimer's samplers (θ_ck4) with that ideal edge straight into the
  retimer, while the deck's retimer takes fref_buf's output: from a 50 Ω pad with 100 ps edges
  through fref_buf the R and F apertures move from 51.9 and −2.4 ps to 37.9 and −16.8 ps (θ_r 1629
  → 1571, θ_f −627 → −686 in 2^−12 CK4 periods), enough to choose the wrong CK4 edge near the
  select's boundary. Not isolated by a run of its own: the fix changed the deck's FREF as well.
- Fix: the samplers take FREF from the same pad source through 50 Ω and fref_buf and are timed at
  fref_buf's output, with its delay (113.7 ps after the pad's mid-swing at typ) measured on one pad
  edge of the same deck; the deck's FREF edges are fref_buf's output crossings (120.2 ps after the
  pad's mid-swing, mean). signoff sim loop at typ on d4f724d: count_errors 0; at slow also 0.

## Retimer bench: the chunk start check one bridge step too strict

- Failed: signoff sim retimer at typ on 2f8a963 stopped after the four chunks: chunk 2's select was
  set from the CK4 rise at 4.210 ns, 1.002 ns before T_SET (5.212 ns), and the start check took it
  for a start-up edge.
- Cause: the adc bridge passes CK4's rise a step or two after its crossing, so the rise at about
  5.21 ns had not reached the wrapper at T_SET; it took the rise a period earlier, which gives the
  same theta (the wrapper takes theta mod one CK4 period). The check allowed 1 ps.
- Fix: the check allows START_LAG = 20 ps (four 5 ps steps) past one CK4 period; a test holds a rise
  a period and 2 ps before T_SET. The same run's chunks analysed again with the fix: 0 backward
  steps, 1.392 LSB on the logic's own phi_E (the bench's fit 1.396 LSB), learned period 21.75
  steps and rf 358 in Q10 (fit 21.81 steps, 354).

## Settle and loop: sa's instant before FREF's crossing once FREF is fref_buf's output

- Failed: in `.ci/run` on a clone of 7ee8fcb (stopped by hand after 40 minutes) the settle and loop
  benches stopped at every corner on the fit's range check: "delays out of range (ps): sa=-3.697"
  (typ; -1.269 slow, -3.209 fast).
- Cause: the TDC bench now times the state samplers from fref_buf's output, whose edge is sharp
  (21-39 ps); sa's clock inverter switches before that edge's mid-swing, so its instant leads the
  crossing by a few ps. The check took every time but the TDC's offsets for a positive delay, and
  behav/tdc.v sampled g with `#(t_sa)`, which cannot be negative.
- Fix: behav/tdc.v keeps g's changes with their times and reads g as it was at FREF + t_sa and
  FREF + t_sa + t_d; the check allows sa to lead by up to 50 ps (SA_LEAD_PS). signoff sim settle
  at typ on 7578d2c: locked, 0 decode errors, lock in 18.91 µs.

## Retimer bench: the tank's swing read while the kick still settles, at slow

- Failed: the same run's retimer bench stopped at slow in its swing run: the reset code's amplitude
  fell 6.5 % over 3-8 ns after the kick (at most 5 %).
- Cause: the kick leaves the tank above its amplitude, and at slow it settles with a time
  constant of a few ns (the dco bench's duty settles over about 6 ns there); the tank was not dying.
- Fix: the swing run reads 8-12 ns after the kick. By hand on 7578d2c with the same headers:
  0.333 V at coarse 4 (3.976 GHz) at slow, 0.351 V at coarse 8 at typ, 0.412 V at coarse 11 at fast.

## Loop start: the retimer's samplers on an ideal CKV_D

- Failed: the loop bench's sampler runs (pll.py `retimer_samplers`) drove the divider from an ideal
  42 ps CKV_D pulse with no source impedance (R30).
- Cause: written before the buffer was in the benches' short decks.
- Fix: the tank (a sine of the swing that the fine check measures, behind R_p/2 a side, as
  clk_lib drives the clock path) into cml2cmos with its loads, and its CKV_D branch into the
  divider; the CK4 edge taken at 4.3-5.3 ns, once the buffer and divider have started. By hand at
  typ with 0.364 V on the retimer bench's typ netlists: R sampler 46.1 ps after CK4's crossing
  against 48.2 ps on the ideal pulse (7ee8fcb), the aperture searches 2 ns longer each.

## Retimer and loop benches: the buffer starts late on a ramped supply at slow

- Failed: in `.ci/run` on a clone of 3982b5b (stopped by hand after 25 minutes) the retimer bench
  stopped at slow in its aperture run: "0 CK4 rising edges in (4.3e-09, 5.3e-09) s". The loop
  bench's sampler runs, on the same circuit and window, would have stopped alike.
- Cause: on the deck's supply ramp (0 to VDD in 0.5 ns) the buffer's AC coupling and self-biased
  stages take time to bias: at slow CKV_D first toggles at 7.7 ns and CK4 runs regularly only from
  12.4 ns (a hand run of the same deck to 14 ns), where the runs at typ had it from 3.2 ns.
- Fix: the aperture runs (retimer.py, pll.py) hold the tank and the buffer at full supply from the
  operating point, with the buffer's latch started at one side (as clk_lib does): CK4 runs regularly
  from 4.6 ns at slow, 2.2 ns at typ and 1.3 ns at fast in hand runs, with no operating-point
  warning; the CK4 edge is taken in 5.3-6.3 ns. The chunk decks keep the ramp (at full supply their
  operating point needs source stepping at typ) and start FREF at 16 ns in place of 5 ns (+11 ns a
  chunk, about +7 %).

## Loop deck: a 4 UI slip at slow and fast

- Failed: the CI run of 4c35453: loop.count_errors 0 / 10 / 1 (typ / slow / fast). At fast one
  counted edge (FREF edge 11) reads +3.98 UI, the other nine within 0.04 UI; at slow the first
  counted edge, K0, against which the check measures the others, reads 4 UI high, so all ten read
  -4.00 UI. The step response still agrees with the model (2.0 / 1.4 / 0.9 %) and the latency and
  gain rows are met.
- Cause: not yet found. Both slips are one CK4 period of R_V and come in the first edges, where the
  logic's log shows the retimer's path changing (pd_path, sel_fall). This is the first run with the
  start state's sampler instants timed on the buffer's CK4 (the tank's swing into cml2cmos) and
  the TDC fitted at fref_buf's output; the runs on the ideal CKV_D and without the receiver in the
  TDC's decks gave 0 at typ and slow (fast not run). Suspects: the R and F samplers' instants (th_r,
  thf_abs) against the deck's own CK4, and the check's choice of K0 as the reference of all ten.
- Fix: open (`ilitrace:spec:count` on signoff/pending).

## Loop deck: the start offset at fast

- Failed: the CI run of 4c35453: loop.start_offset_steps 0.66 / 0.49 / 7.98 (typ / slow / fast;
  row loop_start at most 1).
- Cause: the fine check runs the DCO alone over the deck's start window (fi 66 read -0.13 steps
  there at fast), but the whole deck reads the same tank higher: its switching clock path and TDC
  cut the time steps, and trap's error at a 4 GHz tank falls with the step ((ωh)²/12). At typ the
  gap was about one step (+95 kHz); at fast, with the sharpest edges, it is about eight.
- Fix: open (`ilitrace:spec:loop_start`): a fine check whose deck holds the switching blocks, or a
  correction of the check by the deck's own mean step.

## TDC: falling first transitions on even stages only (issue 26)

- Failed: the retimer sweep at fast: one 16 ps slide of FREF read 2.08 LSB (limit 2); its first
  transition, falling, moved from stage 22 to 18. The tdc bench's slide scan at fast (row
  tdc_code_hold, signoff sim on cb5a9cc): every falling first transition but two on an even stage,
  each code held over 16-20 ps, 2.41 LSB. The retimer sweeps at typ and slow read 16 ps / step
  (1.39, 1.01 LSB): a 16 ps slide that stays on one code.
- Cause: a sampler that sees its data edge after its clock (the late direction: rising data at the
  even stages, falling at the odd ones) leaves x part-charged, and its output stage settles over the
  next nanoseconds. The odd stage's qn (pull-down M11 0.6 n against M12/M13 0.5/0.5 p) settled to
  the old bit, the even stage's Q to the new one, so in the line the odd stages read late falling
  data as old 9 / 13 / about 9 ps earlier (fast / typ / slow) than the even stages read late rising
  data as old: the falling transitions' steps were about 0 and 17 ps at fast. The bench's aperture
  decks read each bit 0.6 ns after the clock, before that settling, and put the two within 4 ps.
- Attempts left out: odd M11 0.6 -> 1.0 (the aperture decks' late apertures within 0.8 ps at fast;
  the scan's codes unchanged); odd M10 1.0 -> 0.5 (the scan's codes even at fast, but the aperture
  decks' late flip moved 17-20 ps from the line's, so the bench judged wrong bits: range 17.8 ps at
  typ, 297 ps at slow); odd M12, M13 0.5 -> 1.0 (even at fast, the odd stages 8-10 ps late at typ
  and slow, and M12's load on FREF's line put the step at slow at 17.96 ps); odd M13 1.5 (fast: odd
  codes only).
- Fix: the odd stage's M13 0.5 -> 0.8 (M12, on FREF's line, unchanged): the late thresholds of the
  two stages within about 0, 4 and 2 ps at fast, typ and slow in the line runs, the scan's codes
  take every stage (code_hold_lsb 1.43) and the retimer sweep at fast reads 1.34 LSB (signoff sim
  on 0c158d6). The aperture decks still read the late flip 0.6 ns after the clock: they put the odd
  stage's 10-26 ps and the even stage's 7-13 ps later than the line does (fast to slow; open: read
  them where the line is read).

## DCO: the drawn core's top below 4.10 GHz at typ (issue 30)
- Failed: with the 192 µm pair (issue 25) the drawn core's top code (coarse 0, mid 0, fine 0,
  AMP 2) read 4.014 GHz at typ, 3.889 at slow and 4.144 at fast against range_high's 4.10 GHz
  (`signoff run signoff/dco_core.toml` on 6ceb1ea, the core bench's first run). No bench had run
  the extracted core: the dco bench runs the schematic, and the core bench was not built.
- Cause: CFIX (22 µm) was sized on the schematic. At the top code the drawn core's tank holds
  1,571.8 fF differential against the schematic's 1,263.8 fF (the core bench's tank_c_top_ff at
  typ, that run and `signoff sim signoff/dco_core.toml core --corner typ --schematic` on
  ebdc9d9). Hand runs of the same deck with parts of the extracted netlist taken out put most of
  the difference in the wiring, the tank nodes' own (the pair's drain tracks beside its TAIL
  track, the trunks) and the banks' plate wiring in about equal parts, and a sixth in the drawn
  devices' diffusions.
- Attempt 1, left out (c1f5eb0, reverted in 76accd0): CFIX 20.5 µm square, sized on the
  extracted core. In the CI run of c1f5eb0 the drawn core's top code read 4.147 / 4.024 /
  4.271 GHz at typ / slow / fast, and every dco bench row held (at fast the schematic's top code
  at 4.806 GHz put the off coarse switches' drain-gate at 1.491 V of 1.5, range_low at 3.873 GHz
  of 3.90: the schematic bounds how far CFIX can go). The loop deck's listed misses at fast did not
  grow by a tenth (loop_start 8.61 fine steps against 8.29, one count error; `signoff sim loop
  --corner fast` on a tree with c1f5eb0's netlists). But the model bench's jitter and spur rows
  failed at typ: 2.37 ps rms and −35.2 dBc, against 0.74 ps and −53.7 dBc in the CI run of
  e1fb7ca (slow and fast held: 1.05 and 0.59 ps). Reruns of the model's time-domain part on that
  run's typ parameters (model_params.json) at DCO offsets of 500, 540, 700, 740, 782 and 820 kHz
  all give 2.28–2.42 ps and −34.9 to −35.7 dBc, so the offset is not the cause. A model bench
  run at typ on 091c140 (CFIX 22 µm again, `signoff sim model --corner typ`) reads 0.738 ps and
  −53.7 dBc; taking that run's parameters one group at a time into c1f5eb0's typ parameters, only
  the logic's learned TDC gain mends it: tdc_gain_logic 0.047607 (Q16 3120) in place of 0.047394
  (3106) gives 0.747 ps and −54.2 dBc, while its stage instants, apertures, K_fine, K_fine as the
  logic scales it and latency each leave 2.35–2.37 ps. The cause is in the logic's TDC decode,
  not in the DCO: see "Logic: the TDC decode wraps at the mean period, not at the line's reach".
  Any change to the schematic's tank moves the band at which the logic learns its period, so the
  mend is left out until the decode holds at every learned period.
- Attempt 2, its layout part kept (0543c7b): the tank's wiring cut in the layout alone (the pair
  rows' tank tracks 1.0 µm apart with VSS between VP and VN, the tap above the pair rows and the
  vias at the strips' feet, TAIL 0.8 µm, the coarse switches' vias at their feet, shorter fine-row
  tracks), about 53 fF off the top code's tank. `signoff run signoff/dco_core.toml` on it: DRC,
  LVS, PEX pass, range_high 4.084 / 3.954 / 4.219 GHz at typ / slow / fast, range_low 3.465 /
  3.325 / 3.618. With CFIX 21.5 µm on that layout (schematic and layout, a work tree not
  committed) the drawn core read 4.130 / 4.001 / 4.264 GHz (range_low 3.493 / 3.353 / 3.647), and
  the dco bench held every row on the schematic (`signoff sim dco` at each corner: range_low
  3.644 / 3.495 / 3.807 GHz, overlaps 70.3–70.8 % and 74.5–81.4 %, stress 1.391 / 1.330 / 1.473
  V, cold start 62.4 %/ns at slow), but the model bench at typ read 2.55 ps and −34.2 dBc (slow
  0.98 ps, −50.3 dBc; fast 0.54 ps, −58.9 dBc): the logic learned a period of 21.066 steps (Q16
  3111), inside the band of the decode entry below. CFIX 21.5 µm is left out; no other CFIX was
  tried, since which side of that band the learned period falls is not a design choice.
- Attempt 3 (issue 36), left out (b23c77b, reverted in the commit after it): the TDC period
  learned from the line's start (see "Logic: the TDC decode wraps at the mean period"), then CFIX
  21.5 µm on 0543c7b's layout, in the schematic and layout/dco_core.tcl. Runs on that tree:
  `signoff run signoff/dco_core.toml`: DRC, LVS, PEX pass, range_high 4.130 / 4.001 / 4.264 GHz
  (slow still short), range_low 3.493 / 3.353 / 3.647; `signoff sim dco` at each corner held every
  row (range_high on the schematic 4.535 / 4.386 / 4.686, range_low 3.644 / 3.495 / 3.807, stress
  1.391 / 1.329 / 1.473 V, cold start 62.4 %/ns); the model's rows held at every corner. The logic
  bench failed 5 of 235 checks against 1, so both parts are left out and CFIX stays 22 µm: the
  drawn core's top code stays 4.084 / 3.954 / 4.219 GHz, its best figure, unmet at typ and slow.

## Logic: the TDC decode wraps at the mean period, not at the line's reach (open)
- Failed: the model bench at typ reads 2.37 ps and −35.2 dBc with CFIX 20.5 µm (the CI run of
  c1f5eb0; `signoff sim model --corner typ` on a tree with c1f5eb0's dco_core.sch gives the same),
  0.74 ps and −53.7 dBc with CFIX 22 µm. The two runs differ in the logic's learned period, 21.09
  against 21.00 steps, the line's mean being 21.06.
- Cause: the line's first stages are faster than its mean (the model bench's stage instants at
  typ: stage 22 at 243.8 ps, stage 23 at 258.2 ps), so a CKV period from the line's start spans
  22.43 steps, while the decode takes one period as P = 21.06 steps, the mean of k2 − k1 over the
  whole sweep. For P just above 21, the top-bin rule of il_tdc_decode (its lower edge below one
  period) reads bin 22 as 0.999 and bin 23 as 0.068, above bin 1's 0.023: the phase detector steps
  back by about one LSB at the wrap, and a lock phase there cycles. At P = 21.00 bin 22 wraps too
  (0.023, as bin 1) and bin 23 reads as bin 2 (0.071), so the decode steps back there as well, yet
  the model's runs at that P pass (0.74 ps): which learned periods cycle does not follow from the
  decode's shape alone.
- Runs: the model's `worst_phase` and `simulate` on that run's typ parameters (model_params.json,
  CFIX 22 µm) with tdc_gain_logic set, Q16: 3100, 3106 and 3113 (P 21.14 to 21.05) give 1.22, 2.09
  and 2.78 ps at the worst lock phase (3106 and 3113: 10 and 14 of the 65 phases over 1.2 ps in
  their short runs); 3120 and 3127 give 0.74 and 0.73 ps; every P from 21.42 to 22.83 steps gives 0.67–0.79 ps with none over 1.2 ps, 1/22.43 (2922)
  0.69 ps. On the CFIX 20.5 µm parameters the same gains give the same pattern (3100–3113:
  1.64–2.96 ps; 3120, 3127 and 2922: 0.70–0.74 ps). At slow (learned P 15.13, reach 15.41) one
  such band shows (P 15.03: 1.20 ps), at fast (28.69, reach 29.95) none from 28.56 to 29.95.
- Shown by a row since a98826c: the model bench's learning run had put its TDC on an even line at
  the mean step, so the logic learned the mean period there whatever its rule, and the model ran
  at that one learned period. The learning run now takes the line run's own stage instants, and
  row tdc_wrap reads the decode's error where it wraps (the line's reach less the learned period,
  within ±1 LSB): 2.15 / 0.48 / 1.61 LSB at typ / slow / fast (the CI run of f771ad0, and
  `signoff sim model` by hand at each corner before it; the logic learns 20.28 / 14.94 / 28.34 steps on
  those lines, the reach is 22.43 / 15.41 / 29.95). It fails at typ and fast; jitter there 0.849 /
  1.061 / 0.662 ps.
- Attempt (issue 36; issue 30's attempt 3), left out (b23c77b, reverted in the commit after it):
  the logic took a period sample only from a code whose first transition lies in bins 1–2
  (REACH_BINS), so that each span starts at the line's start (P then the mean of the spans of
  1 − rf and 1 + rf periods from it, 0.1–0.6 steps under the reach, since the line's steps past
  0.6 periods are longer than its first ones); the loop bench's start state by the same rule on the
  TDC fit's steps; the retimer replay up to 32 passes; CFIX 21.5 µm. Runs on that tree
  (`signoff sim model` at each corner): tdc_wrap 0.56 / 0.13 / 0.58 LSB, jitter 0.741 / 1.010 /
  0.470 ps, spur −53.9 / −49.7 / −60.6 dBc, bandwidth 0.999 / 1.024 / 0.992 MHz. But the logic
  bench (`signoff sim logic`) failed 5 of 235 checks against 1: window_move (654 of 9,000 samples
  a count off in lock), corner_slow (STATE_D 26.8 ps off, limit 25; 10 count errors in lock; its
  FREF sweep 112 of 2,000 against 58) and fallback_f (fine code 0 after the F-to-R switch). The
  learned registers were as close as before (window_move: P 21.81, rf 401/1024 against the loop's
  21.79 and 400; the old rule 21.97 and 374), but the longer learning put each case's lock at
  another phase; window_move fails at most lock phases on the old logic too (see "Logic: the state
  tracker loses count as the window moves, at most lock phases"). By the issue's rule (a listed
  miss's figure worse by over a tenth) the attempt is left out. Its other runs on that tree held:
  `signoff sim retimer` at each corner, 0 backward steps and 1.10 / 1.02 / 1.07 LSB (the logic
  learned 22.25 / 15.88 / 30.75 steps from the sweep's first-bin codes in 546 / 302 / 560 captures,
  the fit's mean 21.74 / 15.52 / 30.36); `signoff sim loop --corner fast`, loop_start 8.74 fine
  steps (8.29 in the CI run), one count error (as before), model agreement 1.90 %, loop gain
  10.96 %, latency and clamp 0.
- Fix: open. The reach rule holds the model's rows at every corner; it waits for a logic bench
  that does not hang on one lock phase. Listed as tdc_reach and ilitrace:spec:tdc_wrap in
  signoff/pending.

## Logic: the state tracker loses count as the window moves, at most lock phases (open)
- Failed: the logic bench's window_move case (the divider's outputs 60 ps later, then 60 ps
  earlier, in lock) on the present logic with the loop's first DCO edge moved from the bench's
  100 ps to 115 ... 250 ps in 15 ps steps (a copy of benches/logic/tb_logic.sv that takes that one
  value from the command line, run by hand in Icarus): 7 of the 11 start phases read 77 to 746 of
  9,000 samples a count off in lock; only 100 (the bench's own), 175, 205 and 220 ps pass. With the
  reach rule of the attempt above 6 of 11 fail, 100 among them (654 samples).
- Cause: not yet found. In a failing run (the attempt's logic at 100 ps) the tracked switches
  barely move while the window moves 60 ps (d_r 964 to 954 of 1024), and once the count errors
  start the loop's eps drifts with the shift (847 to 659).
- Fix: open (R14: the decode must be right at every FREF phase, through a window that moves in
  lock). Listed as state_track in signoff/pending. The bench's own case passes only at its one
  lock phase; corner_slow and fallback_f were not swept.
