* Glasp: the control side as XSPICE subcircuits (issue 17). The UWB synthesizer paper: the PFD
* of section 2.2 (equations (2)-(5), figures 5 and 6), the 5-bit band word of section 2.3 and
* the programmable divider of section 2.4 (equation (6), figure 11).
*
* Every block comes twice: `<name>_d`, whose REF, FB, UP.., IN and OUT pins are XSPICE digital
* nodes, and `<name>`, with analog pins: the same core between ADC bridges (threshold half the
* supply) and DAC bridges (levels 0 and the supply), for a transistor-level bench. The `vdd`
* parameter is the supply the bridges use; a bench passes the supply it puts on VDD. The loop
* bench links the blocks through their digital pins: a GHz VCO net between two bridges makes the
* analog solver step at every VCO edge (8x the run time, measured), and an ADC bridge places a
* crossing at the next analog step, not at the crossing (0.3-3 ps of timing error).
*
* Every delay is set here, none left to ngspice's defaults (about 1-2 ns):
*   divider gates and flip-flops 10 ps (a 1.6 GHz input period is 625 ps);
*   PFD flip-flops 20 ps from clock and from reset, its reset AND 20 ps, the Up-only delay
*   `delta` (parameter); bridges: ADC 1 ps, DAC ramps 20 ps (the pump's switch edges).
* Internal digital nets are named n_*: a net named like a pin (names ignore case) would become
* the caller's net.

* ------------------------------------------------------------------ shared models
.model gx_and d_and(rise_delay=10e-12 fall_delay=10e-12)
.model gx_or d_or(rise_delay=10e-12 fall_delay=10e-12)
.model gx_nor d_nor(rise_delay=10e-12 fall_delay=10e-12)
.model gx_inv d_inverter(rise_delay=10e-12 fall_delay=10e-12)
.model gx_buf d_buffer(rise_delay=10e-12 fall_delay=10e-12)
.model gx_dff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0
+ rise_delay=10e-12 fall_delay=10e-12)
.model gx_zero d_pulldown
.model gx_one d_pullup
.model px_dff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model px_and d_and(rise_delay=20e-12 fall_delay=20e-12)

* ------------------------------------------------------------------ divider (section 2.4)
* One divide-by-2/3 cell (figure 11's cell), clocked by C's rising edges. States s0 -> s1 -> s0
* (divide by 2), or s0 -> s1 -> s2 -> s0 (divide by 3) when MI and P are both high as the cell
* leaves s1. Bits: A (s1), B (s2). O = A: one rising edge per cycle, the next cell's clock. MO,
* the modulus control to the previous cell, is high for exactly one C period per cycle in which
* MI was seen, and changes only on C's edges:
*   A' = not(A or B);  B' = A and MI and P;  MO' = (A and MI and not P) or B.
.subckt div23_d C MI P O MO
an_a [n_a n_b] n_an gx_nor
an_b [n_a MI P] n_bn gx_and
an_p P n_pb gx_inv
an_m [n_a MI n_pb] n_m1 gx_and
an_o [n_m1 n_b] n_mn gx_or
an_fa n_an C NULL NULL n_a n_ab gx_dff
an_fb n_bn C NULL NULL n_b n_bb gx_dff
an_fm n_mn C NULL NULL MO n_mb gx_dff
an_q n_a O gx_buf
.ends div23_d

* Seven cells in a chain; the last cell's MI is tied high. Ratio (equation (6)):
*   T_OUT / T_IN = 128 + P0 + 2 P1 + 4 P2 + 8 P3 + 16 P4 + 32 P5 + 64 P6.
* OUT is the last cell's O (high for one of its own input periods: a duty of 1/(2 + P6) of
* the output period, about a third to a half).
.subckt divider_d IN OUT P0 P1 P2 P3 P4 P5 P6
an_hi n_hi gx_one
xc0 IN n_m1 P0 n_o0 n_m0 div23_d
xc1 n_o0 n_m2 P1 n_o1 n_m1 div23_d
xc2 n_o1 n_m3 P2 n_o2 n_m2 div23_d
xc3 n_o2 n_m4 P3 n_o3 n_m3 div23_d
xc4 n_o3 n_m5 P4 n_o4 n_m4 div23_d
xc5 n_o4 n_m6 P5 n_o5 n_m5 div23_d
xc6 n_o5 n_hi P6 OUT n_m6 div23_d
.ends divider_d

.subckt divider VDD VSS IN OUT P0 P1 P2 P3 P4 P5 P6 vdd=1.8
an_in [IN P0 P1 P2 P3 P4 P5 P6] [n_in n_p0 n_p1 n_p2 n_p3 n_p4 n_p5 n_p6] bx_adc
xcore n_in n_out n_p0 n_p1 n_p2 n_p3 n_p4 n_p5 n_p6 divider_d
an_out [n_out] [OUT] bx_dac
.model bx_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model bx_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20e-12 t_fall=20e-12)
.ends divider

* ------------------------------------------------------------------ PFDs (section 2.2)
* pfd_beh_d: two flip-flops set by REF and FB, reset by AND(Up delayed by delta, Dn): the reset
* delay on Up's reset path only (figure 5(b); equations (4)-(5)). With a pump mismatch dI the
* locked loop settles where Q = 0: t(FB) - t(REF) = -dI * w_up / I_dn, w_up the Up pulse width
* (delta plus the AND and reset delays).
.subckt pfd_beh_d REF FB UP UPB DN DNB delta=250e-12
an_hi n_hi gx_one
an_u n_hi REF NULL n_rst UP UPB px_dff
an_d n_hi FB NULL n_rst DN DNB px_dff
an_dl UP n_upd pdly
an_r [n_upd DN] n_rst px_and
.model pdly d_buffer(rise_delay={delta} fall_delay=1e-12)
.ends pfd_beh_d

* pfd_trad_beh_d: the traditional PFD, the delay after the AND gate (figure 5(a); equations
* (2)-(3)): reset = AND(Up, Dn) delayed by delta.
.subckt pfd_trad_beh_d REF FB UP UPB DN DNB delta=250e-12
an_hi n_hi gx_one
an_u n_hi REF NULL n_rst UP UPB px_dff
an_d n_hi FB NULL n_rst DN DNB px_dff
an_r [UP DN] n_and px_and
an_dl n_and n_rst pdly
.model pdly d_buffer(rise_delay={delta} fall_delay=1e-12)
.ends pfd_trad_beh_d

* The analog-pin forms, and the DAC stage alone (digital Up/Dn in, the pump's four controls
* out) for a bench whose REF and FB are digital.
.subckt pfd_dac_d UPD UPBD DND DNBD UP UPB DN DNB vdd=1.8
an_o [UPD UPBD DND DNBD] [UP UPB DN DNB] bx_dac
.model bx_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20e-12 t_fall=20e-12)
.ends pfd_dac_d

.subckt pfd_beh VDD VSS REF FB UP UPB DN DNB vdd=1.8 delta=250e-12
an_in [REF FB] [n_ref n_fb] bx_adc
xcore n_ref n_fb n_u n_ub n_d n_db pfd_beh_d delta={delta}
xdac n_u n_ub n_d n_db UP UPB DN DNB pfd_dac_d vdd={vdd}
.model bx_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.ends pfd_beh

.subckt pfd_trad_beh VDD VSS REF FB UP UPB DN DNB vdd=1.8 delta=250e-12
an_in [REF FB] [n_ref n_fb] bx_adc
xcore n_ref n_fb n_u n_ub n_d n_db pfd_trad_beh_d delta={delta}
xdac n_u n_ub n_d n_db UP UPB DN DNB pfd_dac_d vdd={vdd}
.model bx_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.ends pfd_trad_beh
