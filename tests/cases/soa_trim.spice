* soa test cell with two trim bits: every device voltage is set by resistor dividers from VCC and the trim pins,
* with no current through the devices (trim high 1.2 V, VCC 2.5 V)
* xq1 V_CE = (VCC/30k + TRIM0/10k)/(1/30k + 2/10k) - 0.75 TRIM1, largest at code 1: 0.8714 V
* xm1 |V_GS| = |V_GD| = |V_GB| = 0.625 V + 0.25 TRIM1 - 0.5 TRIM0, largest at code 2: 0.925 V

.subckt soa_trim RFIN RFOUT TRIM1 TRIM0 VCC VSS
R1 VCC col 30k
R2 TRIM0 col 10k
R3 col VSS 10k
R4 TRIM1 emi 10k
R5 emi VSS 30k
XQ1 col VSS emi VSS npn13G2 Nx=1
R6 VCC gate 20k
R7 TRIM1 gate 20k
R8 gate VSS 10k
R9 TRIM0 low 10k
R10 low VSS 10k
XM1 low gate low low sg13_lv_nmos w=1u l=0.13u ng=1
R11 RFIN RFOUT 1k
.ends soa_trim
