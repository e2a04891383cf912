* soa test cell: every device voltage is set by resistor dividers, with no current through the devices
* xa.xq1 has V_CE = 1.25 V, the largest; xp has |V_DS| = |V_GD| = 2 V, the largest lv voltage,
* or 2.004 V with the 1 Mohm that the soa command ties TAP8 to ground with

.subckt soa_half TOP VSS
R1 TOP mid 10k
R2 mid VSS 10k
XQ1 mid VSS VSS VSS npn13G2 Nx=1
XM1 mid VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends soa_half

.subckt soa_tiny RFIN RFOUT TAP8 TAP12 VCC VSS
XA VCC VSS soa_half
R1 VCC TAP12 10k
XB TAP12 VSS soa_half
R2 VCC TAP8 40k
R3 TAP8 VSS 10k
XP TAP8 VCC VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 rfmode=1
XC RFIN RFOUT cap_cmim w=5u l=5u
XR RFIN RFOUT VSS rppd w=1u l=4u
XL RFOUT VSS VSS inductor2 w=6u s=2.1u d=80u nr_r=1
.ends soa_tiny
