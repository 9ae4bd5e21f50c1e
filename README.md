# ilitrace

ilitrace is a 4.0 GHz all-digital PLL (ADPLL) that clocks the transmitter of a 16 Gb/s
quarter-rate serial link, on IHP SG13G2 at 1.2 V (±5 %, −40 to 125 °C). A 125 MHz reference and a
frequency control word of 32 give 4.0 GHz; a differential output drives the serializer's quadrature
generator. Its LC DCO is tuned by coarse and mid capacitor banks and a 128-unit thermometer fine
bank; a synchronous TSPC Johnson ÷4 (in place of the planned ÷2÷2 chain; doc/failures.md) and a 3-bit
counter give the integer phase, a 46-stage vernier TDC on CKV/2 the fraction, and a dual-edge
reference retimer samples FREF on both edges of CKV/4 and picks the one farther from its metastable
window. Synthesisable SystemVerilog on the retimed reference searches
the bands, detects the phase error and filters it (type-II PI, 1 MHz).

Status: first cut, unfinished. Every analog block is first-cut transistors; nothing is drawn yet.
The loop locks from reset at every corner on behavioural blocks fitted to the transistor benches
(settle bench), and the whole transistor loop deck, started in lock, runs in CI at every corner.
The logic learns its TDC period and rise/fall offset, its state window and the DCO's gain at
start-up (no corner constant is left), searches the bands, closes the loop, detects lock and its
loss, re-centres the fine bank, has an SPI register file and a CK4 watchdog; its self-checking
bench and the model run in CI, the logic's flow and the layout are not built. `signoff/pending`
lists every row not met, with its reason.

## Block diagram

```
            ┌──────────── coil (pi model, L 1 nH diff., Q 10–12, outside the drawn core)
            │ LP/LN
 bias_cgm ─►dco_core ──VP/VN──► cml2cmos ──┬─► CKV_P/N ─► serializer quadrature generator (50 fF/side)
 (rppd)      ▲ ▲ ▲                         ├─► CKV_D ─► tspc_div4 (Johnson, Gray g1 g0) ─CK4=¬g1─► tspc_cnt3 ─c[2:0]
             │ │ │                         │                    │ g1 g0                     │
             │ │ │                         └─► CKV_T ──┐        ▼                           ▼
  coarse[3:0]│ │fine[127:0] thermometer     FREF ──►  tdc (front: ÷2, sa at FREF, sb at FREF+D; retimer ◄── FREF
       mid[5:0]│                                          vernier line on CKV/2, 46 stages) │ CKR, CKR_CAP, cr, cf, PATH
             │ │                                      │ q[45:0], sa[1:0], sb[1:0]            │
             └─┴──────── logic (SystemVerilog, on CKR) ◄─────────────────────────────────────┘
                           │ sel_fall ──► retimer
```

## Results

Every figure below comes from one run of `.ci/run` (`signoff run signoff/ilitrace.toml`) in a
clean clone of commit 926402b on 2026-12-20, 8 cores ("the CI run"), unless its line names another
run. Every transistor figure is from the schematic (xschem cells with the plan's wire loads;
nothing is drawn yet); the settle bench's come from behavioural blocks fitted on the schematic at
that corner; the model's from the model (model/ilitrace_model.py) with its parameters from its own
short runs of the schematic at that corner; the logic bench's from the logic in Icarus around a
behavioural loop. Limits are the specification's, or the plan's where the row says "plan";
"pending" means the row is on `signoff/pending` with its reason.

| row | figure | typ | slow | fast | limit | status |
|---|---|---|---|---|---|---|
| range_low | dco.f_low_ghz | 3.605 | 3.447 | 3.787 | ≤ 3.90 GHz | met |
| range_high | dco.f_high_ghz | 4.460 | 4.283 | 4.654 | ≥ 4.10 GHz | met |
| coarse_overlap | dco.coarse_overlap_pct | 71.2 | 71.5 | 70.8 | ≥ 20 % | met |
| mid_overlap | dco.mid_overlap_pct | 77.6 | 73.8 | 81.0 | ≥ 20 % | met |
| dco_stress (plan, R13) | dco.peak_v | 1.371 | 1.307 | 1.455 | ≤ 1.5 V | met (gate–source, gate–drain, drain–source) |
| fine_step (plan) | dco.fine_step_khz | 98.5 | 96.1 | 102.4 | ≤ 150 kHz | met |
| tdc_step | tdc.step_ps | 11.47 | 16.09 | 8.29 | ≤ 18 ps at slow | met |
| tdc_range | tdc.range_ps | 516 | 724 | 373 | ≥ 300 ps | met |
| tdc_step_mismatch | tdc.step_ps, seeds 1–3 | – | 15.81, 15.79, 15.79 | – | ≤ 18 ps | met |
| tdc_range_mismatch | tdc.range_ps, seeds 1–3 | – | – | 362.6, 370.2, 363.0 | ≥ 300 ps | met |
| tdc_devices (plan) | tdc.devices | 711 | 711 | 711 | ≤ 720 | met |
| retimer_monotonic | retimer.backward_steps | 0 (signoff sim) | 1 | stopped | 0 steps | pending: a count error next to the state's switch at slow; typ and fast stopped at the 60-minute line in CI |
| retimer_step | retimer.step_error_lsb | 1.39 (signoff sim) | 14.56 | stopped | ≤ 2 LSB | pending: as retimer_monotonic |
| (reported) | retimer.fallback_step_error_lsb | 86.7 (signoff sim) | 62.2 | stopped | – | – |
| lock_typ | settle.locked | 1 | – | – | 1 | met |
| lock | settle.locked | 1 | 1 | 1 | 1 | met |
| (reported) | settle.lock_time_us | 8.10 | 8.34 | 8.52 | – | – |
| settle_decode (project) | settle.decode_errors | 0 | 0 | 0 | 0 | met |
| count_typ, count | loop.count_errors | 0 | 1 | 0 | 0 | count_typ met; count pending (slow) |
| sign_typ, sign | loop.sign_errors | 0 | 0 | 0 | 0 | met |
| power | loop.power_mw | 14.25 | 12.51 | 16.09 | ≤ 90 mW at typ | met |
| model_agreement | loop.step_error_pct | not printed | | | ≤ 20 % | pending: the loop bench does not yet compare with the model |
| bandwidth | model.bandwidth_mhz | 1.027 | 1.027 | 1.027 | 0.7–1.3 MHz | met |
| peaking | model.peaking_db | 0.76 | 0.76 | 0.76 | ≤ 1.5 dB | met |
| jitter | model.jitter_ps | 3.09 | 3.99 | 18.5 | ≤ 1.5 ps rms | pending: a limit cycle inside one TDC step; the top TDC bin past one period at fast |
| spur | model.spur_dbc | −33.8 | −33.1 | −16.7 | ≤ −40 dBc | pending: as jitter |
| (reported) | model.jitter_fallback_ps, spur_fallback_dbc | 18.3, −18.6 | 11.2, −28.3 | 24.8, −18.1 | – | – |
| (reported) | model.dco_pn_1mhz_dbc | −105.9 | −108.3 | −106.4 | – | – |
| logic | logic.failures | 44 | – | – | 0 | pending: lock lost at the band ends; the learned window against the samplers' skew |
| logic_checks | logic.checks | 184 | – | – | ≥ 100 | met |
| setup, hold, drc, lvs, antenna | flow.* | not built | | | | pending |

The model's jitter by source, linear (typ / slow / fast, ps rms): TDC quantisation 0.54 / 0.76 /
0.38, DCO flicker 0.65 / 0.45 / 0.62, fine step 0.21 / 0.21 / 0.22, DCO thermal 0.13 / 0.17 / 0.10,
reference 0.07; their sum 0.88 / 0.93 / 0.77. The time-domain run at the worst of 65 lock phases
gives the row's figure: without dither the loop cycles across one or two TDC bins (3.2 ps with no
noise source at all at typ), and at fast the logic reads the top TDC bin's centre past one period
(doc/failures.md, both open). `doc/phase_noise.png` (phase noise by source at typ) was written by the
model bench's plot function on the parameters of its run at typ (signoff sim,
build/work-model/final2-typ), the same figures as the CI run's.

The loop rows come from the transistor deck (1,404 transistors, 128 ns), started in the lock state
that the bench's own settle run finds at that corner, on the registers the logic learned there.
At slow its one count error falls where FREF lies 0.5 ps after a CKV edge: the state window that
the logic learned on the settle bench's behavioural TDC, which samples the divider state ideally,
misses the transistor samplers' 83 ps rising/falling skew (doc/failures.md, open). The transistor
DCO still starts 3.2–4.0 MHz below 4.0 GHz (R21 asks for one fine step).

The retimer bench was stopped at its 60-minute line at typ and fast in the CI run, its chunks about
80 % through under a load of 15–17 on the 8 cores; at slow it finished in 59.3 minutes (doc/failures.md,
"Retimer sweep in CI"). Its typ figures come from `signoff sim` on an idle machine on this commit's
tree (build/work-lead/ret-final-typ, 34 minutes, 126 core-minutes). At slow, FREF edges next to the
divider state's switch read n one high in both modes (the CI run: 1 backward step, 14.6 LSB; an
earlier `signoff sim` on the logic of commit bff6f63, build/work-ret/slow-chunks: 2 and 15.6 LSB;
doc/failures.md, open). Fast has no figure yet.

Other figures of the CI run: DCO core power 3.29 / 3.50 / 3.44 mW and differential swing 0.367 /
0.358 / 0.416 V near 4 GHz (typ / slow / fast); the largest voltage between any two terminals of a
core device, bulk included, 1.412 / 1.342 / 1.507 V (the pair's gate against its bulk, which the
stress limit does not hold); TDC 711 transistors, 2.62 / 2.28 / 3.00 mW, rising against falling
CKV/2 edges 98 / 148 / 67 ps apart, state sampler delay D 111.7 / 140.6 / 87.4 ps. The settle runs
made 6 / 36 / 30 count errors before the loop closed (the learning steps, before d and
θ_ck4 are known) and none after, and held lock 5.1 µs with φ_E 0.028 / 0.031 / 0.041 UI rms.

Tuning bands (the dco bench at each corner): `doc/dco_tuning.png`.

## Commands

Needs: the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 (with XSPICE d_cosim and Icarus's
`libvvp`), xschem, Icarus Verilog, Yosys (with read_slang), OpenVAF, Python 3 with the packages in
`requirements.txt`, and **signoff**, the project's sign-off tool. Only a last line of `SIGNOFF PASS`
from signoff is signed off; `SIGNOFF OPEN` means that everything that failed is on
`signoff/pending`, the list of what is not met yet.

Run the loop at the typical corner (behavioural settle from reset to lock, then the whole
transistor deck started in lock with a ¼-UI phase step) and write its lock-transient plot
`doc/lock_transient.png`:

    make loop                 # CORNER=slow or CORNER=fast for the other corners

Run the model at the typical corner (its parameters from its own short runs of the blocks) and
write the phase-noise plot by source `doc/phase_noise.png`:

    make model-plot           # CORNER=slow or CORNER=fast for the other corners

Pass the tests (the command that CI runs, through `.ci/run`): the measurement code's tests, every
check of `signoff run signoff/ilitrace.toml` at every corner, then the pending list:

    make check

## Bench times

Times of the CI run (signoff's own run folders; the 8 cores were shared by all the jobs at once,
and the retimer's four chunks a corner ran beside the seven other jobs that signoff counts, so
each is longer than alone). The whole `.ci/run` took 99.2 minutes, its spec check 5,621 s,
over the plan's 85 minutes (R10, R20).

| bench | typ | slow | fast | what sets it |
|---|---|---|---|---|
| dco | 13.1 min | 12.6 min | 12.4 min | 38 transistor runs of the core with its 256 fine-unit devices |
| tdc | 7.0 min | 6.6 min | 7.3 min | the 46-stage line (711 transistors) and the buffer, 10 conversions at 5 ps steps |
| tdc, mismatch seeds | – | 6.5, 6.6, 8.7 min | 10.2, 10.1, 10.3 min | as tdc |
| retimer | stopped at 60 min | 59.3 min | stopped at 60 min | short runs (6.6 min), then four chunks of 1,220 transistors and 147 ns at once: 126 core-minutes at typ alone |
| model | 17.2 min | 17.6 min | 19.7 min | six DCO codes, 30 charge kicks, `.noise` at 30 bias points, one TDC conversion, the retimer's samplers: 9 core-minutes alone |
| settle | 20.3 min | 20.1 min | 21.9 min | transistor fits (four TDC conversions) and 5 µs of held lock on behavioural blocks: about 10 minutes alone |
| loop | 54.0 min | 47.8 min | 56.6 min | the settle run again, then the transistor deck (22–30 minutes of one core alone) |
| logic | 7.1 min (once) | – | – | the logic bench's cases in Icarus |

## Files

| where | what |
|---|---|
| `cells/` | xschem leaf cells (netlisted by `make netlists` into `build/cells/`) |
| `spice/` | hand-written levels above the cells: coil, DCO, clock path, TDC, analog top |
| `rtl/` | the loop logic (SystemVerilog) |
| `behav/` | behavioural blocks for the settle bench: Verilog-A DCO, Verilog dividers, retimer, TDC |
| `benches/` | the benches: `dco.py`, `tdc.py`, `retimer.py` (with its deck `retimer.sp`), `pll.py` (settle, loop), `model.py`, `logic.py` (with the self-checking bench in `benches/logic/`) and their libraries; `retimer_unit.py` (by hand) |
| `model/` | the loop's model (`ilitrace_model.py`): the loop in z, noise by source, the reference-rate run with the retimer's error map |
| `tests/` | tests of the measurement code and the model, with their inputs in `tests/cases/`; `tests/faults/` holds the planted fault (a patch) |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
| `doc/` | design contract, design failures, design review table, plots (`phase_noise.png` is written by the model bench: `make model-plot`) |
