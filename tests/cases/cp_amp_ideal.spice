* cp_amp as an ideal two-stage amplifier: the amplifier benches checked against hand analysis.
* tests/test_amp_benches.py reads the element values from this file (plain numbers, SI units).
* Ideal elements: a bench test case, never a block.
*   stage 1: G1 (gm1) into R1 || C1        A1 = gm1 R1 = 100, pole 1/(2 pi R1 C1) ~ 99.5 kHz
*   stage 2: G2 (g2) into R2 || C2 at OUT   A2 = g2 R2 = 10
*   CIP, CIN: input gate capacitances; RB takes the bias current.
.subckt cp_amp VDD VSS IBIAS INP INN OUT
RB IBIAS VSS 1e4
G1 VSS n1 INP INN 1e-4
R1 n1 VSS 1e6
C1 n1 VSS 1.6e-12
G2 VSS OUT n1 VSS 1e-3
R2 OUT VSS 1e4
C2 OUT VSS 5e-14
CIP INP VSS 2e-14
CIN INN VSS 2e-14
.ends cp_amp
