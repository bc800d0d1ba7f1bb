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
  passive, sized for f_c = f_ref / 10 = 500 kHz and 55 deg at N = 200 and the band that holds
  1 GHz at mid-window; the third pole at 6 w_c with C_POLE = C_SHUNT / 10. The loop gain with
  all five elements gives the margin of every (N, word) the bench runs (53-55 deg on SKY130 at
  typical).
- **Parts** at each corner: N = 128, 200 and 255, each at the two band words that put N x f_ref
  at about 35 % and 65 % of the VCTRL window; at typical also the traditional PFD at N = 200.
  Each part starts cold: the filter and VCTRL at 0 V (`.ic`), REF and the VCO at phase 0; 90
  reference cycles.
- **Lock**: the first cycle from which |t(FB) - t(REF)| <= 100 ps for 10 cycles in a row.
- **Static offset**: the mean of t(FB) - t(REF) over the last 10 of the 90 cycles (settled: its
  halves within 0.5 ps), against -(I_up - I_dn) w_up / I_dn with I_up and I_dn from a DC
  operating point of the pump with OUT held at the locked OUT, and w_up the measured Up pulse
  width (delta plus the AND and reset delays: 291 ps).
- **Settling**: in the N = 200 part at its first word, REF's frequency steps up by 0.5 % at
  cycle 90; VCTRL's change (its mean over each reference cycle) over 30 cycles against the
  linear model's (the filter's node equations and the phase integrator, fourth-order
  Runge-Kutta), at the pump's measured current and the band's gain at the corner's supply.
  The model at twice or half the current disagrees (tests/test_loop_beh.py).
- **Solver**: gear, reltol 1e-4 in the transient (0.12 ps of offset against 1e-5, SKY130
  typical), xtrtol 7 (ngspice cuts trtol to 1 with XSPICE devices present; 7 is 25 % faster and
  moves the offset by 0.05 ps).

## Frozen limits added after milestone 1

The rows of the control side's specs (spec/divider.yaml, spec/loop_beh.yaml), frozen when they
were added (issue 17). tests/test_spec.py compares this table with the spec files.

| block | row | limit | unit | side | required | frozen | reason |
|---|---|---|---|---|---|---|---|
| divider | ratio_errors | 0 | words | max | - | 2026-12-18 | issue 17: every word divides by equation (6) exactly; one word off is a broken divider; docs/loop.md |
| divider | duty_min_pct | 1.0 | % | min | - | 2026-12-18 | issue 17: the output toggles with a duty cycle between 1 % and 99 % (the PFD takes rising edges; a sliver of a pulse would not survive a real input stage); docs/loop.md |
| divider | duty_max_pct | 99.0 | % | max | - | 2026-12-18 | issue 17: the output toggles with a duty cycle between 1 % and 99 %; docs/loop.md |
| loop_beh | lock_cycles | 60 | cycles | max | - | 2026-12-18 | issue 17 asks for lock within a stated count of reference cycles: about three times the hand estimate of the loop's sizing (21 cycles on SKY130 at the window's span: the filter's total capacitance slewed at half the pump current, then ten loop time constants 1/w_c), so that a loop that locks at all but slowly, or rings, fails; docs/loop.md |
| loop_beh | static_offset_ps | 2.0 | ps | max | - | 2026-12-18 | issue 17: the offset agrees with -dI delta / I within 10 % or 2 ps, whichever is larger; the pump's mismatch row (<= 1 %) and delta of about 0.3 ns put the prediction within 3 ps, so 10 % of it is below 2 ps and 2 ps binds. The tests plant a 5 % pump mismatch in a copy, where the 10 % part binds; docs/loop.md |
