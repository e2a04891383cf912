Equalizer
=========

The equalizer is a cascode amplifier with a double-tuned input and the filter (d) output network of the reference paper (Active Positive Sloped Equalizer for X-Band SiGe BiCMOS Phased Array Applications, Section II). Q1 is two npn13G2 devices of ten emitters each, in common emitter with L_E to ground. Q2 (ten emitters) is the common-base cascode, its base driven by the slope trim's loop and bypassed by C_B2. The input takes a series C_IN from RFIN to node n1, a shunt L_CH from n1 to the bypassed bias node, and a series L_B from n1 to Q1's base, so the match is double-tuned and lossless but for the inductors. At the collector of Q2 (node X), L_M with R_M across it runs to VCC, and C_M couples X to RFOUT and blocks DC. At RFOUT the series branch R_F, L_F, C_F runs to ground and resonates near 5.6 GHz, under the band, so that the gain rises through the band. The shunt rppd R_SH gives RFOUT a DC path and keeps μ above 1 at low frequency (design review R1). The detector taps are two cap_cmim from RFOUT to TAP8 and TAP12. A bank of twelve sg13_lv pmos varactors from X to Q2's base, biased by the 4-bit trim, sets the slope.

The schematic is `cells/equalizer.spice`. Every element is a kit device or a size that a primitive of the library draws: inductors are inductor2 sets of the primitives catalogue, simulated with the project's model `models/inductor2.spice`, capacitors are m units of cap_cmim (a cmim array of m units), and resistors are m parallel rppd segments. No ideal element is in the cell. The sizes are `.param` lines at the top of the file, which the sizing study will rewrite.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RFIN
     - input
     - 50 Ω RF input, DC-blocked by C_IN
   * - RFOUT
     - output
     - 50 Ω RF output, DC-blocked by C_M, 2 kΩ to VSS
   * - TAP8, TAP12
     - output
     - detector taps, 37.9 fF each from RFOUT
   * - TRIM[3:0]
     - input
     - slope trim code, 1.2 V CMOS levels, code 8 at reset, slope rising with the code
   * - VCC
     - supply
     - 2.5 V
   * - VSS
     - ground
     - ground and substrate

Elements
--------

Inductor figures are the model's at 10 GHz and 27 °C (`python -m heslopecells.models.inductor --print`), resistor and capacitor values are the primitives' typical design values (`rppd_array.segment_ohm`, `cmim_array.unit_ff`).

.. list-table::
   :header-rows: 1

   * - Element
     - Nets
     - Device and size
     - Value
   * - C_IN
     - RFIN, n1
     - cap_cmim 12.02 x 12.02 um, m = 2
     - 437 fF
   * - L_CH
     - n1, byp
     - inductor2 w 6, s 2.1, d 140 um, 2 turns
     - 1.372 nH, Q 12.5, resonance 32.8 GHz
   * - C_BYP
     - byp, VSS
     - cap_cmim 22.31 x 22.31 um, m = 4
     - 3.00 pF
   * - R_B
     - byp, bias
     - rppd 1 x 3.6 um
     - 1.00 kΩ
   * - L_B
     - n1, Q1 base
     - inductor2 w 6, s 2.1, d 130 um, 2 turns
     - 1.240 nH, Q 12.6, resonance 35.3 GHz
   * - Q1
     - c1, b1, e1
     - two npn13G2, Nx = 10 each
     -
   * - L_E
     - e1, VSS
     - inductor2 w 6, s 2.1, d 40 um, 1 turn
     - 93.4 pH, Q 7.4
   * - Q2
     - X, b2, c1
     - npn13G2, Nx = 10
     -
   * - C_B2
     - b2, VSS
     - cap_cmim 22.31 x 22.31 um, m = 4
     - 3.00 pF
   * - varactor bank
     - X (drain, source), b2 (gate), VCC (well)
     - sg13_lv_pmos w 20, l 0.13 um, 10 fingers, m = 12, rfmode = 1
     - 28 to 39 fF a unit
   * - L_M
     - X, VCC
     - inductor2 w 6, s 2.1, d 124 um, 1 turn
     - 0.320 nH, Q 10.5
   * - R_M
     - X, VCC
     - rppd 2 x 1 um, m = 2
     - 82.3 Ω
   * - C_M
     - X, RFOUT
     - cap_cmim 8.19 x 8.19 um, m = 2
     - 204 fF
   * - R_F
     - RFOUT, nf
     - rppd 4 x 0.5 um, m = 2
     - 25.0 Ω
   * - L_F
     - nf, nfc
     - inductor2 w 6, s 2.1, d 130 um, 2 turns
     - 1.240 nH, Q 12.6
   * - C_F
     - nfc, VSS
     - cap_cmim 14.84 x 14.84 um, m = 2
     - 665 fF
   * - R_SH
     - RFOUT, VSS
     - rppd 1 x 7.4 um
     - 1.98 kΩ
   * - C_T8, C_T12
     - RFOUT, TAP8 and TAP12
     - cap_cmim 3.5 x 3.5 um, m = 2
     - 37.9 fF
   * - Q_REF
     - bias, bref
     - npn13G2, Nx = 1, collector on the bias node
     -
   * - R_BREF
     - bias, bref
     - rppd 0.5 x 38.65 um
     - 20.0 kΩ (20 R_B)
   * - R_DROP
     - out1, bias
     - rppd 1 x 1.66 um
     - 499 Ω
   * - bias mirror
     - VCC, in, vb, out1
     - sg13_lv_pmos w 40, l 0.5 um, 8 fingers: 1 unit and 4 units, each cascoded
     - 1:4
   * - R_CAS
     - in, vb
     - rppd 1 x 10.18 um
     - 2.70 kΩ
   * - R_REF
     - vb, VSS
     - rppd 1 x 39.6 um
     - 10.3 kΩ
   * - R_RA, R_RB
     - VCC, tref, VSS
     - rppd 1 x 123 um and 1 x 69 um
     - 31.9 kΩ and 17.9 kΩ (0.899 V)
   * - C_REF
     - tref, VSS
     - cap_cmim 22.31 x 22.31 um, m = 2
     - 1.50 pF
   * - R_S1, R_S2
     - c1, sns, VSS
     - rppd 1 x 12.1 um and 1 x 271 um
     - 3.20 kΩ and 70.1 kΩ
   * - R_DR, R_DG, R_DC
     - VCC, dvg, dvb, din
     - rppd 1 x 270 um, 1 x 50 um and 1 x 50 um
     - 69.9 kΩ, 13.0 kΩ and 13.0 kΩ
   * - trim DAC mirror
     - din, do1 to do4, dvb
     - sg13_lv_nmos w 4, l 2 um: 2, 1, 2, 4 and 8 units, each cascoded, with four dummies
     - 2:1:2:4:8
   * - bit switches
     - dq, TRIM0 to TRIM3, do1 to do4
     - sg13_lv_nmos w 2, l 0.13 um
     -
   * - isolator
     - sns, dvg, dq
     - sg13_lv_nmos w 10, l 0.5 um, 2 fingers
     -
   * - OTA tail
     - tail, din
     - sg13_lv_nmos w 4, l 2 um, m = 20
     - 20 DAC units
   * - OTA pair
     - oa and ob, tref and sns, tail
     - sg13_lv_nmos w 20, l 0.5 um, 2 fingers, two devices
     -
   * - R_DL, R_DD
     - og and oa, b2 and ob
     - rppd 1 x 11.4 um and 1 x 30.7 um
     - 3.02 kΩ and 8.00 kΩ
   * - OTA load
     - og, b2
     - sg13_lv_pmos w 40, l 0.5 um, 8 fingers, 1:1, the output unit with rfmode = 1
     -
   * - C_VCC
     - VCC, VSS
     - cap_cmim 22.31 x 22.31 um, m = 4
     - 3.00 pF

Bias
----

R_REF sets the mirror's input current, about 145 µA, and the cascoded pmos mirror pushes four times that into Q_REF. R_CAS between the mirror's input and its cascode gate holds the cascode 0.39 V below the input, as the mirror primitive's row assumes, and R_DROP lifts the output cascode's drain so that its V_DS stays under the sg13_lv rating. Q_REF has one emitter against Q1's twenty, so I_C1 is twenty times the reference current, 11.6 mA by design. Q1's base current flows through R_B, and Q_REF's through R_BREF = 20 R_B, so the two drops are equal and cancel at any β. C_BYP returns L_CH to ground at RF, with R_B and the reference behind it.

Slope trim
----------

The varactor bank sets the slope. Its twelve units are sg13_lv pmos devices in inversion, with drain and source on X, gate on Q2's base and n-well on VCC, so their gate sits V_CB2 below their channel. As V_CB2 falls the inversion layer thins, the bank's capacitance at X falls from about 39 fF to 28 fF a unit, L_M's resonance moves up and the slope rises. V_B2 alone, through Q2's own junction, moves the slope by under 0.01 dB/GHz (design review R3). Every MOS device on an RF node carries rfmode = 1, because the kit's default model hides the gate and well resistance (design review T1).

The trim code sets Q2's emitter voltage. An OTA drives Q2's base and holds the tap of the divider R_S1, R_S2 on Q2's emitter at the 0.899 V reference of R_RA and R_RB. The DAC pulls its current from the same tap, so Q2's emitter sits at 0.940 V + R_S1 I_DAC. Q2's collector is at VCC through L_M, so V_CE2 is VCC less that, set by resistor ratios and the DAC current alone and not by any V_BE. The loop senses Q2 itself, so V_B2 is the emitter voltage plus Q2's V_BE at its own current density, and Q2's base current comes from the OTA's output rather than through a resistor of the DAC (design review T2 and T3). The architecture's separate replica of Q2 at the same current density would draw 1.16 mA, more than the 1 mA that the plan allows the DAC and its loop.

The DAC is the signed-off nmos mirror 2:1:2:4:8 with units of w 4, l 2 µm, cascoded. The chain R_DR, R_DG, R_DC from VCC feeds its input with about 22 µA, so a unit carries about 11 µA, and gives the cascode gate (dvb) and the isolator's gate (dvg). Each output runs through a bit switch, gated by its TRIM bit, to node dq, and the isolator carries the sum to the tap. The isolator holds dq under 0.9 V, so no open switch sees more than 1.32 V between drain and gate. The OTA is an nmos pair with a pmos mirror load and a tail of twenty DAC units. The drain resistors R_DL and R_DD keep the pair's drain to source voltage under the sg13_lv rating, and C_B2 is the loop's dominant pole. After a code step from 7 to 8 at tt, Q2's V_CE rises by 7.5 mV during the bit change and is within 3 mV of its final value 40 ns later (test_code_step_from_7_to_8_settles).

In the run of commit bae57ce, V_CE2 falls by 32.4 mV a code, from 1.538 V at code 0 to 1.052 V at code 15 at tt. By hand, 11 µA through R_S1 is 35 mV, and the OTA's tap drifts down by 37 mV from code 0 to code 15 as its output device nears the triode region, which takes 2.6 mV off each step. Code 0 is the highest V_CE2 and is set from the worst corner: 1.569 V at ss_bww_85, where Q2's 50 µA of base current loads the OTA (design review T3). At code 15 the OTA's output pmos has only V_CB2 across it, least at the ff corners at −40 °C, and the loop still holds V_CE2 within 6 mV of its tt value there.

.. list-table::
   :header-rows: 1

   * - Code
     - V_CE of Q2 at tt
     - Slope at tt
     - Slope at ss_bww_m40
   * - 0
     - 1.538 V
     - 1.223 dB/GHz
     - 1.044 dB/GHz
   * - 1
     - 1.505 V
     - 1.236 dB/GHz
     - 1.091 dB/GHz
   * - 2
     - 1.473 V
     - 1.253 dB/GHz
     - 1.158 dB/GHz
   * - 3
     - 1.440 V
     - 1.273 dB/GHz
     - 1.237 dB/GHz
   * - 4
     - 1.407 V
     - 1.300 dB/GHz
     - 1.303 dB/GHz
   * - 5
     - 1.374 V
     - 1.336 dB/GHz
     - 1.339 dB/GHz
   * - 6
     - 1.341 V
     - 1.384 dB/GHz
     - 1.354 dB/GHz
   * - 7
     - 1.308 V
     - 1.444 dB/GHz
     - 1.362 dB/GHz
   * - 8
     - 1.276 V
     - 1.510 dB/GHz
     - 1.366 dB/GHz
   * - 9
     - 1.243 V
     - 1.570 dB/GHz
     - 1.370 dB/GHz
   * - 10
     - 1.210 V
     - 1.612 dB/GHz
     - 1.374 dB/GHz
   * - 11
     - 1.178 V
     - 1.637 dB/GHz
     - 1.378 dB/GHz
   * - 12
     - 1.146 V
     - 1.650 dB/GHz
     - 1.381 dB/GHz
   * - 13
     - 1.114 V
     - 1.659 dB/GHz
     - 1.385 dB/GHz
   * - 14
     - 1.082 V
     - 1.664 dB/GHz
     - 1.389 dB/GHz
   * - 15
     - 1.052 V
     - 1.669 dB/GHz
     - 1.392 dB/GHz

In the run of commit bae57ce the slope rises at every step at every corner. The span runs from 0.349 dB/GHz (ss_bww_m40) to 0.513 dB/GHz, the smallest step is 0.0033 dB/GHz (ss_bwb_m40, code 14 to 15) and the largest 0.089 dB/GHz. The slope at code 15, which the calibration needs above its target and guard band, is at least 1.332 dB/GHz (ff_bww_85). Over 40 samples at tt (`signoff sim signoff/equalizer.toml trim --samples 40` at the same commit) the span runs from 0.387 to 0.536 dB/GHz and the smallest step is 0.0041 dB/GHz (code 14 to 15). The table gives the trim bench at tt and at ss_bww_m40, the corner of least span, where the MOSlv ss threshold puts the varactor's transition near the top of the window. V_CE2 is printed by the same deck at each code. The span is least at the ss corners at −40 °C, because the varactor's transition moves to a larger V_CB2 there and reaches the top of the window, and the smallest step is the last, where the transition is spent.

Sizing
------

The output network started from the notch form of the output network study (Output network study). The input and the output were then sized apart, because the cascode isolates them. The simulated two-port of the core (the input network and the cascode with the varactor bank, port 2 at X) at all 35 corners was cascaded in Python with the π-models of the inductor sets and the ideal values of the capacitors and resistors, scaled by the res and cap corners. A Nelder-Mead search maximised the worst normalised margin of the s11, s21_12g, slope, s22 and mu rows over the 35 corners, first for C_IN with L_CH and L_B (inductor d as a continuous size, rounded to whole um), then for R_M, C_M, R_F and C_F at a few choices of L_M and L_F. The cascade agreed with the full netlist within 0.05 dB of S21 at 8 and 12 GHz at tt. The search scripts were scratch work and are not in the repository, so these sizes are a hand sizing, and the Optuna study replaces them. The search ran with ten varactor units. The trim DAC came later, and the bank was raised to twelve units for trim span at the ss corners at −40 °C without sizing the output network again.

Operating point
---------------

From the op bench at tt, 27 °C, code 8 in the equalizer sign-off run of commit bae57ce (`signoff run signoff/equalizer.toml`).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - supply current
     - 12.48 mA
   * - I_C1
     - 11.33 mA (−2.3 % against 11.6 mA)
   * - V_CE of Q1
     - 1.209 V
   * - V_CE of Q2
     - 1.276 V
   * - V_BE of Q1
     - 0.846 V
   * - V_B2
     - 2.092 V
   * - bias node
     - 0.867 V

By hand, the supply current is I_C1 (11.33 mA), plus the current of R_S1 into the DAC tap (0.013 mA through R_S2 and 8 × 11 µA at code 8, 0.10 mA in all), which Q2 carries with I_C1, plus five mirror units at their 145 µA design value (0.73 mA), the OTA's tail of twenty DAC units (0.22 mA), the DAC chain (0.02 mA) and the reference divider (2.5 V / 49.8 kΩ = 0.05 mA). Q2's base current leaves the OTA's output and returns through Q2's emitter, so it adds nothing. That is 12.45 mA against the 12.48 mA simulated.

Results
-------

Every row of the specification is judged by `signoff run signoff/equalizer.toml` on the schematic, at the 35 corners (tt at 27 °C, tt at −40 and 85 °C, and every combination of the MOSlv, res, cap and hbt extremes at −40 and 85 °C) and over 40 mismatch samples at tt. The gain, slope, match, noise and supply rows are taken at code 8, and mu, vce and lv_voltage are the worst over codes 0 to 15 (design review S1). The table gives the worst value of each row, where it falls and its margin, in the run of commit bae57ce. The layout is not drawn, so signoff counts every binding row as open, met on the schematic. The run took 15 minutes 20 seconds on 8 cores.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst at 35 corners
     - Where
     - Margin
     - Worst over 40 samples
     - Margin
   * - s21_12g
     - at least 8 dB
     - 9.46 dB
     - ff_bbw_85
     - 1.46 dB
     - 12.02 dB
     - 4.02 dB
   * - slope
     - at least 0.7 dB/GHz
     - 1.038 dB/GHz
     - ff_bww_85
     - 0.338 dB/GHz
     - 1.430 dB/GHz
     - 0.730 dB/GHz
   * - s11
     - at most −10 dB
     - −12.79 dB
     - ss_bwb_m40
     - 2.79 dB
     - −15.95 dB
     - 5.95 dB
   * - s22
     - at most −10 dB
     - −12.88 dB
     - ff_bbw_85
     - 2.88 dB
     - −15.16 dB
     - 5.16 dB
   * - nf_12g
     - at most 4.5 dB
     - 2.63 dB
     - ff_bww_85
     - 1.87 dB
     - 1.70 dB
     - 2.80 dB
   * - mu, worst over codes 0 to 15
     - at least 1.001
     - 1.048
     - ss_wbw_85
     - 0.047
     - 1.052
     - 0.051
   * - supply_current
     - at most 16 mA
     - 14.67 mA
     - ff_bwb_m40
     - 1.33 mA
     - 14.38 mA
     - 1.62 mA
   * - vce, worst over codes 0 to 15
     - at most 1.6 V
     - 1.569 V
     - ss_bww_85
     - 0.031 V
     -
     -
   * - lv_voltage, worst over codes 0 to 15
     - at most 1.32 V
     - 1.236 V
     - ss_bww_m40
     - 0.084 V
     -
     -
   * - trim_span (stretch)
     - at least 0.3 dB/GHz
     - 0.349 dB/GHz
     - ss_bww_m40
     - 0.049 dB/GHz
     -
     -
   * - p1db (stretch)
     - at least −6 dBm
     - −9.73 dBm
     - ss_wbw_m40
     - missed by 3.73 dB
     -
     -

The slope at code 8 runs from 1.04 to 1.95 dB/GHz over the corners and S21 at 12 GHz from 9.46 to 14.70 dB, both highest at the hbt bcs corners at −40 °C. μ is least at 0.1 GHz at every corner, from 1.048 to 1.059, where the 1.98 kΩ shunt sets it (design review R1), and it is the same at every code to nine digits. NF at 12 GHz runs from 0.98 dB (−40 °C) to 2.63 dB (85 °C), referred to 290 K. The largest V_CE is Q2's at code 0 at every corner, and the largest sg13_lv voltage is the drain to source of the OTA pair's sense device at code 15 (1.236 V at the ss corners at −40 °C) or, at the other corners, the 1.2 V gate of a bit switch.

The op bench also prints I_C1 against its 11.6 mA design value. It runs from −16.5 % (ss_wbw_85) to +15.2 % (ff_bwb_m40) over the corners and from −16.9 % to +14.0 % over the samples, with a sigma of 8.0 %, so design review R2 (±10 %) is not met. The samples differ from those of commit 57f1159 because the trim adds devices to the mismatch draw.

P1dB
----

The p1db bench steps a 12 GHz tone through fixed available powers at code 8 in one transient and finds the input level at which the gain falls 1 dB below its small-signal value. Each level from −16 dBm up holds 100 periods, because Q1's base bias follows the rectified drive through R_B and C_BYP in about 40 periods. A sweep that settles only 20 periods a level reads 0.56 dB high at tt. In the run of commit bae57ce the small-signal gain lies 0.009 to 0.063 dB below S21 at 12 GHz from the sp bench at every corner, and a cubic limiter run through the same deck gives −7.421 dBm against the closed form's −7.417 dBm (test_cubic_limiter_through_the_bench).

In the run of commit {R}, ip1db_dbm is −7.58 dBm at tt and runs from −9.73 dBm (ss_wbw_m40) to −5.04 dBm (ff_bwb_85). It misses the −6 dBm stretch row at 30 of the 35 corners. The 18 dB of gain that the double-tuned input gave at 12 GHz costs compression, as the architecture notes, and the sizing study is to trade the two. At −2 dBm, the top level, every corner is 2.3 to 4.0 dB compressed. The transient stops on 'timestep too small' at 0 and +2 dBm at two ff corners at −40 °C, so the sweep ends at −2 dBm. A corner at 1 dB compression beyond −2 dBm fails the post step rather than giving a number.

Planted faults
--------------

Each fault is a patch to one `.param` line, applied by signoff to a copy of the project, with the rows run at the 35 corners.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Rows it fails
     - Rows it does not fail
   * - R_M tripled
     - `tests/faults/r_m_tripled.patch`, R_M 82.3 Ω to 246.9 Ω
     - none
     - s22 (−10.95 dB at ss_wwb_m40), slope (least 1.250 dB/GHz, higher than without the fault) and every other row
   * - C_M at a quarter
     - `tests/faults/c_m_quarter.patch`, C_M 204 fF to 51 fF
     - s21_12g (−0.77 dB at ss_bbw_85), s22 (−4.64 dB at ss_bbw_m40), s21_12g_mc and s22_mc, and the trim_span stretch row (0.191 dB/GHz at ss_wbw_m40)
     - slope (least 2.196 dB/GHz), nf_12g (4.25 dB) and every other row

The rows above come from runs of every row but p1db on each patched schematic of commit 5b2677b, whose netlist is that of commit bae57ce. Both faults raise the slope, as equation (4) of the output network study predicts for C_M, so neither fails the slope row that the architecture names for them. With ten varactor units (commit 57f1159) R_M tripled failed s22 at −9.23 dB. With twelve it fails no row, so it has no fault entry and is listed under brief:fault:r_m_tripled in `signoff/pending`, and the slope miss of both faults under review:R5. The four fault entries of C_M at a quarter in `signoff/equalizer.toml` (one per row) are caught in the run of commit bae57ce.

Open items
----------

The layout is not drawn, so every row is met on the schematic only and stays in `signoff/pending`. The P1dB stretch row is missed by up to 3.7 dB, and the Optuna study is to trade gain at 12 GHz for compression. I_C1 runs outside ±10 % of its design value (design review R2): the rppd reference resistor moves it with the res corner, and the kit draws each npn13G2's area with a 10 % spread, so the one-emitter reference moves it from sample to sample. An active loop that senses the core current, or a larger reference, is the remedy the sizing study can weigh against supply current. The trim's span and monotonicity are not yet margins of the sizing objective (design review R3). R_M tripled fails no row on this netlist (design review R5).
