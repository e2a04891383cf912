Equalizer
=========

The equalizer is a cascode amplifier with a double-tuned input and the filter (d) output network of the reference paper (Active Positive Sloped Equalizer for X-Band SiGe BiCMOS Phased Array Applications, Section II). Q1 is two npn13G2 devices of ten emitters each, in common emitter with L_E to ground. Q2 (ten emitters) is the common-base cascode, its base driven by the slope trim's loop and bypassed by C_B2. The input takes a series C_IN from RFIN to node n1, a shunt L_CH from n1 to the bypassed bias node, and a series L_B from n1 to Q1's base, so the match is double-tuned and lossless but for the inductors. At the collector of Q2 (node X), L_M with R_M across it runs to vcore, the node of the bias loop's sense resistor, bypassed to ground, and C_M couples X to RFOUT and blocks DC. At RFOUT the series branch R_F, L_F, C_F runs to ground and resonates near 5.6 GHz, under the band, so that the gain rises through the band. The shunt rppd R_SH gives RFOUT a DC path and keeps μ above 1 at low frequency (design review R1). The detector taps are two cap_cmim from RFOUT to TAP8 and TAP12. A bank of twelve sg13_lv pmos varactors from X to Q2's base, biased by the 4-bit trim, sets the slope.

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
     - X (drain, source), b2 (gate), vcore (well)
     - sg13_lv_pmos w 20, l 0.13 um, 10 fingers, m = 12, rfmode = 1
     - 28 to 39 fF a unit
   * - L_M
     - X, vcore
     - inductor2 w 6, s 2.1, d 123 um, 1 turn
     - 0.317 nH, Q 10.4
   * - R_M
     - X, vcore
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
   * - R_SEN
     - VCC, vcore
     - rppd 20 x 4 um, m = 12
     - 4.62 Ω
   * - C_CORE
     - vcore, VSS
     - cap_cmim 22.31 x 22.31 um, m = 32
     - 24.0 pF
   * - R_T1, R_T2
     - VCC, vrefh, VSS
     - rppd 10 x 11.22 um and 2 x 128.6 um
     - 299 Ω and 16.7 kΩ (43.9 mV from VCC)
   * - comparator pair
     - lgp and lob, lgp, vcore and vrefh
     - sg13_lv_pmos w 20, l 2 um, 4 fingers, m = 2, two devices, M_PA diode-connected
     -
   * - R_DA, R_DB
     - lgp and lna, lob and lnb
     - rppd 1 x 232 um
     - 60.0 kΩ
   * - comparator sinks
     - lna and lnb, din
     - sg13_lv_nmos w 4, l 8 um, m = 4, two devices
     -
   * - M_O
     - lod, lob, VCC
     - sg13_lv_pmos w 40, l 0.5 um, 8 fingers, m = 2
     -
   * - C_C
     - lod, lob
     - cap_cmim 42.4 x 42.4 um, m = 2
     - 5.41 pF
   * - R_DO
     - lod, bias
     - rppd 1 x 17 um
     - 4.46 kΩ
   * - pull-down
     - bias, din
     - sg13_lv_nmos w 4, l 2 um, m = 10
     - 10 DAC units
   * - R_RA, R_RB
     - VCC, tref, VSS
     - rppd 1 x 123 um and 1 x 63.4 um
     - 31.9 kΩ and 16.5 kΩ (0.851 V)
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

Q1's collector current is held by a loop on the core current, the second form that heslopecells architecture (Operating point) names. The core current, I_C1 with the DAC's share that Q2 carries with it, flows from VCC through R_SEN into node vcore, which feeds L_M, R_M and the varactor bank's well and is bypassed by C_CORE. The divider R_T1, R_T2 gives the reference drop at node vrefh, 43.9 mV from VCC plus about 5 mV of the comparator's own current in R_T1. A common-gate sg13_lv pmos pair compares the two drops: M_PA, diode-connected, has its source on vcore, M_PB has its source on vrefh, the two share their gate, and each carries the current of a long nmos sink on the DAC's input node din. If the core current falls, vcore and the shared gate rise, M_PB carries less than its sink and its drain lob falls. M_O, an sg13_lv pmos from VCC with its gate on lob, then pushes more current into the bias node through R_DO, against a pull-down of ten DAC units, and R_B carries Q1's base current from the bias node to byp, so the loop supplies the base current at any β. The code moves I_C1 by the DAC current that Q2 carries, about 0.17 mA from code 0 to code 15.

R_DA and R_DB hold the sinks' drains under 1.2 V and R_DO holds M_O's drain to source voltage under 1.0 V. The comparator's gate sits about 0.5 V under VCC, on pmos devices whose well is VCC, so no sg13_lv device of the loop sees more than the 1.2 V of a trim bit between any two terminals. An nmos pair could not sense near VCC, because its gate would sit 2.45 V above its bulk, and the soa bench counts the gate to bulk voltage against the 1.32 V row.

C_C across M_O sets the loop's dominant pole. `make bias-loop` on the cell of commit 369722f breaks the loop between M_O's drain and R_DO by Middlebrook's double injection and gives a DC loop gain of 43 to 62 dB, a unity-gain frequency of 0.74 MHz (ff_www_85) to 5.02 MHz (ss_bbb_m40), a phase margin of at least 56.7° (ss_wbb_m40) and a gain margin of at least 14.5 dB. The margin is least at −40 °C with hbt bcs, where the loop gain is about 8 dB higher. At tt the margin is 78.6° at 1.91 MHz. On a draft of the cell with half the C_C, a break at R_B's end on the bias node gave the same phase margin within 0.3° at tt and ss_wbb_m40, and test_bias_loop holds the double injection to a small loop whose gain is known in closed form. The study's transient command (`python -m heslopecells.analysis.bias_loop cells/equalizer.spice --transient --corners tt,ss_wbb_m40`) ramps the supply from 0 to 2.5 V in 1 µs. I_C1 overshoots to 18.8 mA at tt and 18.4 mA at ss_wbb_m40 while the loop catches up with the ramp, and settles within 2 % 1.21 µs after the ramp's start at tt and 1.14 µs at ss_wbb_m40, where it crosses its final value twice. A 10 mV step on the supply settles within 0.40 µs at tt and 0.30 µs at ss_wbb_m40.

I_C1 is a share of VCC over an rppd resistor, so it follows 1/R_SEN. The kit's res corners move the rppd sheet by ±10 % (234 to 286 Ω a square), and R_SEN's heads, which the kit does not corner, make 6 % of its value, so the res corner alone moves I_C1 by +10.9 % and −8.8 %. No bias referred to an rppd resistor does better, and the kit's other resistors spread wider (rsil ±14 %, rhigh ±25 %). The rest of the corner spread is rppd's temperature coefficient (I_C1 falls by 2.8 % from −40 to 85 °C at tt) and the comparator's current in R_T1 (about 1.3 % between the MOSlv corners). R_T1 centres the spread on the 10.7 mA design value. The corner figures are in Results.

The mismatch share study, `make bias-spread` (`heslopecells/analysis/bias_spread.py`), draws the kit's mismatch on one group of devices at a time (every other instance carries mm_ok = 0) over 100 samples (seeds 1 to 100) and gives each group's share of the variance of I_C1's error with every device drawn. The table gives the study on the cell of commit e54189b (its groups in `tests/cases/bias_groups_old.toml`, at tt and at ff_bwb_m40, then the corner of highest supply current), the former bias of a one-emitter reference Q_REF at 1:20 with R_BREF = 20 R_B in its base and a cascoded 1:4 pmos mirror, and on the cell of commit 369722f (`tests/cases/bias_groups.toml`). The shares add up to 0.97 to 1.02; each variance from 100 samples is good to about ±14 %.

.. list-table::
   :header-rows: 1

   * - Bias and corner
     - Sigma of I_C1, all drawn
     - Shares of the variance
   * - reference, tt
     - 8.39 %
     - Q_REF 0.70, Q1 0.32, pmos mirror 0.005, base compensation (R_B, R_BREF) 0.001, the rest 0.000
   * - reference, ff_bwb_m40
     - 11.89 %
     - Q_REF 0.71, Q1 0.30, pmos mirror 0.004, base compensation 0.000, the rest 0.000
   * - loop, tt
     - 0.91 %
     - comparator sinks 0.52, comparator pair 0.40, divider 0.04, the rest 0.005, R_SEN 0.003, output stage, Q1 and R_B 0.000
   * - loop, ss_bww_m40
     - 1.02 %
     - comparator sinks 0.53, comparator pair 0.40, divider 0.04, the rest 0.007, R_SEN 0.003, output stage, Q1 and R_B 0.000

The kit draws each npn13G2's area with a sigma of 10 % an instance, whatever its emitter count, so the former bias's spread was Q_REF's one instance against Q1's two in the ratio 100 to 50. More emitters in the reference would not have narrowed it, and more reference instances would have left Q1's own 4.5 % or so. The loop compares resistor drops with sg13_lv devices, whose threshold mismatch falls with their area, and its offset is about 0.45 mV in the 49 mV drop. By hand, the pair's threshold mismatch (2.2 mV µm over the root of 80 µm² a device) gives 0.35 mV at its input and the sinks' (3.9 mV µm over the root of 128 µm², referred to the pair's input by the ratio of their transconductances, about 0.45) about 0.22 mV, 0.41 mV in all.

Two other forms were weighed and not taken. A ratio of rppd to rsil or rhigh cancels the res corner in the kit's corner files, but the kit's statistical model draws the three sheets apart (sigma 3.3 %, 4.7 % and 8.3 %), so the ratio would not hold on silicon. Resistors made mostly of heads would cancel it too, only because the kit does not corner the heads.

vcore sits 49 mV under VCC, so R_RB is shorter than in the former bias (63.4 against 69 µm): the trim reference falls from 0.899 to 0.851 V and Q2's emitter by 50 mV at every code. That keeps V_CE2 and the varactor's bias as they were and lowers Q1's V_CE from 1.212 to 1.16 V at tt. The varactor bank's well sits on vcore, so its channel-to-well bias stays zero. In a probe of the former bias with L_M's return held 50 mV under VCC by an ideal source, the well on VCC raised the slope at code 8 by 0.026 dB/GHz at tt against the well on the return.

vcore is the return of L_M and R_M, so its impedance is part of the output network, where the ideal VCC of the benches was before. The sp bench at the 35 corners on working copies of the cell of commit 369722f, with C_CORE changed and the well still on VCC, gave, for C_CORE of 12, 24 and 48 pF, a least S21 at 12 GHz of 8.96, 9.23 and 9.36 dB (ff_bbw_85), a worst S22 of −12.17, −12.60 and −12.79 dB and a least slope of 1.12, 1.02 and 0.95 dB/GHz (ff_bww_85), against 9.39 dB, −12.85 dB and 0.869 dB/GHz with the former bias. The return's reactance lowers the low band more than the high band, so the slope rises. C_CORE takes 24 pF (32 units, about 0.02 mm²). The former bias's ideal VCC return was the more optimistic: C_VCC of 3 pF alone, with the supply's wiring behind it, is a poorer return, and the layout will have to hold vcore's return to C_CORE's.

Slope trim
----------

The varactor bank sets the slope. Its twelve units are sg13_lv pmos devices in inversion, with drain and source on X, gate on Q2's base and n-well on vcore, so their gate sits V_CB2 below their channel. As V_CB2 falls the inversion layer thins, the bank's capacitance at X falls from about 39 fF to 28 fF a unit, L_M's resonance moves up and the slope rises. V_B2 alone, through Q2's own junction, moves the slope by under 0.01 dB/GHz (design review R3). Every MOS device on an RF node carries rfmode = 1, because the kit's default model hides the gate and well resistance (design review T1).

The trim code sets Q2's emitter voltage. An OTA drives Q2's base and holds the tap of the divider R_S1, R_S2 on Q2's emitter at the 0.851 V reference of R_RA and R_RB. The DAC pulls its current from the same tap, so Q2's emitter sits at 0.890 V + R_S1 I_DAC. Q2's collector is at vcore through L_M, 49 mV under VCC and held there by the bias loop, so V_CE2 is vcore less that, set by resistor ratios and the DAC current alone and not by any V_BE. The loop senses Q2 itself, so V_B2 is the emitter voltage plus Q2's V_BE at its own current density, and Q2's base current comes from the OTA's output rather than through a resistor of the DAC (design review T2 and T3). A separate replica of Q2 at the same current density, as heslopecells architecture (Slope trim) places it, would draw 1.16 mA, more than the 1 mA budget of the DAC and its loop (heslopecells architecture, Operating point).

The DAC is the signed-off nmos mirror 2:1:2:4:8 with units of w 4, l 2 µm, cascoded. The chain R_DR, R_DG, R_DC from VCC feeds its input with about 22 µA, so a unit carries about 11 µA, and gives the cascode gate (dvb) and the isolator's gate (dvg). Each output runs through a bit switch, gated by its TRIM bit, to node dq, and the isolator carries the sum to the tap. The isolator holds dq under 0.9 V, so no open switch sees more than 1.32 V between drain and gate. The OTA is an nmos pair with a pmos mirror load and a tail of twenty DAC units. The drain resistors R_DL and R_DD keep the pair's drain to source voltage under the sg13_lv rating, and C_B2 is the loop's dominant pole. After a code step from 7 to 8 at tt, Q2's V_CE rises by 7.5 mV during the bit change and is within 3 mV of its final value 40 ns later (test_code_step_from_7_to_8_settles).

In the equalizer sign-off run of commit 15c7dfd, V_CE2 falls by 32.8 mV a code at tt, from 1.537 V at code 0 to 1.045 V at code 15. By hand, 11 µA through R_S1 is 35 mV, and the OTA's tap drifts down by 30 mV from code 0 to code 15 as its output device nears the triode region, which takes 2.0 mV off each step. Code 0 is the highest V_CE2 and is set from the worst corner: 1.570 V at ss_bww_85, where Q2's base current loads the OTA (design review T3). At code 15 the OTA's output pmos has only V_CB2 across it, least at the ff corners at −40 °C, and the loop still holds V_CE2 within 20 mV of its tt value there.

.. list-table::
   :header-rows: 1

   * - Code
     - V_CE of Q2 at tt
     - Slope at tt
     - Slope at ss_bww_m40
   * - 0
     - 1.537 V
     - 1.216 dB/GHz
     - 0.993 dB/GHz
   * - 1
     - 1.504 V
     - 1.228 dB/GHz
     - 1.035 dB/GHz
   * - 2
     - 1.471 V
     - 1.242 dB/GHz
     - 1.095 dB/GHz
   * - 3
     - 1.438 V
     - 1.261 dB/GHz
     - 1.165 dB/GHz
   * - 4
     - 1.405 V
     - 1.285 dB/GHz
     - 1.222 dB/GHz
   * - 5
     - 1.372 V
     - 1.316 dB/GHz
     - 1.253 dB/GHz
   * - 6
     - 1.339 V
     - 1.358 dB/GHz
     - 1.267 dB/GHz
   * - 7
     - 1.306 V
     - 1.411 dB/GHz
     - 1.274 dB/GHz
   * - 8
     - 1.274 V
     - 1.469 dB/GHz
     - 1.278 dB/GHz
   * - 9
     - 1.241 V
     - 1.523 dB/GHz
     - 1.282 dB/GHz
   * - 10
     - 1.208 V
     - 1.562 dB/GHz
     - 1.285 dB/GHz
   * - 11
     - 1.175 V
     - 1.584 dB/GHz
     - 1.289 dB/GHz
   * - 12
     - 1.142 V
     - 1.597 dB/GHz
     - 1.292 dB/GHz
   * - 13
     - 1.110 V
     - 1.605 dB/GHz
     - 1.296 dB/GHz
   * - 14
     - 1.077 V
     - 1.611 dB/GHz
     - 1.300 dB/GHz
   * - 15
     - 1.045 V
     - 1.615 dB/GHz
     - 1.303 dB/GHz

In the same run the slope rises at every step at every corner. The span runs from 0.310 dB/GHz (ss_bww_m40) to 0.463 dB/GHz (ff_wbb_m40), the smallest step is 0.0033 dB/GHz (ss_bbw_m40, code 10 to 11) and the largest 0.078 dB/GHz (ff_wbb_m40, code 6 to 7). The slope at code 15, which the calibration needs above its target and guard band, is at least 1.242 dB/GHz (ff_bww_85). Over 40 samples at tt (`signoff sim signoff/equalizer.toml trim --corner tt --samples 40` at the same commit) the slope rises at every step, the span runs from 0.346 to 0.478 dB/GHz, the slope at code 15 from 1.565 to 1.735 dB/GHz, and the smallest step is 0.0043 dB/GHz (code 14 to 15). The table gives the trim bench at tt and at ss_bww_m40, the corner of least span, where the MOSlv ss threshold puts the varactor's transition near the top of the window. Its V_CE2 column is Q2's collector less its emitter at the operating point of each code in the soa bench's log of that run at tt. The four least spans are at ss corners at −40 °C, because the varactor's transition moves to a larger V_CB2 there and reaches the top of the window. Past the transition, from code 8 on, each step at those corners is 0.0033 to 0.0044 dB/GHz, so the smallest step may fall on any of them; at tt it is the last, 0.0047 dB/GHz.

Sizing
------

The sizes are those of the sizing study (Sizing study), trial 126 of its run of commit 475ffd5, judged at every corner and written into the `.param` lines. The study started from a hand sizing, whose output network came from the notch form of the output network study (Output network study). The input and the output were sized apart there, because the cascode isolates them. The simulated two-port of the core at all 35 corners was cascaded in Python with the π-models of the inductor sets and the ideal values of the capacitors and resistors, and a Nelder-Mead search in scratch scripts maximised the worst normalised margin of the s11, s21_12g, slope, s22 and mu rows. Against the hand sizing, the study lowered I_C1 from 11.6 to 10.7 mA, raised L_B from 1.24 to 1.44 nH and C_M from 204 to 217 fF, and moved R_M, R_F, L_M and L_F by a few percent. The trim and the varactor bank of twelve units are the hand sizing's. The bias loop took the place of the hand sizing's reference bias after the study, at the accepted point's I_C1 (Bias).

Operating point
---------------

From the op bench at tt, 27 °C, code 8 in the equalizer sign-off run of commit 369722f (`signoff run signoff/equalizer.toml`).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - supply current
     - 11.29 mA
   * - I_C1
     - 10.56 mA (−1.3 % against 10.7 mA)
   * - V_CE of Q1
     - 1.164 V
   * - V_CE of Q2
     - 1.274 V
   * - V_BE of Q1
     - 0.844 V
   * - V_B2
     - 2.042 V
   * - bias node
     - 0.863 V

By hand, the supply current is I_C1 (10.56 mA) and Q1's base current (about 0.02 mA), plus the current of R_S1 into the DAC tap (0.013 mA through R_S2 and 8 × 11 µA at code 8, 0.10 mA in all), which Q2 carries with I_C1, the bias loop's divider (2.5 V / 17.0 kΩ = 0.15 mA), its two comparator sinks (about 0.04 mA) and its pull-down of ten DAC units (0.11 mA), the OTA's tail of twenty DAC units (0.22 mA), the DAC chain (0.02 mA) and the trim reference divider (2.5 V / 48.3 kΩ = 0.05 mA). That is 11.27 mA against the 11.29 mA simulated. The former bias spent 0.67 mA on its reference and mirror, where the loop spends 0.30 mA.

Results
-------

Every row of the specification is judged by `signoff run signoff/equalizer.toml` on the schematic, at the 35 corners (tt at 27 °C, tt at −40 and 85 °C, and every combination of the MOSlv, res, cap and hbt extremes at −40 and 85 °C) and over 40 mismatch samples at tt. The gain, slope, match, noise and supply rows are taken at code 8, and mu, vce and lv_voltage are the worst over codes 0 to 15 (design review S1). Three rows of the project's own hold Q1's bias over 40 samples: I_C1 at tt, and I_C1 and the supply current at ss_bww_m40, the corner of highest supply current with the bias loop (design review N3). The table gives the worst value of each row, where it falls and its margin, in the run of commit 369722f, the sized netlist with the bias loop, and the worst value at 35 corners in the run of commit bf9485e, with the former reference bias. The layout is not drawn, so signoff counts every binding row as open, met on the schematic. The run took 12 minutes 36 seconds on 8 cores, its four fault runs included, with 86.5 core-minutes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst at 35 corners
     - Where
     - Margin
     - Worst over 40 samples
     - Margin
     - Reference bias, worst at 35 corners
   * - s21_12g
     - at least 8 dB
     - 9.184 dB
     - ff_bbw_85
     - 1.184 dB
     - 11.573 dB
     - 3.573 dB
     - 9.394 dB (ff_bbw_85)
   * - slope
     - at least 0.7 dB/GHz
     - 0.981 dB/GHz
     - ff_bww_85
     - 0.281 dB/GHz
     - 1.386 dB/GHz
     - 0.686 dB/GHz
     - 0.869 dB/GHz (ff_bww_85)
   * - s11
     - at most −10 dB
     - −12.33 dB
     - ff_www_85
     - 2.33 dB
     - −14.71 dB
     - 4.71 dB
     - −12.37 dB (ff_www_85)
   * - s22
     - at most −10 dB
     - −12.51 dB
     - ff_bbw_85
     - 2.51 dB
     - −14.25 dB
     - 4.25 dB
     - −12.85 dB (ff_bbw_85)
   * - nf_12g
     - at most 4.5 dB
     - 2.78 dB
     - ss_bww_85
     - 1.72 dB
     - 1.78 dB
     - 2.72 dB
     - 2.76 dB (ff_bww_85)
   * - mu, worst over codes 0 to 15
     - at least 1.001
     - 1.048
     - ff_wbb_85
     - 0.047
     - 1.052
     - 0.051
     - 1.048 (ss_wbw_85)
   * - supply_current
     - at most 16 mA
     - 12.71 mA
     - ss_bww_m40
     - 3.29 mA
     - 11.50 mA
     - 4.50 mA
     - 13.67 mA (ff_bwb_m40)
   * - vce, worst over codes 0 to 15
     - at most 1.6 V
     - 1.570 V
     - ss_bww_85
     - 0.030 V
     -
     -
     - 1.564 V (ss_bww_85)
   * - lv_voltage, worst over codes 0 to 15
     - at most 1.32 V
     - 1.200 V
     - every corner
     - 0.120 V
     -
     -
     - 1.221 V (ss_bww_m40)
   * - trim_span (stretch)
     - at least 0.3 dB/GHz
     - 0.310 dB/GHz
     - ss_bww_m40
     - 0.010 dB/GHz
     -
     -
     - 0.330 dB/GHz (ss_bww_m40)
   * - p1db (stretch), CW, at tt and ss_wbw_m40 only (P1dB)
     - at least −6 dBm
     - −13.1 dBm (tt −12.5 dBm)
     - ss_wbw_m40
     - missed by 7.1 dB
     -
     -
     - −9.65 dBm (ss_wbw_m40)
   * - ic1_error_mc (own)
     - −10 % to +10 %
     -
     -
     -
     - −3.67 % to +0.56 %
     - 6.33 %
     -
   * - supply_current_mc_ss_bww_m40 (own)
     - at most 16 mA
     -
     -
     -
     - 12.94 mA
     - 3.06 mA
     -
   * - ic1_error_mc_ss_bww_m40 (own)
     - −10 % to +10 %
     -
     -
     -
     - +8.51 % to +13.28 %
     - missed by 3.28 %
     -

The p1db row gives the p1db_cw bench in the run of `make p1db-cw` at commit 15c7dfd. The sign-off's short form reads high, −11.79 dBm at its worst (ff_wbw_m40) in the equalizer sign-off run of the same commit (P1dB).

Against the reference bias, the loop costs 0.21 dB of S21 at 12 GHz at its worst corner and 0.20 dB at tt (11.95 against 12.16 dB in the sp bench at commit e54189b), raises the slope at its worst corner by 0.11 dB/GHz, moves NF at 12 GHz by 0.02 dB and S22 by 0.34 dB at their worst corners, and gives 0.96 mA of supply margin at the worst corner. The return of L_M through C_CORE, which lowers the low band more than the high band, accounts for most of the change in S21, slope and S22 (Bias). The slope at code 8 runs from 0.98 to 1.95 dB/GHz over the corners and S21 at 12 GHz from 9.18 to 14.51 dB. μ is least at 0.1 GHz at every corner, from 1.048 to 1.059, where the 1.98 kΩ shunt sets it (design review R1). NF at 12 GHz runs from 1.03 dB (−40 °C) to 2.78 dB (85 °C), referred to 290 K. The largest V_CE is Q2's at code 0 at every corner. The largest sg13_lv voltage is the 1.2 V gate of a bit switch at every corner; the OTA pair's drain to source voltage at code 15, 1.221 V at ss_bww_m40 with the reference bias, fell with Q1's V_CE.

The op bench also prints I_C1 against its 10.7 mA design value. It runs from −11.37 % (ff_www_85) to +11.22 % (ss_bwb_m40) over the corners, from −3.67 % to +0.56 % over 40 samples at tt (σ 0.97 %) and from +8.51 % to +13.28 % over 40 samples at ss_bww_m40, so design review R2 (±10 %) is not met at every corner and its own row at ss_bww_m40 is missed, by the rppd sheet corner that no rppd-referenced bias removes (Bias). With the reference bias it ran from −15.9 % to +16.0 % over the corners and from −16.5 % to +15.2 % (σ 8.3 %) over the samples at tt, and over 40 samples at each of the 35 corners (`signoff sim signoff/equalizer.toml op` at commit e54189b) the supply current reached 16.26 mA at ff_bwb_m40, 4 of 1,400 values over the row.

P1dB
----

The bias loop holds the average core current under drive as well, so Q1 no longer raises its current with the rectified drive as it did on the reference bias, and compresses earlier (design review N4). The loop's time constant is 400 to 2,700 periods of 12 GHz, where the short form below was built for a bias that settles in about 40, so the short form now reads each level part way to its CW state. The p1db_cw bench (`benches/p1db_cw.sp`, `make p1db-cw`) holds one level for 4,000 periods from rest and reads the last four, and the bias-loop rows of the table below are its run at commit 15c7dfd; 400 periods earlier the output differs by at most 0.003 dB at the levels of the table, so the levels there have settled. The 1 dB point is interpolated between the two levels that bracket it.

.. list-table::
   :header-rows: 1

   * - Corner and bias
     - Small-signal gain
     - Compression at −16, −13 and −12 dBm
     - 1 dB point, CW
     - Short form in the sign-off run
   * - tt, bias loop (cell of commit 369722f)
     - 11.92 dB
     - 0.34, 0.84 and 1.15 dB
     - −12.5 dBm
     - −10.94 dBm (run of commit a75fb1b)
   * - ss_wbw_m40, bias loop
     - 11.93 dB
     - 0.44, 1.02 and 1.39 dB
     - −13.1 dBm
     - −11.75 dBm (run of commit a75fb1b)
   * - tt, reference bias (cell of commit e54189b)
     - 12.12 dB
     - 0.29 at −14, 0.54 at −11, 0.77 at −9 and 1.02 dB at −7 dBm
     - −7.1 dBm
     - −7.10 dBm (run of commit 03403d3)

With the reference bias the supply current at tt rose from 11.67 mA to 19.10 mA at −7 dBm in that bench, and with the loop it stays within 11.29 to 11.33 mA at every level of the table. The rest of this section describes the short form as it was built and held to the long sweep on the reference bias; its figures name their runs.


The p1db bench finds the input level at which the gain at 12 GHz and code 8 falls 1 dB below its small-signal value. Its deck drives RFIN from a 50 Ω source in one transient. The simulator stops at the end of each level and the available power steps to the next just after a zero crossing, so that Q1's base bias, which follows the rectified drive through R_B and C_BYP with a time constant of about 40 periods, carries over as in a CW power sweep. The last 4 periods of each level give the output fundamental. After three small-signal levels (−30, −29 and −28 dBm) a search holds whole-dBm levels from −12 dBm (from −9 dBm before commit a75fb1b), at most twelve levels in all with the small-signal ones. A level compressed by 1 dB or more steps down 2 dB, a level reached by a step down climbs 1 dB, and any other level steps up by the law of the last two levels (the logarithm of the compression taken as linear in the level), by at most 4 dB. The search stops when two levels 1 dB apart, each reached from below, bracket the 1 dB point, and the post step interpolates between them. A bracket wider than 1 dB fails the post step. A level holds 100 periods after a 1 dB step, 40 ln n periods more after a jump of n dB, and 180 periods after the small-signal levels.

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

test_short_form_against_the_long_sweep_at_tt runs both forms at tt and held them within 0.1 dB of each other with the reference bias; with the bias loop it is a listed miss (below). A cubic limiter run through the long sweep and the short form gives −7.421 dBm against the closed form's −7.417 dBm, and through the short form from −12 dBm at two other strengths −13.54 dBm (closed form −13.60 dBm, below the search's first level) and −3.52 dBm (−3.51 dBm, 8.5 dB above it), in test_cubic_limiter_through_the_bench. The low case is a listed miss: that cubic compresses the small-signal levels by about 0.02 dB, so the bench reads 0.061 dB high against the closed form, where the test allows 0.03 dB, and a 1 dB point this low sits close enough to the small-signal levels to show it. In the run of commit bf9485e the small-signal gain of the long sweep lay 0.015 to 0.060 dB below S21 at 12 GHz from the sp bench at every corner.

In the sign-off run of commit 03403d3 the search took 2 to 5 levels past the small-signal ones, 312 to 696 periods at a corner and 434 on average, against the long sweep's 1,628. ip1db_dbm is −7.10 dBm at tt and runs from −9.67 dBm (ss_wbw_m40) to −4.59 dBm (ff_bwb_85). At every corner it lies within 0.047 dB of the long sweep of the run of commit aaba367, from 0.047 dB below it (ss_www_85) to 0.010 dB above it. It misses the −6 dBm stretch row at 27 of the 35 corners (30 with the hand sizing of commit bae57ce, whose tt figure was −7.58 dBm). In the sign-off run of commit a75fb1b, with the bias loop and the search from −12 dBm, the search took 2 or 3 levels past the small-signal ones, 401 periods at a corner on average, and ip1db_dbm is −10.94 dBm at tt and runs from −11.79 dBm (ff_wbw_m40) to −8.44 dBm (ff_bwb_85), under the row at every corner. Those figures read a state part way to CW, 1.5 dB above the p1db_cw bench at tt and 1.4 dB above it at ss_wbw_m40 (table above). The gain that the double-tuned input gives at 12 GHz costs compression, as the architecture notes. The sizing study traded part of it through its compression margin at −6 dBm, at a weight of a quarter (Sizing study, Objective). In the long sweep every corner is 1.9 to 3.7 dB compressed at −2 dBm, its top level. The long sweep stopped on 'timestep too small' at 0 and +2 dBm at two ff corners at −40 °C in the hand sizing's runs, so it ends at −2 dBm. The search has no top level below the +10 dBm where its tables end, so a corner whose 1 dB point lay above −2 dBm would take it where the long sweep stopped.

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

The rows above come from the sizing study's trial bench run on each patched point of the sized netlist at all 35 corners (the same post steps as the sign-off benches), and the four fault entries of C_M at a quarter in `signoff/equalizer.toml` (one per row) are caught in the sign-off runs of commit bf9485e and, with the bias loop, of commit 369722f. Both faults raise the slope, as equation (4) of the output network study predicts for C_M, so neither fails the slope row that the architecture names for them. R_M tripled failed s22 at −9.23 dB with ten varactor units (commit 57f1159) and fails no row with twelve, on the hand sizing (commit bae57ce, S22 −10.95 dB) and on the sized netlist alike, so it has no fault entry and is listed under brief:fault:r_m_tripled in `signoff/pending`.

Open items
----------

The layout is not drawn, so every row is met on the schematic only and stays in `signoff/pending`. The P1dB stretch row is missed at every corner with the bias loop (run of commit a75fb1b), which costs 5.4 dB of CW P1dB at tt (design review N4), and the short form of the p1db bench no longer settles at a level. I_C1 runs outside ±10 % of its design value at the res bcs corners and over the samples at ss_bww_m40 (design review R2): the loop holds it at a share of VCC over an rppd resistor, and the kit's rppd sheet corner alone moves it by −8.8 % to +10.9 %. R_M tripled fails no row on the sized netlist (design review R5).
