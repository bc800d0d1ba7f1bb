# Milestone 1: hand analysis freezes the spec

Date: 2026-12-17. Kits: SKY130 (`sky130A`: nfet_01v8, pfet_01v8, cap_mim_m3_1, 1.8 V) and
IHP SG13G2 (`ihp-sg13g2`: sg13_lv_nmos, sg13_lv_pmos, cap_cmim, 1.2 V). The architecture is the
UWB synthesizer paper's (*A 6.6 GHz Quadrature Frequency Synthesizer with -78 dBc Reference Spur
for UWB Application*): the charge-averaging pump of section 2.1, figure 3 (A1 forces Iup to track
Idn through the replica node n3, A2 holds the idle node n2 at OUT, dummies Mn3/Mp3) and the PFD
whose reset delay sits on Up's reset path (section 2.2, equations (2)-(5), figures 5 and 6).

Every number below comes from an ngspice operating point or sweep of the kit's own devices,
reproducible by the named command (one thread a run, typical corner unless a corner is named):

| source | command | what it measures |
|---|---|---|
| pump slopes | `glasp flow --kit K --block cp_core` (DC bench) | Iup, Idn of today's simple-mirror pump across the window at 5 corners |
| device curves | `glasp flow --kit K --block cp_amp` (sizing, `sizing.md`) | gm/Id and VGS against the current density of a unit NMOS and PMOS, at each corner's supply and temperature; the pump mirror devices by AC at 100 uA |
| amplifier | `glasp flow --kit K --block cp_amp` (benches) | gain two ways, offset, 40-run Monte Carlo, loop gain in both roles, step |

## 1. The pump's output-conductance slope S

The mismatch that any voltage error on the replica node n3 causes is that error times the sum of
the up and down currents' slopes against OUT, S = (|dIup/dV| + |dIdn/dV|) / I. Measured on
cp_core (simple mirrors, L = 2-3 um, 100 uA), in %/V:

| kit | corner | dIup/dV at low / mid / high edge | dIdn/dV at low / mid / high | S at mid | worst S (edge) |
|---|---|---|---|---|---|
| sky130 | typical | -0.17 / -0.41 / -12.4 | 21.9 / 1.18 / 0.29 | 1.6 | 22 |
| sky130 | slow | -0.17 / -0.66 / -25.0 | 78.8 / 1.02 / 0.30 | 1.7 | 79 |
| sky130 | fast | -0.21 / -0.41 / -8.3 | 12.9 / 2.36 / 0.38 | 2.8 | 13 |
| sg13g2 | typical | -0.72 / -3.26 / -23.3 | 28.7 / 6.04 / 1.64 | 9.3 | 29 |
| sg13g2 | slow | -1.0 / -3.47 / -45.0 | 66.7 / 4.89 / 1.92 | 8.4 | 68 |
| sg13g2 | fast | -0.68 / -4.57 / -22.2 | 34.2 / 10.9 / 1.59 | 15.5 | 35 |

The edges are where one mirror leaves saturation; the regulated pump keeps the same mirrors, so
its S is of this size. The budget below takes S_mid <= 16 %/V and S_edge <= 80 %/V.

## 2. The mismatch budget after A1 (row `mismatch_pct`, required 1 %)

In regulation Ip(Vg, n3) = In(n3) and the mismatch is (OUT - n3) x S plus the random difference
between replica and main devices. Four contributors:

1. **Loop gain residual.** A1 must move the PMOS gate by dVg = (dI/I) / (gm_p/I) over the window.
   Measured gm_p/I = 1047 uS / 100 uA = 10.5 /V (sky130), 10.3 /V (sg13g2); the currents move by
   at most 8 % over the window (cp_core deviation, slow corner), so dVg <= 7.7 mV. With A1's gain
   A the replica node sits dVg / A off: at A >= 30 dB, <= 0.24 mV, times 80 %/V = **0.02 %**.
2. **A1's offset.** Systematic (no mismatch): the follower bench measures at most 0.85 mV
   (sky130) and 4.3 mV (sg13g2, slow corner, window edge); times the edge slope 79 and 68 %/V:
   **0.07 %** and **0.29 %**. Random: 3 sigma <= 10 mV times S_mid <= 16 %/V is <= 0.16 % (3
   sigma) at mid-window, the Monte Carlo row's point, and <= 0.8 % at the window edges.
3. **Replica against main devices.** Random only (equal sizes, equal VDS in regulation): the
   Pelgrom sum of the four mirror devices, 1.50 % (3 sigma) at today's lengths (cp_core sizing).
   It belongs to the Monte Carlo row.
4. **Switches and dummies.** Mn3/Mp3 equal the main switches, so their systematic part is zero.
   A minimum-length switch of W L >= 0.3 um2 has sigma_Vth <= 3.4 / sqrt(0.3) = 6.2 mV; at
   VGS - Vth ~ 1 V its on-resistance moves 0.6 %, its 50 mV drop 0.3 mV: times 80 %/V,
   **0.024 %** (1 sigma).

Worst-case systematic sum: sky130 0.02 + 0.07 + 0.07 (3 sigma of 4) = 0.16 %; sg13g2
0.02 + 0.29 + 0.07 = 0.38 %, inside 1 % with room for the layout (and for an amplifier whose
systematic offset doubles). **Decision: keep 1 %.**

The Monte Carlo row (`mc_3sigma_pct`, required 2 %): sqrt(1.50^2 + 0.16^2) = 1.51 % at mid-window.
**Decision: keep 2 %.**

### The amplifier's own rows, derived from this budget

| row | limit | reason |
|---|---|---|
| `gain_db` (min) | 30 dB | A2 must hold n2 within 50 mV of OUT at the window top, 1.5 V / 50 mV = 30 (29.5 dB); A1 needs dVg / A <= 0.5 mV, A >= 15 (24 dB). The larger of the two. |
| `offset_3sigma_mv` (max) | 10 mV | contributor 2: 10 mV x 80 %/V = 0.8 % at the edge, 0.16 % at mid (3 sigma), a small share of the 2 % row in quadrature. |
| `pm_a1_deg` (min) | 60 deg | the up current after each pulse settles with <= 9 % overshoot (second order, 60 deg); ringing would make the delivered charge depend on the pulse width, an INL term. |
| `pm_a2_deg` (min) | 60 deg | n2 settles after each steering edge with <= 9 % overshoot, so the charge shared with OUT does not depend on the skew. |
| `area_um2` (max) | 750 um2 | section 6. |

The A2 role's load is n2 (switch drains and wiring, 100 fF stated) plus the amplifier's own
output MIM, which its phase-margin row sizes. The A1 role's load is measured on the pump's own
mirror devices at 100 uA: gate capacitance of main plus replica PMOS 4797 fF (sky130) / 1993 fF
(sg13g2), PMOS gm 1047 / 1029 uS, replica node 215 / 35 kOhm and 2364 / 960 fF, gate at 0.610 /
0.683 V. A two-stage model (A1 into the PMOS stage, Miller capacitor Cm from the PMOS gate to
n3, right-half-plane zero gm_p / Cm) gives 69 deg at Cm = 6.3 pF (sky130) and 4.7 pF (sg13g2),
but it leaves out the amplifier's own poles: the A1 loop-gain bench measures 61.9 and 60.4 deg
there. The sizing therefore brackets Cm with the bench itself: **Cm = 12.7 pF (sky130, 72.0
deg) and 9.5 pF (sg13g2, 69.7 deg)**, typical, the worst of the window's edges and middle. The
loop's second pole is gm_p over the gate capacitance of today's huge mirrors, so this is 5000-
6300 um2 of MIM: issue 7 must shrink the PMOS mirror's gate capacitance (a higher overdrive,
section 3) or run A1 at a lower bias before it draws this capacitor. The bench models the A1 load with these
numbers (`sizes.loads` in summary.json).

## 3. The deviation row at the slow corner (row `deviation_pct`, required 5 %)

Measured with the simple mirror: 8.13 % (sky130) and 7.63 % (sg13g2) at the slow corner. It sits
at the low edge of the window: the NMOS sink's slope rises to 79 %/V (sky130) and 67 %/V
(sg13g2) there, because at OUT = 0.3 V the sink keeps 0.3 V minus the switch drop (50 mV) while
its reference diode sits at VGS = 0.7 V (sky130) and the sink at 125 C and 1.62 V has left
saturation. A1 cannot correct it: it makes Iup follow Idn, not IREF. What fixes it (issue 7):

1. a reference whose drain is held at the sink's VDS (a diode over a triode replica, as cp_amp's
   cascode bias already does), so IREF is copied at the same VDS, and
2. a sink overdrive of at most about 120 mV (gm/Id >= 17 /V: sky130 NMOS 0.59 uA/sq, measured)
   with a switch drop of at most 50 mV, so the sink stays saturated down to OUT = 0.3 V at 125 C.

**Decision: keep 5 %.**

## 4. INL and dead zone from equations (2)-(5) (rows `inl_ps`, `monotonic_skew_ps`)

Equation (4) cancels the dI x dT term only while the skew is shorter than the Up-only delay,
58-161 ps for a two-inverter chain (kit-facts). Over +-2 ns both PFD kinds show the same kink, so
INL (best line) ~ |dI/I| x L/4 with L = 2 ns: **|dI/I| x 500 ps**. At the 1 % mismatch row that
is 5 ps, a tenth of the 50 ps row; the INL row therefore rests on the pump's mismatch and the
chosen delay, not on the PFD kind. **Decision: keep 50 ps.**

No dead zone: the reset pulse (200-460 ps across corners for a two-inverter chain) is longer than
the switches' turn-on, so the pump conducts at zero skew. **Decision: keep 10 ps.**

The fixed charge per pulse today is 160-450 fC, 1.6-4.5 ns of 100 uA (cp_core charge bench):
the bias-node kick and charge sharing between the switched source nodes and OUT. It is an offset
while it is constant, but its OUT-dependent part (n2 drifting to a rail between pulses) moves
the lock point across the window. With A2 holding n2 at OUT and current steering (the sources
never switch off), what remains is the switches' channel charge: a tenth of today's. The target,
**50 fC (0.5 ns)**, is a printed, measured row of cp_core (`q_fixed_max_fc`, information only),
for issue 7 to meet.

## 5. The amplifier's input stage against the window, per kit and corner

The common mode of both amplifiers is OUT, 0.3 V to VDD - 0.3 V at each corner's own supply.
A pair turns on at VGS plus its tail's drop (0.5 x window = 150 mV). Measured at 5 uA on
SKY130, an NMOS pair at moderate density needs about 0.85 V and a pfet_01v8 pair (|VGS| about
1.06 V) works only below about 0.6 V: a 0.6-0.85 V dead band for a plain complementary pair.
The chosen stage keeps both pairs of the requirement's devices (nfet_01v8 and pfet_01v8; sg13_lv_nmos
and sg13_lv_pmos) but runs them deep in weak inversion: the sizing picks the highest current
density at which the NMOS pair turns on at least 0.1 V (a third of the window) below the PMOS
pair's turn-off at every corner, from VGS curves measured at each corner's supply and
temperature. SKY130: 21.7 nA per square (W/L = 230 at 5 uA); SG13G2: 587 nA per square.

| kit | corner | supply (V) | T (C) | NMOS on (V) | PMOS off (V) | overlap (V) | window (V) |
|---|---|---|---|---|---|---|---|
| sky130 | typical | 1.80 | 27 | 0.625 | 0.745 | +0.120 | 0.30-1.50 |
| sky130 | slow | 1.62 | 125 | 0.548 | 0.737 | +0.189 | 0.30-1.32 |
| sky130 | fast | 1.98 | -40 | 0.673 | 0.800 | +0.127 | 0.30-1.68 |
| sky130 | slow N, fast P | 1.80 | 27 | 0.654 | 0.789 | +0.135 | 0.30-1.50 |
| sky130 | fast N, slow P | 1.80 | 27 | 0.596 | 0.701 | +0.106 | 0.30-1.50 |
| sg13g2 | typical | 1.20 | 27 | 0.402 | 0.597 | +0.195 | 0.30-0.90 |
| sg13g2 | slow | 1.08 | 125 | 0.378 | 0.482 | +0.104 | 0.30-0.78 |
| sg13g2 | fast | 1.32 | -40 | 0.402 | 0.744 | +0.342 | 0.30-1.02 |
| sg13g2 | slow N, fast P | 1.20 | 27 | 0.425 | 0.622 | +0.197 | 0.30-0.90 |
| sg13g2 | fast N, slow P | 1.20 | 27 | 0.381 | 0.574 | +0.192 | 0.30-0.90 |

Every corner of both kits overlaps by 0.10 V or more, so no corner needs another device type and
no row goes to the unmet list for coverage. Both pairs fold into one output branch (a folded
cascode: PMOS sources, cascodes, an NMOS cascode mirror), so the output swing does not depend on
the common mode; A1's output sits at the PMOS gate (0.61 V / 0.68 V) whatever OUT is. The gain
bench confirms the coverage: 7 common-mode points across the window at all 5 corners, both views
(closing note of issue 6 and summary.json).

## 6. Area (rows `area_um2`; required 5000 um2 for PFD and pump together)

A designer's estimate for the pump with its amplifiers is about 3500 um2 on SKY130 and 2500 um2
on SG13G2 (issue 9). Budget: pump core 2500 um2, two amplifiers 750 um2 each, PFD 1000 um2
(about 40 transistors, each in a tap ring at the sizes of the paper's figure 5). **Decision: keep
5000 um2 for cp_core (it will hold the pump with its amplifiers); cp_amp gets 750 um2.** Today's
cp_amp layout does not meet it (summary.json): every device has its own ring beside a full
routing channel, and the output MIM alone is 576 um2 (sky130) and 961 um2 (sg13g2). The row
stays in the unmet list for issue 9 (matched arrays in shared rings, the MIM over the devices).

## 7. The regulated pump `cp` (issue 7): what the hand analysis missed, and the frozen rows

Measured before drawing it (schematic, `glasp/sizing/cp.py` decks, typical unless named):

1. **A fixed-VDS reference cannot hold the deviation row on SG13G2.** One NMOS sink swept over
   its window VDS (0.25 V to supply - 0.35 V) against a reference at the best single VDS, worst
   of typical, slow and fast: SG13G2 keeps 7.2-16 % at L = 1-4 um and W/L = 10-80 (the lv NMOS
   rises 15-20 %/V even at L = 4 um); SKY130 reaches 3.8 % only at L = 4 um and W/L = 40 (640
   um2 a device) and 6-13 % at the Pelgrom sizes. A cascode does not fit: two saturation
   voltages and the switch drop exceed 0.3 V at 125 C. **Decision: a third cp_amp, A3, holds the
   reference's drain (the IREF pin, behind MNRS, the sink switch's twin) at OUT**, so the
   reference carries IREF at the sink's own VDS for every OUT; the deviation falls to the
   amplifiers' offsets (under 0.5 % on both kits in the prototype) and section 3's slow-corner
   fix is no longer needed.
2. **The mirrors need no saturation margin once A1 and A3 regulate them**: main and replica sit
   at the same VDS. Their overdrive 2/(gm/Id) is the window (gm/Id = 6.7 /V, both types), and
   the Monte Carlo target alone sets the gate area (Pelgrom, least total area over main and
   replica of each type, the kit's Avt), designed for 1.5 % at the worst Monte Carlo corner:
   gm/Id at fast (-40 C) is 1.21 (SKY130) and 1.25 (SG13G2) times typical's, so the least
   total is 895 um2 (SKY130) and 413 um2 (SG13G2). A first cut sized at typical alone gave
   2.06 % at SG13G2 fast.
3. **The loops' right-half-plane zero.** A Miller capacitor from the driven gate to the
   regulated node puts a zero at gm_mirror / Cm, only gm_mirror / Gm_amp (about 3-6) above the
   unity-gain frequency at any Cm: the first cut needed 16 pF a loop on SKY130. A nulling
   resistor (an NMOS in triode, gate at VDD, R = 2 / gm_mirror) and A1/A3 at a fifth of cp_amp's
   bias (1 uA; A2 keeps 5 uA for the idle node) bring each loop to 69 deg or more at typical
   with 2.9 pF (SKY130) and 4.1 pF (SG13G2) a loop.
5. **A2 cannot carry the pump current.** With one side on, the other side's current is steered
   into n2, which A2 (a 5 uA folded cascode) cannot supply: n2 leaves OUT during single-sided
   pulses (about 130 mV after 2 ns) and, at the window's low edge, drags the sink's bias over a
   long pulse. The DC rows do not see it; the fixed charge (24-163 fC against the 50 fC target)
   and the charge bench's edges do. A2 needs an output stage that sources and sinks the pump
   current (issue 9's layout or a later amplifier issue).
4. **Below the window** the regulation asks for the replica's current at VDS = 0, and the up
   current collapses (under 1 uA at OUT = 0 V). A current comparator (MPK = Iup/4 against MNK =
   I/6, an inverter, MCL) pulls VBP down when Iup falls below 2/3 I: the row `iup_below_min_pct`
   holds the floor at half the pump current. With A3 the IREF pin floats up when VBN is low, so
   a start-up path (MSP, MSN, MST) feeds the amplifiers' bias until VBN rises; the bench's IREF
   source has one diode of compliance to VDD, as a real source has.

The rows (spec/cp.yaml): the requirement's mismatch, deviation and Monte Carlo rows at their required
limits; the A1 and A3 phase margins at 60 deg (section 2's reason); the idle node within 50 mV
of OUT (the gain row's reason); the currents outside the window at least half the pump current;
start-up within 0.1 % of a fresh operating point; the area of the pump with its three
amplifiers at 4000 um2, the PFD's 1000 um2 left of the requirement's 5000 (the requirement printed beside
it). cp_core keeps its pump rows as information: the requirement's rows belong to the pump the requirement
asks for.

## Frozen limits

The binding rows of every block, as frozen at milestone 1. `tests/test_spec.py` parses this
table and compares it with `spec/<block>.yaml`: a limit, unit, side, required, date or reason that
changes in one and not the other fails the tests. No limit was revised: every required figure is
kept; the cp_amp rows have no required figure of their own (derived above).

| block | row | limit | unit | side | required | frozen | reason |
|---|---|---|---|---|---|---|---|
| cp_core | inl_ps | 50.0 | ps | max | 50.0 | 2026-12-17 | kept: dI/I x 500 ps gives <= 5 ps at 1 % mismatch; docs/milestone1.md |
| cp_core | monotonic_skew_ps | 10.0 | ps | max | 10.0 | 2026-12-17 | kept: the reset pulse (200-460 ps) spans the switches' turn-on, so no dead zone; docs/milestone1.md |
| cp_core | area_um2 | 5000.0 | um2 | max | 5000.0 | 2026-12-17 | kept: pump core 2500 + two amplifiers 1500 + PFD 1000 um2; docs/milestone1.md |
| cp_amp | gain_db | 30.0 | dB | min | - | 2026-12-17 | derived at milestone 1: A2 holds n2 within 50 mV of OUT at 1.5 V; A1 needs 24 dB; docs/milestone1.md |
| cp_amp | offset_3sigma_mv | 10.0 | mV | max | - | 2026-12-17 | derived at milestone 1: 10 mV x 16 %/V mid-window slope = 0.16 % of the 2 % MC row; docs/milestone1.md |
| cp_amp | pm_a1_deg | 60.0 | deg | min | - | 2026-12-17 | derived at milestone 1: the up current settles after a pulse with <= 9 % overshoot; docs/milestone1.md |
| cp_amp | pm_a2_deg | 60.0 | deg | min | - | 2026-12-17 | derived at milestone 1: n2 settles after a steering edge with <= 9 % overshoot; docs/milestone1.md |
| cp_amp | area_um2 | 750.0 | um2 | max | - | 2026-12-17 | derived at milestone 1: two amplifiers share 5000 um2 with pump core 2500 and PFD 1000; docs/milestone1.md |
| cp | mismatch_pct | 1.0 | % | max | 1.0 | 2026-12-17 | kept: A1 and A3 regulate both currents; the amplifiers' offsets times the slopes stay below 0.5 %; docs/milestone1.md |
| cp | deviation_pct | 5.0 | % | max | 5.0 | 2026-12-17 | kept: A3 holds the reference at the sink's own VDS at every OUT; docs/milestone1.md |
| cp | mc_3sigma_pct | 2.0 | % | max | 2.0 | 2026-12-17 | kept: Pelgrom on main and replica mirrors sized for 1.5 %; docs/milestone1.md |
| cp | pm_a1_deg | 60.0 | deg | min | - | 2026-12-17 | derived at milestone 1: the up current settles after a pulse with <= 9 % overshoot; docs/milestone1.md |
| cp | pm_a3_deg | 60.0 | deg | min | - | 2026-12-17 | derived at milestone 1: the down current follows IREF after a step of OUT with <= 9 % overshoot; docs/milestone1.md |
| cp | idle_err_mv | 50.0 | mV | max | - | 2026-12-17 | derived at milestone 1: A2 holds n2 within 50 mV of OUT (the gain row's reason); docs/milestone1.md |
| cp | iup_below_min_pct | 50.0 | % | min | - | 2026-12-17 | set at milestone 1: half the pump current, so a discharged loop filter charges; docs/milestone1.md |
| cp | idn_above_min_pct | 50.0 | % | min | - | 2026-12-17 | set at milestone 1: half the pump current, so a filter charged to the rail discharges; docs/milestone1.md |
| cp | startup_err_pct | 0.1 | % | max | - | 2026-12-17 | set at milestone 1: no stuck state; the regulated currents are those of a fresh operating point; docs/milestone1.md |
| cp | area_um2 | 4000.0 | um2 | max | 5000.0 | 2026-12-17 | set at milestone 1: the pump with its three amplifiers, the PFD's 1000 um2 left of the requirement's 5000; docs/milestone1.md |
