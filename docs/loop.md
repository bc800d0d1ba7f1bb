# The control side: divider, PFDs, VCO model and the behavioural loop (datasheet)

The control side of issue 17, co-simulated with the transistor-level pump: the programmable
divider (the UWB synthesizer paper, section 2.4, equation (6), figure 11), the behavioural PFDs
(section 2.2: the reset delay on Up's reset path, figure 5(b); the traditional one, figure
5(a)), the behavioural VCO with its 5-bit band word (section 2.3) and the closed loop (section 2,
figure 1). All are XSPICE models in glasp/cells/xspice/control.spice (the VCO is written from
its band table, glasp/cells/xspice/vco_bands.yaml, by glasp.benches.xspice); two of them are
blocks of the flow (`divider`, `loop_beh`), behavioural: never drawn. Figures below name the
run that made them.

## The blocks

Every block comes twice in `control.spice`: `<name>_d` with XSPICE digital pins, and `<name>` with
analog pins, the same core between ADC bridges (threshold half the supply, 1 ps) and DAC bridges
(levels 0 and the supply, 20 ps ramps), so that it plugs into a transistor-level bench
unchanged. Both kits use the same blocks; the `vdd` parameter is the supply. Every gate and
bridge delay is set (ngspice's defaults add 1-2 ns).

| block | pins | what |
|---|---|---|
| `divider` | `VDD VSS IN OUT P0 P1 P2 P3 P4 P5 P6` | seven divide-by-2/3 cells (figure 11) from d_dff, d_and, d_or, d_nor: each cell a three-state machine (s0 -> s1 -> s0, or -> s2 when its modulus input and its P bit are high as it leaves s1), its modulus output registered so it changes only on the cell's clock; the last cell's modulus input tied high. T_OUT / T_IN = 128 + P0 + 2 P1 + ... + 64 P6. OUT is the last cell's state bit: a duty of 1/(2 + P6) of its own input periods, 25-50 % over the words. Gates and flip-flops 10 ps |
| `pfd_beh` | `VDD VSS REF FB UP UPB DN DNB` | two flip-flops (20 ps from clock and from reset), the reset AND (20 ps) fed by Up delayed by `delta` and by Dn: the delay on Up's reset path only (figure 5(b), equations (4)-(5)) |
| `pfd_trad_beh` | same pins | the traditional PFD: reset = AND(Up, Dn) delayed by `delta` (figure 5(a), equations (2)-(3)). Named `_beh` because issue 19's transistor-level traditional PFD is the block `pfd_trad` |
| `vco_beh` | `VDD VSS VCTRL B0 B1 B2 B3 B4 OUT` | 32 bands selected by the word B4..B0, each linear in VCTRL between its two table frequencies at the window's edges (`vco_bands.yaml`, MHz, with its reasons), a d_osc (phase continuous) at 1 MHz a volt of a B-source's output |

`pfd_dac_d` is the DAC stage alone (digital Up/Dn in, the pump's four controls out), for a bench
whose REF and FB are digital.

## The behavioural loop

`glasp.cells.loop_beh`, bench `glasp.benches.loop`: REF (a d_osc at 5 MHz), `pfd_beh_d`, the DAC
stage, `cp` at transistor level (its committed default sizes, the corner's models), the filter,
`vco_beh_d` and `divider_d` back to FB. The control side runs digital from REF to the pump's
controls and from the VCO to FB: with the VCO's GHz net between two bridges the analog solver
steps at every VCO edge (8 times the run time, measured on SKY130 typical), and an ADC bridge
places a crossing at the next analog step (0.3-3 ps of error). Timing is read from ngspice's
own event record (`eprint`, 0.01 ps at 20 us), not from interpolated waves.

- **Filter** (glasp.sizing.loop_beh, every equation in the run's sizing.md): third-order
  passive, sized for f_c = f_ref / 10 = 500 kHz and 45 deg at N = 200 and the band that holds
  1 GHz at mid-window; the third pole at 6 w_c with C_POLE = C_SHUNT / 10. The loop gain with
  all five elements gives the margin of every (N, word) the bench runs (43.5-44.3 deg on
  SKY130 at typical). At 55 deg the offset's slow tail (the zero's closed-loop pole) took 90
  cycles to settle, at 45 deg 55 (measured).
- **Parts**: N = 128, 200 and 255 at every corner; at typical each at the two band words that
  put N x f_ref at about 35 % and 65 % of the VCTRL window, at slow and fast at one of them
  (35 % for N = 128 and 200, 65 % for 255). A part costs 20-45 s of CPU; all six at every
  corner put CI over its 40 minutes (41.2 minutes measured at commit de7e98a, with six parts a
  corner at 90 cycles). Each part starts cold: the filter and VCTRL at 0 V (`.ic`), REF and the
  VCO at phase 0; 70 reference cycles. The traditional PFD runs in the tests, with a planted
  mismatch.
- **Phase error**: t(FB) - t(REF) for each REF rising edge, the edges paired one to one (the one
  FB edge within half a reference period of the REF edge; a cycle with none or two has no phase
  error and is out of lock). The event record must hold a REF edge for every cycle the part
  runs, and every row of it one value a node: a record cut short or a short row is refused.
- **Lock**: the first cycle from which |t(FB) - t(REF)| <= 100 ps to the end of the run (the
  settling part: to its step), at least 10 cycles; a loop that loses lock again never locked.
- **Static offset**: the mean of t(FB) - t(REF) over the last 10 of the 70 cycles (settled: its
  halves within 0.5 ps), against -(I_up - I_dn) w_up / I_dn with I_up and I_dn from a DC
  operating point of the pump with OUT held at the locked OUT, and w_up the measured Up pulse
  width (delta plus the AND and reset delays: 291 ps). The row (issue 17): |measured -
  predicted| within 10 % of |predicted| or 2 ps, whichever is larger, with the prediction's sign
  where |predicted| > 2 ps; a part's figure is |measured - predicted| less max(0, 10 % of
  |predicted| - 2 ps), held against the row's 2 ps (inf for a wrong sign or an undecided
  offset). The merge over the parts fails on a NaN in any position, and the pump currents must
  be finite.
- **Pump current** (cross-check `pump_current`): each part's I_up and I_dn at its locked OUT
  within cp's deviation row (5 %) of the 100 uA design current. The settling check models the
  loop at the pump's measured current, so without this a pump at twice its current would agree
  with its own model.
- **Settling**: in the N = 200 part at its first word, REF's frequency steps up by 0.5 % at
  cycle 70; VCTRL's change (its mean over each reference cycle) over 30 cycles against the
  linear model's (the filter's node equations and the phase integrator, fourth-order
  Runge-Kutta), at the pump's measured current and the band's gain at the corner's supply.
  The model at twice or half the current disagrees (tests/test_loop_beh.py).
- **Solver**: gear, reltol 1e-4 in the transient (against 1e-5: 0.12 ps of offset at SKY130
  typical, 0.15 ps at SG13G2 slow), trtol 1 as ngspice sets it with XSPICE devices present
  (xtrtol 7 was 25 % faster but moved SG13G2 slow's offset by 0.68 ps), 2 ns maximum step.

## Figures

Run: `glasp flow --kit K --block divider --form full -j 3` and `glasp flow --kit K --block
loop_beh --form full -j 3` on both kits at commit 05b70d8 (a fresh clone), 2026-12-18: the loop
at 45 deg, 70 cycles, the parts below. CI's short form runs the same corners and parts: these
blocks' rows name typical, slow and fast only. The planted-mismatch figures are
tests/test_loop_beh.py's at the same commit and date (`pytest tests/test_loop_beh.py -k
"planted or traditional"`).

**Divider.** All 128 words count their equation (6) ratio in both measured periods at typical,
slow and fast on both kits (ratio_errors 0); the timed ratio agrees with the count to within
0.0175 input periods; duty 25.1-50.0 %. The planted faults (tests/test_divider_faults.py, copies
of the library, at the same commit and date): P3 tied low fails exactly the words with P3 set (8 input periods short); P1
and P2 exchanged fails exactly the words where they differ (off by 2).

**Band word** (the band bench, glasp.benches.bands.run_bands, as tests/test_vco_bands.py runs
it, both kits at typical, commit 05b70d8, 2026-12-18): every word monotonic in VCTRL over 7
points, within 6e-11 % of its table line (the bench's bound, 1e-10 %, its docstring), the bands
in order at mid-window and overlapping by 0.887 at least (table: 0.85). The overlap of two adjacent
bands is the frequency range both cover over the narrower band's range (disjoint bands give 0 or
less, in either order); in this table the lower band of each pair is the narrower, and the least
is words 0 and 1.

**Loop**, lock cycle / static offset t(FB) - t(REF) (ps) for N and band word (w), Up-delay PFD;
the prediction -dI w_up / I_dn is within 0.06 ps of zero everywhere (the pump's own DC currents
at the locked OUT: dI / I at most 0.02 %, w_up 291 ps):

| kit | corner | N 128 w29 | N 128 w31 | N 200 w9 | N 200 w12 | N 255 w1 | N 255 w4 | lock row | offset row (ps) |
|---|---|---|---|---|---|---|---|---|---|
| SKY130 | typical | 27 / -0.37 | 26 / -0.33 | 27 / -0.35 | 25 / -0.80 | 27 / -0.34 | 24 / -1.12 | 27 | 1.12 |
| SKY130 | slow | 29 / -0.33 | - | 29 / -0.33 | - | - | 28 / -1.19 | 29 | 1.19 |
| SKY130 | fast | 24 / -0.30 | - | 24 / -0.31 | - | - | 23 / -1.36 | 24 | 1.36 |
| SG13G2 | typical | 27 / -0.53 | 27 / -0.66 | 27 / -0.54 | 26 / -0.84 | 27 / -0.52 | 25 / -0.84 | 27 | 0.84 |
| SG13G2 | slow | 30 / -3.88 | - | 30 / -3.81 | - | - | 30 / -3.40 | 30 | **3.82** |
| SG13G2 | fast | 23 / -0.90 | - | 23 / -0.91 | - | - | 24 / -1.51 | 24 | 1.50 |

So the offset row is the measured offset itself: the pump's switching charge in lock, 0.03-0.15
fC a cycle on SKY130 and on SG13G2 at typical and fast, 0.34-0.39 fC at SG13G2 slow, which fails
the 2 ps row (the unmet list). It grows towards the window's high edge on both kits. The offset
depends on the filter too (SKY130 typical, N 255 w4: -1.31 ps with the 55 deg filter, -1.12 ps
with this one, whose shunt capacitor is 41 % larger): the ripple on OUT during a pulse moves the
pump's charge. At SG13G2 slow the charge bench's single-pulse fixed charges at mid-window (up
-0.23 fC, down -0.60 fC: 0.37 fC more up than down; `glasp flow --kit K --block cp --form
short` at commit 05b70d8, 2026-12-18, as every charge figure here) give about -3.7 ps; on SKY130 typical they
give +2.1 ps against the -0.33 to -1.12 ps measured, so the single-pulse figures do not predict
the loop's in general. The numerics matter at this level: at SG13G2 slow the offset moved by
0.15 ps from reltol 1e-4 to 1e-5 (none further at 1e-6), by 0.68 ps with xtrtol 7 and by 0.8 ps
with a 10 ns maximum step; the bench keeps 1e-4, trtol 1 and 2 ns.

Planted 5 % pump mismatch (tests/test_loop_beh.py, typical, N = 200, word 9, a copy of the
netlist with one mirror widened): the source widened (I_up up) follows -dI w_up / I_dn within
the issue's 2 ps on both kits; the sink widened (I_dn up) gives +10.2 ps against +14.0 ps
(SKY130) and +12.5 against +16.5 ps (SG13G2), 24-27 % short, and the traditional PFD +10.6
against +14.7 and +13.2 against +17.5 ps: listed misses. The sign flips with the plant, as the
issue asks. Where the missing charge (about 0.4 fC a cycle) comes from is not settled here: an
idle-node figure quoted for the earlier 55 deg loop came from a run that was not kept, so it is
withdrawn; the charge terms of the locked loop are issue 30's to measure.

Settling after the 0.5 % reference step: measured overshoot 33-38 %, the model's 33-36 %; RMS
difference 0.2-0.9 % of the step at every corner on both kits (tolerance 5 %); the model at
twice or half the pump current is 15-18 % off.

Loop parameters (SKY130; SG13G2 in brackets, whose 0.6 V window doubles K_VCO): f_ref 5 MHz,
f_c 500 kHz, PM 45 deg at N = 200 (the parts 43.5-44.3 deg, SKY130 typical, sizing.md);
C_SHUNT 3.831 pF (7.663), C_ZERO 33.48 pF (66.95), R_ZERO 29.67 kohm (14.84), C_POLE 0.383 pF
(0.766), R_POLE 138.5 kohm (69.2); delta 250 ps, the measured Up pulse 291 ps. The hand
estimate of the cold start's lock: 20.4 cycles (measured 23-30).

Spur of equation (1) (a stretch row): -219.9 dBc (SKY130) and -171.8 dBc (SG13G2) at typical
from the DC dI at lock (0.0000-0.006 uA): meaningless as a spur, since the pump's switching
charge, not dI, sets the ripple; with the planted 5 % (dI = 5 uA) the same equation gives about
-113 dBc.

Run time (CPU, ngspice's included; the full form is the short form here; the runs above, on
an 8-core machine, 3 workers): the lock bench 136 s (SKY130) and 244 s (SG13G2) over its three
corners; the word bench 34 s on each kit over its three corners (decks of 8 words).

## Frozen limits added after milestone 1

The rows of the control side's specs (spec/divider.yaml, spec/loop_beh.yaml), frozen when they
were added (issue 17). tests/test_spec.py compares this table with the spec files.

| block | row | limit | unit | side | required | frozen | reason |
|---|---|---|---|---|---|---|---|
| divider | ratio_errors | 0 | words | max | - | 2026-12-18 | issue 17: every word divides by equation (6) exactly; one word off is a broken divider; docs/loop.md |
| divider | duty_min_pct | 1.0 | % | min | - | 2026-12-18 | issue 17: the output toggles with a duty cycle between 1 % and 99 % (the PFD takes rising edges; a sliver of a pulse would not survive a real input stage); docs/loop.md |
| divider | duty_max_pct | 99.0 | % | max | - | 2026-12-18 | issue 17: the output toggles with a duty cycle between 1 % and 99 %; docs/loop.md |
| loop_beh | lock_cycles | 60 | cycles | max | - | 2026-12-18 | issue 17 asks for lock within a stated count of reference cycles: about three times the hand estimate of the loop's sizing (20 cycles on either kit at the window's span: the filter's total capacitance slewed at half the pump current, then ten loop time constants 1/w_c), so that a loop that locks at all but slowly, or rings, fails; docs/loop.md |
| loop_beh | static_offset_ps | 2.0 | ps | max | - | 2026-12-18 | issue 17: the offset agrees with -dI delta / I within 10 % or 2 ps, whichever is larger, with the same sign; the 2 ps floor is this limit, the 10 % branch takes over above a 20 ps prediction. The pump's mismatch row (<= 1 %) and delta of about 0.3 ns put the design's own prediction within 3 ps, and the tests' planted 5 % mismatch predicts 14-18 ps, so in both the 2 ps floor binds; docs/loop.md |
