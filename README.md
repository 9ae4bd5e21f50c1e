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
clean clone of commit d881814 on 2026-12-20, 8 cores ("the CI run"), unless its line names another
run. Every figure is from the schematic (xschem cells with the plan's wire loads; nothing is drawn
yet), except the settle bench's, which come from behavioural blocks fitted on the schematic at
that corner. Limits are the specification's; "pending" means the row is on `signoff/pending` with
its reason.

| row | figure | typ | slow | fast | limit | status |
|---|---|---|---|---|---|---|
| range_low | dco.f_low_ghz | 3.605 | 3.447 | 3.787 | ≤ 3.90 GHz | met |
| range_high | dco.f_high_ghz | 4.460 | 4.283 | 4.654 | ≥ 4.10 GHz | met |
| coarse_overlap | dco.coarse_overlap_pct | 71.2 | 71.5 | 70.8 | ≥ 20 % | met |
| mid_overlap | dco.mid_overlap_pct | 77.6 | 73.8 | 81.0 | ≥ 20 % | met |
| (R8) | dco.peak_v | 1.412 | 1.342 | 1.507 | plan: ≤ 1.5 V | 7 mV over at fast, top code |
| (R9) | dco.fine_step_khz | 98.5 | 96.1 | 102.4 | plan: ≤ 150 kHz | met |
| tdc_step | tdc.step_ps | 11.47 | 16.11 | 8.30 | ≤ 18 ps at slow | met |
| tdc_range | tdc.range_ps | 516 | 725 | 373 | ≥ 300 ps | met |
| tdc_step_mismatch | tdc.step_ps, seeds 1–3 | – | no figure, 15.80, 15.79 | – | ≤ 18 ps | pending: seed 1's sampler search did not bracket |
| tdc_range_mismatch | tdc.range_ps, seeds 1–3 | – | – | 363.7, 370.9, 363.7 | ≥ 300 ps | met |
| retimer_monotonic, retimer_step | retimer.* | stopped at 20 min | stopped | stopped | 0 steps, ≤ 2 LSB | pending: the sweep in one piece is over its line |
| lock_typ | settle.locked | 1 | – | – | 1 | met |
| lock | settle.locked | 1 | 1 | 1 | 1 | met |
| (reported) | settle.lock_time_us | 18.62 | 18.49 | 18.49 | – | – |
| count_typ | loop.count_errors | 0 (hand run) | – | – | 0 | met in the hand run; 1 in the CI run (eps clamp, since replaced) |
| sign_typ | loop.sign_errors | 0 (hand run) | – | – | 0 | met in the hand run; 1 in the CI run (eps clamp) |
| count, sign | loop.* | 0, 0 (hand run) | 5, 0 | 2, 1 | 0 | pending: typical constants at slow and fast |
| power | loop.power_mw | 14.25 | 12.51 | 16.09 | ≤ 90 mW at typ | met (14.25 in both runs) |
| jitter, spur, bandwidth, peaking, model_agreement | model.* | not built | | | | pending |
| logic, logic_checks, setup, hold, drc, lvs, antenna | logic.*, flow.* | not built | | | | pending |

The loop rows come from the transistor deck (1,404 transistors, 128 ns, started in lock from the
settle run's codes) in two runs. The CI run (commit d881814) printed them under names that signoff
does not read (`loop.count_errors` for `count_errors`), so they were not judged there; its
command logs give count 1, 5, 2 and sign 1, 0, 1 (typ, slow, fast), and at typ and fast the loop
sat where the logic clamped eps, a dead zone since removed (doc/failures.md). The hand run
(build/work-lead/loopdeck-typ) ran the same deck at typ with commit 08fd0e7's logic on that CI
run's settle state: count 0 (largest error 0.04 UI), first correction −32 fine LSB for a +0.275 UI
step, 14.25 mW. In both the transistor DCO started 3.8 MHz below 4.0 GHz (R21 asks for one fine
step) and the loop was still pulling it in at the end of the record.

Other figures of the CI run: DCO core power 3.29 / 3.50 / 3.44 mW and differential swing 0.367 /
0.358 / 0.416 V near 4 GHz (typ / slow / fast); TDC 711 transistors, 2.62 / 2.29 / 2.99 mW, rising
against falling CKV/2 edges 97 / 148 / 67 ps apart, state sampler delay D 111.7 / 140.7 / 87.4 ps.
The settle runs made 3 / 175 / 42 count errors in the band search and none with the loop closed.
The retimer holds 200 transistors; its unit bench (`benches/retimer_unit.py`, the contract checked
at 16 FREF phases in each mode) is run by hand and is not in CI yet.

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
so each is longer than alone). The whole `.ci/run` took 89.4 minutes, its spec check 5,301 s.

| bench | typ | slow | fast | what sets it |
|---|---|---|---|---|
| dco | 15.7 min | 15.8 min | 16.1 min | 38 transistor runs of the core with its 256 fine-unit devices |
| tdc | 14.9 min | 15.0 min | 15.5 min | the 46-stage line (711 transistors) and the buffer, 10 conversions at 2 ps steps |
| tdc, mismatch seeds | – | 2.3 (seed 1 failed), 15.0, 15.5 min | 17.8, 18.1, 17.6 min | as tdc |
| retimer | stopped at 20 min | stopped at 20 min | stopped at 20 min | the sweep in one piece needs about 100 core-minutes a mode |
| settle | 23.2 min | 22.8 min | 21.2 min | transistor fits (about 19 min, 80 % of it the TDC) and 1.3 min of behavioural loop |
| loop | 46.7 min | 43.8 min | 52.8 min | the settle run again, then 22–30 min of the transistor deck |

The loop deck costs about 8 ms of one core per transistor and simulated ns in CI (1,404
transistors, 128 ns, 24 min at typ), near the plan's price; it holds 4 % more transistors than the
plan's 1,350. The CI's longest path is a loop run queued behind the benches before it.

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
