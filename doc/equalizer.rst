Equalizer
=========

The equalizer is a cascode amplifier with a double-tuned input and the filter (d) output network of the reference paper (Active Positive Sloped Equalizer for X-Band SiGe BiCMOS Phased Array Applications, Section II). Q1 is two npn13G2 devices of ten emitters each, in common emitter with L_E to ground. Q2 (ten emitters) is the common-base cascode, its base driven by the slope trim's loop and bypassed by C_B2. The input takes a series C_IN from RFIN to node n1, a shunt L_CH from n1 to the bypassed bias node, and a series L_B from n1 to Q1's base, so the match is double-tuned and lossless but for the inductors. At the collector of Q2 (node X), L_M with R_M across it runs to VCC, and C_M couples X to RFOUT and blocks DC. At RFOUT the series branch R_F, L_F, C_F runs to ground and resonates near 5.6 GHz, under the band, so that the gain rises through the band. The shunt rppd R_SH gives RFOUT a DC path and keeps μ above 1 at low frequency (design review R1). The detector taps are two cap_cmim from RFOUT to TAP8 and TAP12. A bank of twelve sg13_lv pmos varactors from X to Q2's base, biased by the 4-bit trim, sets the slope.

The schematic is `cells/equalizer.spice`. Every element is a kit device or a size that a primitive of the library draws: inductors are inductor2 sets of the primitives catalogue, simulated with the project's model `models/inductor2.spice`, capacitors are m units of cap_cmim (a cmim array of m units), and resistors are m parallel rppd segments. No ideal element is in the cell. The sizes are `.param` lines at the top of the file, written by the sizing study (Sizing study).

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

The sizing and every bench take the inductors' Q from the model. For the three two-turn sets that is 12.5 at 27 °C and 11.15 at 85 °C for L_CH (d 140 um), 12.4 and 11.09 for L_B (d 145 um), and 12.6 and 11.20 for L_F (d 132 um), at 10 GHz with one end grounded. The Q rows of these three sets in the primitives sign-off, with floors of 11.6, 11.8 and 11.2, are unmet in the run of commit 59347b0 and stand in `signoff/pending`. A hand sum and a field solve find the model's oxide and substrate loss too high, and put the three sets' Q at 85 °C at 11.60 to 12.20 (Primitives, Inductor).

.. list-table::
   :header-rows: 1

   * - Element
     - Nets
     - Device and size
     - Value
   * - C_IN
     - RFIN, n1
     - cap_cmim 12.01 x 12.01 um, m = 2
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
     - inductor2 w 6, s 2.1, d 145 um, 2 turns
     - 1.441 nH, Q 12.4, resonance 31.7 GHz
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
     - inductor2 w 6, s 2.1, d 123 um, 1 turn
     - 0.317 nH, Q 10.4
   * - R_M
     - X, VCC
     - rppd 2 x 0.95 um, m = 2
     - 79.1 Ω
   * - C_M
     - X, RFOUT
     - cap_cmim 8.46 x 8.46 um, m = 2
     - 217 fF
   * - R_F
     - RFOUT, nf
     - rppd 4 x 0.74 um, m = 3
     - 21.8 Ω
   * - L_F
     - nf, nfc
     - inductor2 w 6, s 2.1, d 132 um, 2 turns
     - 1.266 nH, Q 12.6
   * - C_F
     - nfc, VSS
     - cap_cmim 14.86 x 14.86 um, m = 2
     - 667 fF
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
     - rppd 1 x 1.82 um
     - 540 Ω
   * - bias mirror
     - VCC, in, vb, out1
     - sg13_lv_pmos w 40, l 0.5 um, 8 fingers: 1 unit and 4 units, each cascoded
     - 1:4
   * - R_CAS
     - in, vb
     - rppd 1 x 11.05 um
     - 2.93 kΩ
   * - R_REF
     - vb, VSS
     - rppd 1 x 42.93 um
     - 11.2 kΩ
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

R_REF sets the mirror's input current, about 134 µA, and the cascoded pmos mirror pushes four times that into Q_REF. R_CAS between the mirror's input and its cascode gate holds the cascode 0.39 V below the input, as the mirror primitive's row assumes, and R_DROP lifts the output cascode's drain so that its V_DS stays under the sg13_lv rating. Q_REF has one emitter against Q1's twenty, so I_C1 is twenty times the reference current, 10.7 mA by design. Q1's base current flows through R_B, and Q_REF's through R_BREF = 20 R_B, so the two drops are equal and cancel at any β. C_BYP returns L_CH to ground at RF, with R_B and the reference behind it.

Slope trim
----------

The varactor bank sets the slope. Its twelve units are sg13_lv pmos devices in inversion, with drain and source on X, gate on Q2's base and n-well on VCC, so their gate sits V_CB2 below their channel. As V_CB2 falls the inversion layer thins, the bank's capacitance at X falls from about 39 fF to 28 fF a unit, L_M's resonance moves up and the slope rises. V_B2 alone, through Q2's own junction, moves the slope by under 0.01 dB/GHz (design review R3). Every MOS device on an RF node carries rfmode = 1, because the kit's default model hides the gate and well resistance (design review T1).

The trim code sets Q2's emitter voltage. An OTA drives Q2's base and holds the tap of the divider R_S1, R_S2 on Q2's emitter at the 0.899 V reference of R_RA and R_RB. The DAC pulls its current from the same tap, so Q2's emitter sits at 0.940 V + R_S1 I_DAC. Q2's collector is at VCC through L_M, so V_CE2 is VCC less that, set by resistor ratios and the DAC current alone and not by any V_BE. The loop senses Q2 itself, so V_B2 is the emitter voltage plus Q2's V_BE at its own current density, and Q2's base current comes from the OTA's output rather than through a resistor of the DAC (design review T2 and T3). A separate replica of Q2 at the same current density, as heslopecells architecture (Slope trim) places it, would draw 1.16 mA, more than the 1 mA budget of the DAC and its loop (heslopecells architecture, Operating point).

The DAC is the signed-off nmos mirror 2:1:2:4:8 with units of w 4, l 2 µm, cascoded. The chain R_DR, R_DG, R_DC from VCC feeds its input with about 22 µA, so a unit carries about 11 µA, and gives the cascode gate (dvb) and the isolator's gate (dvg). Each output runs through a bit switch, gated by its TRIM bit, to node dq, and the isolator carries the sum to the tap. The isolator holds dq under 0.9 V, so no open switch sees more than 1.32 V between drain and gate. The OTA is an nmos pair with a pmos mirror load and a tail of twenty DAC units. The drain resistors R_DL and R_DD keep the pair's drain to source voltage under the sg13_lv rating, and C_B2 is the loop's dominant pole. After a code step from 7 to 8 at tt, Q2's V_CE rises by 7.5 mV during the bit change and is within 3 mV of its final value 40 ns later (test_code_step_from_7_to_8_settles).

In the run of commit bf9485e, V_CE2 falls by 32.4 mV a code, from 1.537 V at code 0 to 1.051 V at code 15 at tt. By hand, 11 µA through R_S1 is 35 mV, and the OTA's tap drifts down by 37 mV from code 0 to code 15 as its output device nears the triode region, which takes 2.6 mV off each step. Code 0 is the highest V_CE2 and is set from the worst corner: 1.564 V at ss_bww_85, where Q2's base current loads the OTA (design review T3). At code 15 the OTA's output pmos has only V_CB2 across it, least at the ff corners at −40 °C, and the loop still holds V_CE2 within 18 mV of its tt value there.

.. list-table::
   :header-rows: 1

   * - Code
     - V_CE of Q2 at tt
     - Slope at tt
     - Slope at ss_bww_m40
   * - 0
     - 1.537 V
     - 1.088 dB/GHz
     - 0.873 dB/GHz
   * - 1
     - 1.504 V
     - 1.100 dB/GHz
     - 0.915 dB/GHz
   * - 2
     - 1.471 V
     - 1.115 dB/GHz
     - 0.976 dB/GHz
   * - 3
     - 1.439 V
     - 1.134 dB/GHz
     - 1.050 dB/GHz
   * - 4
     - 1.406 V
     - 1.159 dB/GHz
     - 1.113 dB/GHz
   * - 5
     - 1.373 V
     - 1.192 dB/GHz
     - 1.149 dB/GHz
   * - 6
     - 1.340 V
     - 1.236 dB/GHz
     - 1.165 dB/GHz
   * - 7
     - 1.307 V
     - 1.292 dB/GHz
     - 1.173 dB/GHz
   * - 8
     - 1.275 V
     - 1.353 dB/GHz
     - 1.177 dB/GHz
   * - 9
     - 1.242 V
     - 1.412 dB/GHz
     - 1.181 dB/GHz
   * - 10
     - 1.209 V
     - 1.453 dB/GHz
     - 1.185 dB/GHz
   * - 11
     - 1.177 V
     - 1.478 dB/GHz
     - 1.189 dB/GHz
   * - 12
     - 1.144 V
     - 1.492 dB/GHz
     - 1.192 dB/GHz
   * - 13
     - 1.112 V
     - 1.500 dB/GHz
     - 1.196 dB/GHz
   * - 14
     - 1.081 V
     - 1.506 dB/GHz
     - 1.200 dB/GHz
   * - 15
     - 1.051 V
     - 1.511 dB/GHz
     - 1.203 dB/GHz

In the run of commit bf9485e the slope rises at every step at every corner. The span runs from 0.330 dB/GHz (ss_bww_m40) to 0.495 dB/GHz, the smallest step is 0.0034 dB/GHz (ss_bwb_m40, code 14 to 15) and the largest 0.085 dB/GHz. The slope at code 15, which the calibration needs above its target and guard band, is at least 1.142 dB/GHz (ff_bww_85). Over 40 samples at tt (`signoff sim signoff/equalizer.toml trim --corner tt --samples 40` at the same commit) the span runs from 0.368 to 0.505 dB/GHz and the smallest step is 0.0042 dB/GHz (code 14 to 15). The table gives the trim bench at tt and at ss_bww_m40, the corner of least span, where the MOSlv ss threshold puts the varactor's transition near the top of the window. Its V_CE2 column was printed by the sp deck of that run at each code. The sp deck no longer runs that operating point, and the soa bench prints the largest V_CE of each code. The span is least at the ss corners at −40 °C, because the varactor's transition moves to a larger V_CB2 there and reaches the top of the window, and the smallest step is the last, where the transition is spent.

Sizing
------

The sizes are those of the sizing study (Sizing study), trial 126 of its run of commit 475ffd5, judged at every corner and written into the `.param` lines. The study started from a hand sizing, whose output network came from the notch form of the output network study (Output network study). The input and the output were sized apart there, because the cascode isolates them. The simulated two-port of the core at all 35 corners was cascaded in Python with the π-models of the inductor sets and the ideal values of the capacitors and resistors, and a Nelder-Mead search in scratch scripts maximised the worst normalised margin of the s11, s21_12g, slope, s22 and mu rows. Against the hand sizing, the study lowered I_C1 from 11.6 to 10.7 mA, raised L_B from 1.24 to 1.44 nH and C_M from 204 to 217 fF, and moved R_M, R_F, L_M and L_F by a few percent. The trim, the varactor bank of twelve units and the bias topology are the hand sizing's.

Operating point
---------------

From the op bench at tt, 27 °C, code 8 in the equalizer sign-off run of commit bf9485e (`signoff run signoff/equalizer.toml`).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - supply current
     - 11.64 mA
   * - I_C1
     - 10.53 mA (−1.6 % against 10.7 mA)
   * - V_CE of Q1
     - 1.212 V
   * - V_CE of Q2
     - 1.275 V
   * - V_BE of Q1
     - 0.844 V
   * - V_B2
     - 2.090 V
   * - bias node
     - 0.863 V

By hand, the supply current is I_C1 (10.53 mA), plus the current of R_S1 into the DAC tap (0.013 mA through R_S2 and 8 × 11 µA at code 8, 0.10 mA in all), which Q2 carries with I_C1, plus five mirror units at their 134 µA design value (0.67 mA), the OTA's tail of twenty DAC units (0.22 mA), the DAC chain (0.02 mA) and the reference divider (2.5 V / 49.8 kΩ = 0.05 mA). Q2's base current leaves the OTA's output and returns through Q2's emitter, so it adds nothing. That is 11.59 mA against the 11.64 mA simulated.

Results
-------

Every row of the specification is judged by `signoff run signoff/equalizer.toml` on the schematic, at the 35 corners (tt at 27 °C, tt at −40 and 85 °C, and every combination of the MOSlv, res, cap and hbt extremes at −40 and 85 °C) and over 40 mismatch samples at tt. The gain, slope, match, noise and supply rows are taken at code 8, and mu, vce and lv_voltage are the worst over codes 0 to 15 (design review S1). The table gives the worst value of each row, where it falls and its margin, in the run of commit bf9485e, the sized netlist. The layout is not drawn, so signoff counts every binding row as open, met on the schematic. The run took 16 minutes 30 seconds on 8 cores, its four fault runs included. The sign-off run of commit 03403d3, after the repair of CI time (the p1db bench's short form, the trim deck at three frequencies and the sp deck without an operating point per code), gives every worst value of the table to the digits printed, but for p1db, −9.67 dBm at the same corner (P1dB, below).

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
     - 9.394 dB
     - ff_bbw_85
     - 1.394 dB
     - 11.907 dB
     - 3.907 dB
   * - slope
     - at least 0.7 dB/GHz
     - 0.869 dB/GHz
     - ff_bww_85
     - 0.169 dB/GHz
     - 1.278 dB/GHz
     - 0.578 dB/GHz
   * - s11
     - at most −10 dB
     - −12.37 dB
     - ff_www_85
     - 2.37 dB
     - −14.97 dB
     - 4.97 dB
   * - s22
     - at most −10 dB
     - −12.85 dB
     - ff_bbw_85
     - 2.85 dB
     - −14.76 dB
     - 4.76 dB
   * - nf_12g
     - at most 4.5 dB
     - 2.76 dB
     - ff_bww_85
     - 1.74 dB
     - 1.80 dB
     - 2.70 dB
   * - mu, worst over codes 0 to 15
     - at least 1.001
     - 1.048
     - ss_wbw_85
     - 0.047
     - 1.052
     - 0.051
   * - supply_current
     - at most 16 mA
     - 13.67 mA
     - ff_bwb_m40
     - 2.33 mA
     - 13.43 mA
     - 2.57 mA
   * - vce, worst over codes 0 to 15
     - at most 1.6 V
     - 1.564 V
     - ss_bww_85
     - 0.036 V
     -
     -
   * - lv_voltage, worst over codes 0 to 15
     - at most 1.32 V
     - 1.221 V
     - ss_bww_m40
     - 0.099 V
     -
     -
   * - trim_span (stretch)
     - at least 0.3 dB/GHz
     - 0.330 dB/GHz
     - ss_bww_m40
     - 0.030 dB/GHz
     -
     -
   * - p1db (stretch)
     - at least −6 dBm
     - −9.65 dBm
     - ss_wbw_m40
     - missed by 3.65 dB
     -
     -

The slope at code 8 runs from 0.87 to 1.84 dB/GHz over the corners and S21 at 12 GHz from 9.39 to 14.70 dB, both highest at the hbt bcs corners at −40 °C. μ is least at 0.1 GHz at every corner, from 1.048 to 1.059, where the 1.98 kΩ shunt sets it (design review R1). NF at 12 GHz runs from 1.02 dB (−40 °C) to 2.76 dB (85 °C), referred to 290 K. The largest V_CE is Q2's at code 0 at every corner, and the largest sg13_lv voltage is the drain to source of the OTA pair's sense device at code 15 (1.221 V at ss_bww_m40) or, at the other corners, the 1.2 V gate of a bit switch. Against the hand sizing (run of commit bae57ce) the sized netlist gives up 0.17 dB/GHz of slope at its worst corner and 0.07 dB of S21, and gains 1.0 mA of supply margin, 5 mV at vce and 15 mV at lv_voltage (Sizing study, Results).

The op bench also prints I_C1 against its 10.7 mA design value. It runs from −15.9 % (ss_wbw_85) to +16.0 % (ff_bbb_m40) over the corners and from −16.5 % to +15.2 % over the samples, with a sigma of 8.3 %, so design review R2 (±10 %) is not met.

P1dB
----

The p1db bench finds the input level at which the gain at 12 GHz and code 8 falls 1 dB below its small-signal value. Its deck drives RFIN from a 50 Ω source in one transient. The simulator stops at the end of each level and the available power steps to the next just after a zero crossing, so that Q1's base bias, which follows the rectified drive through R_B and C_BYP with a time constant of about 40 periods, carries over as in a CW power sweep. The last 4 periods of each level give the output fundamental. After three small-signal levels (−30, −29 and −28 dBm) a search holds whole-dBm levels from −9 dBm. A level compressed by 1 dB or more steps down 2 dB, a level reached by a step down climbs 1 dB, and any other level steps up by the law of the last two levels (the logarithm of the compression taken as linear in the level), by at most 4 dB. The search stops when two levels 1 dB apart, each reached from below, bracket the 1 dB point, and the post step interpolates between them. A bracket wider than 1 dB fails the post step. A level holds 100 periods after a 1 dB step, 40 ln n periods more after a jump of n dB, and 180 periods after the small-signal levels.

The long sweep, `benches/p1db_long.sp`, holds every level from −16 to −2 dBm for 100 periods, 1,628 periods in all, and is kept outside CI as the reference that the short form is held to and for a designer (`make p1db-long`, about 160 core-minutes). It gave the figures of the run of commit bf9485e, and on the same netlist the equalizer sign-off run of commit aaba367 gave the three figures in the last row of the table below.

The hold was chosen from a convergence study of the short form (`make p1db-holds`, run of commit 11e3888, whose deck differs from the present one only in how a window counts a time point a few fs past its end) at tt, at ss_wbw_m40, the corner of least P1dB, and at ff_bwb_85, the corner of greatest P1dB and an 85 °C corner. The study sets the hold after a 1 dB step, and the first level after the small-signal ones holds 80 periods more. A shorter hold leaves the bias short of its final shift, so the 1 dB point reads high. At 100 periods the short form lies within 0.011 dB of the long sweep at all three corners, and 0.03 to 0.06 dB above its own value at 200 periods, as the long sweep lies above a 200-period sweep.

.. list-table::
   :header-rows: 1

   * - Hold after a 1 dB step
     - tt
     - ss_wbw_m40
     - ff_bwb_85
   * - 60 periods
     - −6.972 dBm
     - −9.606 dBm
     - −4.530 dBm
   * - 80 periods
     - −7.051 dBm
     - −9.641 dBm
     - −4.570 dBm
   * - 100 periods
     - −7.101 dBm
     - −9.666 dBm
     - −4.592 dBm
   * - 140 periods
     - −7.146 dBm
     - −9.694 dBm
     - −4.607 dBm
   * - 200 periods
     - −7.166 dBm
     - −9.707 dBm
     - −4.619 dBm
   * - long sweep, 100 periods a level
     - −7.100 dBm
     - −9.655 dBm
     - −4.581 dBm

test_short_form_against_the_long_sweep_at_tt runs both forms at tt and holds them within 0.1 dB of each other. A cubic limiter run through the long sweep and the short form gives −7.421 dBm against the closed form's −7.417 dBm, and through the short form at two other strengths −10.58 dBm (closed form −10.60 dBm, below the search's first level) and −3.52 dBm (−3.51 dBm, 5.5 dB above it), in test_cubic_limiter_through_the_bench. In the run of commit bf9485e the small-signal gain of the long sweep lay 0.015 to 0.060 dB below S21 at 12 GHz from the sp bench at every corner.

In the sign-off run of commit 03403d3 the search took 2 to 5 levels past the small-signal ones, 312 to 696 periods at a corner and 434 on average, against the long sweep's 1,628. ip1db_dbm is −7.10 dBm at tt and runs from −9.67 dBm (ss_wbw_m40) to −4.59 dBm (ff_bwb_85). At every corner it lies within 0.047 dB of the long sweep of the run of commit aaba367, from 0.047 dB below it (ss_www_85) to 0.010 dB above it. It misses the −6 dBm stretch row at 27 of the 35 corners (30 with the hand sizing of commit bae57ce, whose tt figure was −7.58 dBm). The gain that the double-tuned input gives at 12 GHz costs compression, as the architecture notes. The sizing study traded part of it through its compression margin at −6 dBm, at a weight of a quarter (Sizing study, Objective). In the long sweep every corner is 1.9 to 3.7 dB compressed at −2 dBm, its top level. The long sweep stopped on 'timestep too small' at 0 and +2 dBm at two ff corners at −40 °C in the hand sizing's runs, so it ends at −2 dBm. The search has no top level below the +10 dBm where its tables end, so a corner whose 1 dB point lay above −2 dBm would take it where the long sweep stopped.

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
     - `tests/faults/r_m_tripled.patch`, R_M 79.1 Ω to 237.2 Ω
     - none
     - s22 (−10.38 dB at ss_wwb_m40), slope (least 1.05 dB/GHz, higher than without the fault) and every other row
   * - C_M at a quarter
     - `tests/faults/c_m_quarter.patch`, C_M 217 fF to 54 fF
     - s21_12g (−0.61 dB at ss_bbw_85) and s22 (−4.20 dB at ss_bbw_m40) at all 35 corners, and s21_12g_mc and s22_mc
     - slope (least 2.13 dB/GHz), nf_12g (4.19 dB) and every other row

The rows above come from the sizing study's trial bench run on each patched point of the sized netlist at all 35 corners (the same post steps as the sign-off benches), and the four fault entries of C_M at a quarter in `signoff/equalizer.toml` (one per row) are caught in the sign-off run of commit bf9485e. Both faults raise the slope, as equation (4) of the output network study predicts for C_M, so neither fails the slope row that the architecture names for them. R_M tripled failed s22 at −9.23 dB with ten varactor units (commit 57f1159) and fails no row with twelve, on the hand sizing (commit bae57ce, S22 −10.95 dB) and on the sized netlist alike, so it has no fault entry and is listed under brief:fault:r_m_tripled in `signoff/pending`.

Open items
----------

The layout is not drawn, so every row is met on the schematic only and stays in `signoff/pending`. The P1dB stretch row is missed by up to 3.65 dB. I_C1 runs outside ±10 % of its design value (design review R2): the rppd reference resistor moves it with the res corner, and the kit draws each npn13G2's area with a 10 % spread, so the one-emitter reference moves it from sample to sample. An active loop that senses the core current, or a larger reference, is the remedy, and the sizing study did not search the bias topology. R_M tripled fails no row on the sized netlist (design review R5).
