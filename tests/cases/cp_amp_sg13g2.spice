* cp_amp stand-in for the amplifier bench tests (SG13G2): a plain 5-transistor NMOS-input OTA.
* Not a design: its figures need not be good, the benches must measure them truthfully.
* IBIAS takes the bias current into an NMOS diode; the tail mirrors it 1:1. INP drives the
* mirror's diode side (non-inverting), INN the output side (inverting).
.subckt cp_amp VDD VSS IBIAS INP INN OUT
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMT tail IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XM1 d1 INP tail VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XM2 OUT INN tail VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XM3 d1 d1 VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XM4 OUT d1 VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
.ends cp_amp
