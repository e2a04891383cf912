Design review
=============

This table follows each finding of the first review of the architecture (Design review of the architecture) to its failing case, the fix taken into the design and the bench that covers it. The first review was made by reading the architecture (heslopecells architecture), by hand calculation and by small ngspice runs of single npn13G2 devices, as its introduction states. Findings R5 and R6 also quote a sampled study of filter (d) networks and one five-HBT transient. The equalizer schematic with its slope trim, and its sp, trim, noise, op, soa and p1db benches, now exist. The equalizer sign-off run of commit bae57ce (`signoff run signoff/equalizer.toml`, 35 corners and 40 samples at tt, on the schematic) covers R1 to R5, R7, S1, S5, T1 to T5, N1 and N2 as each row says, and the run of commit 57f1159 covered the schematic before the trim existed. The sizing study then rewrote the sizes (Sizing study), and the run of commit bf9485e on the sized netlist gives the figures of R2, R3 and R5 below and of the Equalizer document. The other rows quote the hand sizing's run, and the sized run meets each of their rows as well. Figures are in the Equalizer document. The rows still name their pending rows, because the layout is not drawn and every equalizer row stays pending until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 12 26 6 20 18 14

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Part and pending row
   * - R1
     - μ row fails at 0.1 GHz
     - With S21 and S12 near zero, μ ≈ 1/\|S22\|. RFOUT then sees only C_M and the R_F, L_F, C_F branch. With R_F = 70 Ω and C_F = 0.4 pF, 1/\|S22\| − 1 ≈ 100 R_F (ωC_F)² = 4.4e-4, below the 1.001 row.
     - high
     - A shunt rppd of about 2 kΩ from RFOUT to VSS, which costs about 1 Ω of in-band output resistance.
     - The sp bench prints mu_0g1 and s22_0g1_db, μ and \|S22\| at 0.1 GHz, at every corner. In the run of commit bae57ce the least μ of the band, the worst over codes 0 to 15, lies at 0.1 GHz at every corner and runs from 1.048 (ss_wbw_85) to 1.059, with the 1.98 kΩ shunt. The unit test test_mu_at_100_mhz_with_and_without_the_shunt checks the hand bound on the output network study's equalizer, and test_mu_of_a_unilateral_two_port_is_one_over_s22 checks μ = 1/\|S22\| for a two-port with S12 = 0.
     - Covered on the schematic by the equalizer sign-off run of commit bae57ce. Held by equalizer:spec:mu until the layout exists.
   * - R2
     - Q1 bias cannot be built and depends on β
     - An nmos mirror cannot push current into a grounded npn diode, and 1:16 onto Nx = 8 needs half an emitter. β runs from about 220 to 1900, so a 2 kΩ to 4.5 kΩ base feed moves I_C1 from 5.3 mA (wcs, 85 °C) to 8.7 mA (bcs, −40 °C), or draws 17.5 mA at the cold bcs corners if sized at tt.
     - high
     - An Nx = 1 reference at 1:8 with 8 · R_B in its base lead, or an active loop on the core current. The reference is pushed from VCC by a cascoded sg13_lv pmos mirror. The reference at 1:20 was built first; since commit 369722f a loop on the core current holds I_C1 (Equalizer, Bias).
     - The op bench prints ic1_error_pct against the design value and ivcc_ma at every corner and sample. With the reference (run of commit bf9485e) I_C1 ran from −15.9 % to +16.0 % over the corners and −16.5 % to +15.2 % (σ 8.3 %) over the samples at tt, and a 300-sample draw at ff_bwb_m40 (commit 8d42c84) reached 18.14 mA of supply, 10 samples over 16 mA. The mismatch share study put 70 % of the sample variance on the reference's one instance and 30 % on Q1's two, because the kit draws each npn13G2's area with a 10 % sigma whatever its emitter count. With the loop (run of commit 369722f) I_C1 runs from −11.37 % (ff_www_85) to +11.22 % (ss_bwb_m40) over the corners, from −3.67 % to +0.56 % (σ 0.97 %) over 40 samples at tt and from +8.51 % to +13.28 % at ss_bww_m40, the corner of highest supply, where the supply current is at most 12.94 mA. The rppd sheet corner of the sense resistor alone spans −8.8 % to +10.9 %, the floor of any bias referred to an rppd resistor.
     - Equalizer schematic (bias loop on the core current) and op bench, with rows of the project's own for I_C1 over 40 samples at tt and for I_C1 and the supply over 40 samples at ss_bww_m40. Not met: ±10 % at every corner and at ss_bww_m40 is out of reach of an rppd-referenced bias, by about 1.4 % and 3.3 %; held by review:R2 and equalizer:spec:ic1_error_mc_ss_bww_m40, with equalizer:spec:supply_current until the layout exists.
   * - R3
     - Cascode base voltage has no authority over the slope
     - V_B2 from 1.95 V to 2.25 V changes the 12 to 8 GHz gain difference by 0.01 dB (0.002 dB/GHz) at −40, 27 and 85 °C, because C_JC is flat (mc = 0.12) and f_T moves by 1 %. The slope search would read the same at all 16 codes.
     - high
     - The trim acts through an sg13_lv pmos varactor from node X to the bypassed base of Q2, biased by V_CB2, or by steering Q2's current. A span of at least 0.3 dB/GHz that rises monotonically with the code is shown on the schematic before sizing is frozen, and span and monotonicity are margins of the sizing objective.
     - The trim bench (the sp deck at codes 0 to 15, read by the trim post step) at 35 corners in the run of commit bae57ce: the slope rises at every step at every corner, the span is at least 0.349 dB/GHz (ss_bww_m40) and the smallest step 0.0033 dB/GHz (ss_bwb_m40, code 15). `signoff sim signoff/equalizer.toml trim --samples 40` at commit bae57ce gives spans of 0.387 to 0.536 dB/GHz and a smallest step of 0.0041 dB/GHz over 40 samples at tt. test_code_0_slope_against_a_run_with_the_code_forced compares the swept code 0 with a run that holds code 0 from the start.
     - Twelve-unit varactor bank and trim DAC on the schematic. The span, the smallest step and the slope at code 15 are margins of the sizing study's objective (Sizing study, Objective), and on the sized netlist with the bias loop (equalizer sign-off run of commit 15c7dfd) the slope rises at every step at every corner, with a span of at least 0.310 dB/GHz (ss_bww_m40) and a smallest step of 0.0033 dB/GHz (ss_bbw_m40). Closed: no pending row.
   * - R4
     - One series resonator cannot match 8 to 12 GHz
     - Q1 (Nx = 8, 10 mA) shows 55 − j235 Ω at 8 GHz and 45 − j158 Ω at 12 GHz. L_B tuned at 12 GHz gives S11 = −2.4 dB at 8 GHz. Centred at 9.8 GHz it gives −4.9 dB and −4.7 dB at the band edges.
     - high
     - A double-tuned input with series L_B and a shunt L_CH that also carries the bias. The emitter count is chosen for a low input Q.
     - The s11 row of the sp bench on the schematic at 35 corners and 40 samples. In the run of commit bae57ce S11 is at most −12.79 dB (ss_bwb_m40) over the corners and −15.95 dB over the samples, with L_CH 1.37 nH, L_B 1.24 nH, C_IN 437 fF and L_E 93 pH.
     - Covered on the schematic by the equalizer sign-off run of commit bae57ce. Held by equalizer:spec:s11 until the layout exists.
   * - R5
     - Planted faults may not fail the rows the specification names
     - By equation (4) of the reference paper (Active Positive Sloped Equalizer for X-Band SiGe BiCMOS Phased Array Applications), C_M/4 deepens the low-band loss and raises the slope. Over 2,739 sampled filter (d) networks it never took the slope below 0.7 dB/GHz but cut S21 at 12 GHz by a median 12.9 dB. R_F∥3R_M ≤ 75 Ω, so tripling R_M failed S22 in 39 % and the slope in 13 % of them. signoff fails a fault that is not caught, so CI could never pass.
     - high
     - The rows a fault fails are found on the sized netlist before its fault entry is written. A named row that does not fail is listed as a miss with its reason, and the design is never weakened to catch it.
     - Each patch applied to the schematic at 35 corners, with every row run on the patched schematic of commit 5b2677b, whose netlist is that of commit bae57ce. R_M tripled (82.3 Ω to 246.9 Ω) fails no row: S22 is at most −10.95 dB (ss_wwb_m40) and the slope at least 1.25 dB/GHz. On the schematic of commit 57f1159, with ten varactor units, it failed s22. C_M at a quarter fails s21_12g (−0.77 dB at ss_bbw_85), s22 (−4.64 dB at ss_bbw_m40) and their two mismatch rows, with the slope at least 2.20 dB/GHz, as equation (4) predicts. The fault entries c_m_quarter_s21, c_m_quarter_s22, c_m_quarter_s21_mc and c_m_quarter_s22_mc each fail their row in the run of commit bae57ce.
     - Equalizer schematic, sized. On the sized netlist (trial bench at 35 corners on each patched point, sign-off run of commit bf9485e) R_M tripled (79.1 Ω to 237.2 Ω) fails no row, with S22 at most −10.38 dB (ss_wwb_m40) and the slope at least 1.05 dB/GHz, and C_M at a quarter fails s21_12g (−0.61 dB) and s22 (−4.20 dB) at every corner and their mismatch rows, with the slope at least 2.13 dB/GHz. Its four fault entries are caught in that run. The slope is a listed miss for both faults, and R_M tripled a listed miss for every row, held by brief:fault:r_m_tripled. The bypass fault comes with the layout (brief:fault:bypass_open).
   * - R6
     - The detected-ratio comparison is swamped by pedestal, law and temperature
     - With detectors on 2.5 V the emitters must rest at 0.9 V or more to keep V_CE ≤ 1.6 V, outside the input range of the 1.2 V comparator. A fixed divider needs k ≈ 0.99, so each mV of error moves the threshold by 0.08 dB/GHz. The threshold moves to 0.59 dB/GHz at −40 °C, 0.79 dB/GHz at 85 °C and 0.60 dB/GHz for a tone 1 dB high. Pedestal mismatch of about 3.7 mV (σ) is ten codes of offset trim, and a trim with shorted inputs never sees it.
     - high
     - Detectors on VDD12 with emitters at 0.1 V to 0.3 V. A null comparison at unity with the ratio set by the tone levels. The offset is searched with both detectors tracking one tone. A guard band above 0.7 dB/GHz and a 4-step successive approximation.
     - The cal bench at 35 corners, at the nominal tone level and ±1 dB, and over 40 samples. The soa bench of the neighbour in track and hold.
     - Detectors, comparator, slope search and cal bench. Held by review:R6, calibration:spec:\*, brief:cell:detector, brief:cell:comparator and brief:search:slope. Cases S3 and S4 below add to its test.
   * - R7
     - Detector taps are outside the equalizer's benches
     - A tap load of 116 fF (0.2 dB of loss) reflects \|Γ\| = 0.21 at RFOUT, two thirds of the S22 row, while the taps sat in the neighbour cell.
     - medium
     - The taps are placed inside the equalizer cell with at most 27 fF in total (\|ΔΓ\| ≤ 0.05).
     - The sp, noise, op and soa benches load TAP8 and TAP12, each behind its 37.9 fF tap capacitor, with 13.5 fF and 1 MΩ, half of the detector budget, at 35 corners. In the run of commit bae57ce S22 is at most −12.88 dB (ff_bbw_85).
     - Covered on the schematic by the equalizer sign-off run of commit bae57ce. Held by equalizer:spec:s22 until the layout exists, and by brief:cell:detector until the detector inputs replace the half-budget loads.

Second review
-------------

The five cases below come from a second review of the architecture and the specification, made by reading only, with nothing simulated. Each figure was recomputed in one line, and where the result differs from the figure raised, both are given. None of the circuits involved is drawn, so every case holds for the architecture as written and every one is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 16 22 6 16

   * - ID
     - Case
     - Hand check
     - Holds for the architecture
     - Rule in the part's description
     - Status
     - Pending row
   * - S1
     - Voltage rows and stability are checked at trim code 8 only
     - With the emitter of the DAC cascode at about 0.6 V, its V_CE is 2.4 V − 0.6 V = 1.8 V at code 0 and 2.15 V − 0.6 V = 1.55 V at code 8, against the 1.6 V row. A linear DAC from 2.4 V to 1.9 V puts code 8 at 2.4 − 8 · 0.5/15 = 2.13 V (1.53 V), which agrees. Q2 has the same gap at the other end, at 2.5 − 1.9 + 0.95 = 1.55 V at code 15 and 27 °C (0.95 V is the V_BE implied by the planned 1.3 V at code 8). At about −2 mV/K of V_BE that reaches 1.68 V at −40 °C.
     - Yes. The binding rows are measured at code 8 (heslopecells architecture, Slope trim), and the varactor retunes node X at every code, so mu has the same gap.
     - The soa bench reports vce_max_v and lv_max_v, and the sp bench reports mu_min, as the worst over codes 0 to 15 at every corner. The cal bench also checks S21, S11 and S22 at the code the search chose.
     - built, but for the cal bench
     - The soa and sp benches report the worst over codes 0 to 15. In the run of commit bae57ce V_CE is at most 1.569 V (Q2 at code 0, ss_bww_85), the largest sg13_lv voltage 1.236 V (the OTA pair's drain to source at code 15, ss_bww_m40) and μ at least 1.048 (ss_wbw_85). Held by equalizer:spec:vce, equalizer:spec:lv_voltage and equalizer:spec:mu until the layout exists, and by calibration:spec:\* for the cal bench.
   * - S2
     - The extracted netlist has no wire inductance
     - At 0.7 nH/mm, 200 µm adds 0.14 nH to L_M = 0.5 nH, so a 10 GHz resonance moves to 10 GHz · √(0.5/0.64) = 8.8 GHz. L_E = 50 Ω/(2π · 300 GHz) = 26.5 pH, and 50 µm of ground wire adds 0.7 nH/mm · 0.05 mm = 35 pH, which puts the real part of the input near 2π · 300 GHz · 61.5 pH = 116 Ω. The straight-bar formula for a wire 10 µm wide and 2 µm thick gives 0.16 nH for 200 µm (8.7 GHz) and 27 pH for 50 µm, which is lower per length on the short wire but still as large as L_E.
     - Yes. The project's extractor adds wire capacitance and the resistance of the RF nets only (heslopecells architecture, Extraction).
     - The project's extractor adds series inductance from drawn length and width on the RF nets and on the emitter ground return, and one path is checked against a hand calculation.
     - not built yet
     - brief:extraction:own_rc, and equalizer:spec:\* because the rows run on the extracted netlist.
   * - S3
     - No hold time for D8 while the test source changes tone
     - A test source can take about 1 ms to change tone, and a 1 pF hold with 10 pA of leakage droops 10 pA · 1 ms / 1 pF = 10 mV. On 100 mV of RF that is 20 log(100/90) = 0.92 dB, or 0.23 dB/GHz over 4 GHz. With the bipolar detector law (V_T ln I0(A/V_T)) 100 mV of RF gives 60 mV at the hold, and a 10 mV droop is 1.09 dB (0.27 dB/GHz), against about 0.9 dB as raised. The droop lowers V(D8), so PASS is asserted early and the search can settle up to 0.27 dB/GHz below its target.
     - Yes. D8 holds while D12 tracks the second tone, and the architecture gives no time for the change between tones (heslopecells architecture, Calibration neighbour).
     - The port table states the longest tone-change time of the test source, the hold is sized for it, and the cal bench runs that gap with RF off at every corner.
     - not built yet
     - calibration:spec:\*, brief:cell:detector and review:R6.
   * - S4
     - The tone level does not drop out, and the binding calibration rows carry no mismatch
     - At 200 mV peak the detector output follows the amplitude almost 1:1, so 2 mV is 20 log(1.01)/4 = 0.022 dB/GHz (0.023 with the detector law). At 30 mV the law gives 8.1 mV of output and 0.50 mV per mV of amplitude, so 2 mV of offset is 3.8 mV of amplitude, 20 log(33.8/30)/4 = 0.26 dB/GHz, against 0.27 dB/GHz as raised. calibration:spec:calibrated_slope and calibration:spec:slope_converged have no samples, and the only mismatch row, calibration:spec:offset_trimmed, is a stretch row.
     - Yes. The ratio drops out of the detector law only with zero offset, and the architecture states no tone level range (heslopecells architecture, Calibration neighbour).
     - The port table states the RFIN tone level range. The cal bench runs at both ends of it with the trimmed residual forced in each direction, and the guard band is set from the result.
     - not built yet
     - calibration:spec:\*, brief:cell:comparator, brief:search:slope and review:R6.
   * - S5
     - Equalizer benches do not see the detector load on the taps
     - b = 2π · 12 GHz · 27 fF · 50 Ω = 0.102 and \|ΔΓ\| = b/√(4 + b²) = 0.051. At the worst phase 0.316 + 0.051 = 0.367, which is −8.7 dB against the −10 dB row.
     - Yes. The taps sit in the equalizer cell, but the detector transistors and their bias sit beyond TAP8 and TAP12 in the neighbour, so a bench with those ports open sees only the taps' own parasitics (heslopecells architecture, Equalizer).
     - Every equalizer bench connects the biased detector input circuits to TAP8 and TAP12, and their capacitance is counted in the 27 fF budget.
     - built
     - Covered on the schematic by the equalizer sign-off run of commit bae57ce with the half-budget loads. Held by equalizer:spec:s22 and brief:cell:detector.

Found while writing this table
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 16 22 6 16

   * - ID
     - Case
     - Hand check
     - Holds for the architecture
     - Rule in the part's description
     - Status
     - Pending row
   * - S6
     - The 4-bit offset trim cannot cover the detector pedestal mismatch
     - R6 gives a pedestal mismatch of about 3.7 mV (σ) as ten codes of offset trim, so a code is about 0.37 mV. Three sigma is about 11 mV, or 30 codes, while 16 codes reach about ±3 mV about the middle code.
     - Yes. The comparator trim has four bits (heslopecells architecture, Calibration neighbour), and the only row over mismatch samples, calibration:spec:offset_trimmed, is a stretch row.
     - The comparator's trim range and step are sized against the 3σ pedestal and comparator offset over 40 samples, and offset.converged is run over the same samples.
     - still open
     - brief:cell:comparator and calibration:spec:\*.

Trim review
-----------

The slope trim section of the architecture was rewritten after R3, and the design review of the architecture lists five findings on the rewritten section. The table names the bench and the run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 22 34

   * - ID
     - Finding
     - Failing case
     - Fix in the design
     - Test or run
   * - T1
     - The pmos varactor's authority exists only in the kit's non-RF model
     - In accumulation, rfmode = 1 gives 78.7 to 72.0 fF at Q 2.4 where the default model gives 206 to 293 fF, and the trim runs backwards.
     - Every MOS device on an RF node carries rfmode = 1. The varactor is an sg13_lv pmos in inversion, drain and source on X, gate on Q2's bypassed base, well on VCC.
     - test_ac_against_sp checks C and Q of one unit at 12 GHz and V_GS = −0.4 V from ac against Y11 from sp (32.32 fF, Q 7.56 at tt by both, `python -m heslopecells.sim.varactor` at commit 0e805ee). Both come from ngspice's one small-signal model, so the test checks the extraction of Y, not the model. test_unit_against_the_architecture_probe checks 27.85 fF (Q 8.37) and 39.04 fF (Q 7.30) at 0 and −0.7 V, in the same runs, against the architecture's 27.8 fF and 39.0 fF, with Q from 7 to 9. The trim bench runs the bank on the RF model at 35 corners in the run of commit bae57ce.
   * - T2
     - A V_BE-referenced DAC current moves the window the wrong way
     - Set at 27 °C, the top of the window reaches Q2's V_CE of 1.71 V at −40 °C.
     - The DAC sets Q2's emitter voltage by resistor ratios and its current, and the loop senses Q2 itself, so V_CE2 does not depend on a V_BE.
     - The soa bench over codes 0 to 15 at every corner in the run of commit bae57ce: V_CE of Q2 at code 0 is 1.538 V at tt and at most 1.569 V over the 17 corners at 85 °C and the 17 at −40 °C.
   * - T3
     - The margin at the extreme code is smaller than the corner terms
     - Q2's V_BE, its base current through the DAC resistor and the reference add 44 mV at ss_www_85.
     - The extreme code is set from the worst corner, and Q2's base current comes from the OTA's output, not through the DAC's resistors.
     - vce row in the run of commit bae57ce: 1.569 V at ss_bww_85, code 0, where Q2's base current is 50 µA, against 1.538 V at tt. 31 mV of margin remains.
   * - T4
     - No window limited by V_CB2 gives 0.3 dB/GHz at −40 °C
     - The top of V_CB2 at −40 °C is 0.63 to 0.67 V, which cut the accumulation varactor's change to about 0.2 dB/GHz.
     - The inversion-mode varactor has its steep part inside the window at every temperature, and the bank has twelve units.
     - The trim bench at the 17 corners at −40 °C in the run of commit bae57ce: the span is at least 0.349 dB/GHz (ss_bww_m40).
   * - T5
     - The kit's svaricap cannot be simulated hot
     - Every AC analysis of sg13_hv_svaricap returns NaN above about 52 °C.
     - The svaricap is not used.
     - The trim bench at the 17 corners at 85 °C in the run of commit bae57ce: the span is at least 0.384 dB/GHz (ss_bww_85), every figure finite.

Findings of the probes
----------------------

Two findings came from the probes of the fixes on a tt test schematic (Design review of the architecture, Findings of the probes). N3 came from a 300-sample draw of the op bench on the sized schematic (Design review of the architecture, N3), and N4 from the bias loop that repairs it.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 22 30

   * - ID
     - Finding
     - Failing case
     - Fix in the design
     - Test or run
   * - N1
     - The noise figure is referred to the wrong temperature
     - ngspice refers the source's noise to the circuit temperature, so a 3 dB resistive pad reads 3.00 dB at −40, 27 and 85 °C, where the standard figure at 85 °C is 3.49 dB.
     - The noise post step reports F = 1 + (F_ngspice − 1) · T / 290 K.
     - test_nf_of_a_resistive_pad runs a pad through ngspice's noise analysis and the post step at 85 °C and −40 °C. The noise bench in the run of commit bae57ce reports nf_12g_db referred to 290 K at 35 corners and 40 samples.
   * - N2
     - A resistive input match leaves no noise margin when hot
     - A 65 Ω resistor in series with L_CH gave NF at 12 GHz of 4.94 dB at hbt wcs and 85 °C, against the 4.5 dB row.
     - A lossless double-tuned match with L_CH on the source side of L_B.
     - In the run of commit bae57ce NF at 12 GHz is at most 2.63 dB (ff_bww_85, an 85 °C corner) over the 35 corners and 1.70 dB over the 40 samples. Held by equalizer:spec:nf_12g until the layout exists.

   * - N3
     - The supply row fails under mismatch at the cold fast corner
     - The specification samples mismatch at tt only. A 300-sample draw of the op bench on the sized schematic at ff_bwb_m40 (commit 8d42c84) gave a supply current of 10.91 to 18.14 mA, 10 samples over 16 mA, and I_C1 from −9.7 % to +57.9 % of its design value, where tt stayed under 14.7 mA.
     - A loop on the core current in place of the one-emitter reference (Equalizer, Bias), and rows of the project's own for I_C1 over 40 samples at tt and for I_C1 and the supply over 40 samples at ss_bww_m40, the corner of highest supply current with the loop.
     - In the run of commit 369722f the supply current is at most 12.71 mA over the corners and 12.94 mA over 40 samples at ss_bww_m40, and I_C1 runs from −3.67 % to +0.56 % over 40 samples at tt. I_C1 at ss_bww_m40 runs from +8.51 % to +13.28 %, a listed miss held by equalizer:spec:ic1_error_mc_ss_bww_m40 (design review R2).
   * - N4
     - The bias loop takes Q1's self-bias away under drive
     - A loop that holds the average core current holds it under drive as well, where the former reference held Q1's base voltage and let the rectified drive raise the current. The p1db_cw bench, one level held 4,000 periods, at tt: with the reference bias (cell of commit e54189b) the supply current rises from 11.67 to 19.10 mA at −7 dBm and the 1 dB point is at −7.1 dBm; with the loop (cell of commit 369722f) the supply stays at 11.3 to 11.7 mA and the 1 dB point falls to −12.5 dBm; at ss_wbw_m40, the corner of least P1dB, it falls from −9.65 to −13.1 dBm. The p1db bench's short form assumed a bias that settles in about 40 periods, where the loop's time constant is 400 to 2,700 periods, so its figure now reads a state part way to the CW one.
     - Not fixed. A bias that keeps the loop's accuracy and gives the drive's rectification back, such as an adaptive term from an envelope detector in the loop's reference or a correction loop of low gain around a voltage reference, is not built. P1dB is a stretch row and was missed before, by up to 3.65 dB.
     - The p1db_cw bench (`make p1db-cw`) at tt and ss_wbw_m40 in the Equalizer document (P1dB). test_short_form_against_the_long_sweep_at_tt is a listed miss since commit 369722f.

Layout and extraction review
----------------------------

A review of the layout and extraction steps of the architecture, made before any block is drawn, raised five cases (Design review of the architecture, layout and extraction findings). The figures below are the review's. Only L3 is closed. The others name the part that will cover them, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 12 26 6 20 18 14

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Part and pending row
   * - L1
     - The extracted netlist cannot carry wire inductance or coupling
     - signoff refuses any element of an extracted netlist that is not a kit device, a resistor or a capacitor, so a series L in each RF section fails the pex item and no spec row runs. ngspice also stops on a K line inside a subcircuit that names an inductor of a deeper instance ("coupling to non-existent inductor").
     - high
     - The signed-off netlist holds R and C only. The inductance of a wire section that meets an inductor is folded into that inductor2 instance through an added series inductance parameter of the model, and the emitter return into L_E's. Coupling and the wire inductance that cannot be folded are kept in a study netlist of the project, with K lines at the deck's top level, and the binding rows run on it at their worst corners as a second simulation.
     - `signoff run signoff/equalizer.toml --only pex` on the folded netlist, and the study netlist against the signed-off one at the worst corners.
     - The own extractor and the equalizer's extraction, not built yet. Held by brief:extraction:own_rc and equalizer:spec:\*.
   * - L2
     - The spiral's capacitance can be missing or counted twice
     - The kit's LVS deck drops TopMetal2 under the inductor marker, while Magic extracts the spiral as wire (about 44 fF for a one-turn set of L_B's size). An extractor that also counts the spiral as wiring beside the π-model's oxide branch adds about 53 fF to n1, 22 fF to b1 and 28 fF to X, against a budget of 15 fF a node.
     - medium
     - Metal under the inductor marker is not wiring. The π-model's oxide and substrate branch is written beside the device as R and C, with the device's own branch off, as the inductor primitive's extraction (`heslopecells/extract/inductor.py`) already writes it for the inductor cells of the primitives sign-off.
     - A table of each net's capacitance against Magic's in the extraction document.
     - The own extractor, not built yet. Held by brief:extraction:own_rc.
   * - L3
     - CI cannot finish in 60 minutes
     - A clean clone of the sized schematic on 8 cores passed its unit tests in 412 s, the equalizer spec in 1,555 s and its faults in 240 s. The p1db bench alone took about 165 core-minutes (35 corners of a 1,628-period transient at 64 points a period), more than the 120 core-minutes that 60 minutes on a 2-core machine give for everything, before the layout, the extraction and the calibration neighbour add to it.
     - high
     - CI time is counted in core-minutes, by bench, from the sign-off's run folders (`python -m heslopecells.runtime`). The p1db bench reads the 1 dB point from the small-signal levels and a pair of levels 1 dB apart that a search in one transient finds at each corner (Equalizer, P1dB). The trim bench simulates 8, 10 and 12 GHz only, the sp bench lost an operating point per code that nothing read, the unit tests that simulate the whole equalizer run one corner or share one run, and `make test` runs the unit tests beside the sign-off. A block's benches are measured the same way before it is added.
     - `taskset -c 0,1 bash .ci/run` on a clean clone of commit 03403d3 with an empty HOME ended green in 53 minutes, with 102 core-minutes of user and system time against 215 before. The core-minutes of each bench are in the README (Sign-off, CI time).
     - Closed by that run.
   * - L4
     - The bypass-open fault cannot be caught as planned
     - A patch that opens C_B2 in the layout generator alone leaves an extraction that no longer matches the schematic, so signoff refuses it, spec:mu ends in error and the fault is not counted as caught.
     - high
     - One patch opens the bypass in the generator and in the schematic, so that the extraction still matches and μ is simulated. A miss is listed under signoff's own key for the fault.
     - The fault entry run at 35 corners on the patched extraction.
     - The equalizer layout and its extraction, not built yet. Held by brief:fault:bypass_open.
   * - L5
     - Wire inductance over the VSS plane is about twice too high
     - 200 µm of 10 µm TopMetal2 from X to L_M has a partial self-inductance of 158 pH, but a loop inductance of about 80 pH over the Metal1 and Metal2 plane about 9 µm below. With L_M near 0.41 nH the first puts the resonance at 8.5 GHz, where it sits near 9.15 GHz. A test against the same bar formula cannot catch it.
     - medium
     - A section's inductance is its loop inductance with the plane as its return, and one drawn path is compared with a microstrip closed form.
     - A unit test of one path against the closed form, tight enough to catch a factor of 2.
     - The own extractor, not built yet, whose issue still names the partial self-inductance of a bar and Grover's formula. Held by brief:extraction:own_rc.
