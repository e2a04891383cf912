Sizing study
============

The equalizer's sizes are found by an Optuna study (`heslopecells/sizing/`), a seeded TPE search with a fixed number of trials that simulates every trial in batch ngspice. The study starts from the netlist's own sizes, searches the ranges below, scores each trial by its worst normalised margin at five corners, judges its best trials again at all 35 corners of the specification, and writes the accepted point back into the `.param` lines of `cells/equalizer.spice` under a line that names the command. `make sizing` runs it and redraws the convergence plot.

Search space
------------

.. list-table::
   :header-rows: 1

   * - Variable
     - Range
     - Drawn as
   * - q1_nx
     - 9 to 10 emitters
     - each of Q1's two npn13G2 devices, 0.07 x 0.9 µm emitters
   * - q2_nx
     - 8 to 10 emitters
     - Q2
   * - ic1_ma
     - 10.5 to 12.5 mA in 0.1 mA steps
     - Q1's design collector current, set by the bias loop
   * - r_f
     - 20 to 32 Ω, log scale
     - parallel rppd segments w 4 µm, at least two, as many as the kit's least length needs
   * - r_m
     - 68 to 100 Ω, log scale
     - two parallel rppd segments w 2 µm
   * - c_m
     - 170 to 245 fF, log scale
     - two square cap_cmim units
   * - c_f
     - 550 to 800 fF, log scale
     - two square cap_cmim units
   * - L_CH, L_B, L_M, L_F
     - turns and width, and a fraction u from 0 to 1
     - an inductor2 set with s 2.1 µm and d a whole µm

Each inductor's turns and width are one categorical variable, a family such as 2 turns of 6 µm. A family is offered only where the kit's PCell draws it inside the inductor's window of low-frequency inductance, from the kit's least d (below which the PCell silently raises d off grid) up to the d at which the set's self-resonance falls to 20 GHz or d reaches 300 µm. The fraction u places the inductance on a log scale across what the family draws inside the window, and d is the whole µm that gives the inductance nearest to it.

.. list-table::
   :header-rows: 1

   * - Inductor
     - Window (nH, Greenhouse)
     - Families offered (turns x width in µm)
     - Hand set
   * - L_CH
     - 1.05 to 1.45
     - 2 x 4, 2 x 6, 2 x 8, 3 x 4 (from 1.25 nH)
     - 2 x 6, d 140 µm, 1.25 nH
   * - L_B
     - 0.95 to 1.35
     - 2 x 4, 2 x 6, 2 x 8, 3 x 4 (from 1.25 nH)
     - 2 x 6, d 130 µm, 1.14 nH
   * - L_M
     - 0.26 to 0.38
     - 1 x 4, 1 x 6, 1 x 8, 2 x 4 (from 0.34 nH)
     - 1 x 6, d 124 µm, 0.32 nH
   * - L_F
     - 0.95 to 1.35
     - 2 x 4, 2 x 6, 2 x 8, 3 x 4 (from 1.25 nH)
     - 2 x 6, d 130 µm, 1.14 nH

The turns offered are 2 and 3 for L_CH, L_B and L_F and 1 and 2 for L_M, at widths of 4, 6 and 8 µm. 3 turns of 6 or 8 µm draw nothing inside the windows.

The other sizes follow from the point by these rules.

* C_IN resonates with L_CH (its model's inductance at 10 GHz) at 6.50 GHz, as in the hand sizing.
* The bias loop holds the core current's drop on R_SEN (4.62 Ω) at R_T1's share of VCC. R_T1 gives 43.90 mV at an I_C1 of 10.7 mA, the drop that centres I_C1's corner spread there (Equalizer, Bias), and its drop follows I_C1 by R_SEN, 4.62 mV a milliampere, over R_T2 (16.7 kΩ). R_SEN, R_T2 and the loop's other elements keep their hand sizes. Until commit 369722f, Q_REF kept one emitter at I_C1 / (2 q1_nx) with R_BREF = 2 q1_nx R_B, and R_CAS, R_REF and R_DROP of the pmos mirror scaled with its current; the study's run of commit 475ffd5 used those rules.
* Resistor lengths and capacitor sides are rounded to 0.01 µm. A size under the kit's least rppd length or cmim side fails the trial's rules.

Trials
------

A trial runs one deck per corner, `benches/trial.sp` under the corner's model and temperature lines, which loads the models once and runs every analysis in one `.control` block. At code 8 it takes the operating point with the supply current and a `.noise` run. At each code from 0 to 15 it takes an operating point, prints the voltage of every net of every npn13G2 and sg13_lv device, and writes the `.sp` two-port from 0.1 to 40 GHz. It ends with a 104-period transient at 12 GHz and code 8 at the p1db row's input level, −6 dBm, whose last four periods give the output power. Each run has its own folder and one thread, and the study's process pool runs seven at a time.

The figures come from the benches' own post-step code: `sparameters.code_results` for the gain, slope and match at code 8 and μ over every code, `trim.table_figures` for the span and steps, `noise.noise_figure_db` for NF referred to 290 K, and `soa.worst_over_codes` for vce and lv_voltage. The port's own 50 Ω is noiseless in `.noise`, so the study adds the source's 4kT·50 Ω to the input-referred density before the noise post step. The compression at −6 dBm is S21 at 12 GHz less the transient's gain there. It stands in for the p1db row, because a full power sweep takes two to three minutes a corner.

A trial whose rules fail (a size the kit cannot draw) or whose run fails at any corner is pruned, with the reason kept in the trial's record (`build/sizing/trials.jsonl`). It is never scored.

Objective
---------

Every margin is normalised by a scale that stands for a comfortable margin of its row, positive where the row is met.

.. list-table::
   :header-rows: 1

   * - Margin
     - Limit
     - Scale
   * - s21_12g
     - at least 8 dB
     - 2 dB
   * - slope
     - at least 0.7 dB/GHz
     - 0.2 dB/GHz
   * - s11, s22
     - at most −10 dB
     - 3 dB
   * - nf_12g
     - at most 4.5 dB
     - 1 dB
   * - mu
     - at least 1.001
     - 0.05
   * - supply_current
     - at most 16 mA
     - 2 mA
   * - vce, lv_voltage
     - at most 1.6 V and 1.32 V
     - 0.05 V
   * - slope at code 15
     - at least 0.9 dB/GHz
     - 0.2 dB/GHz
   * - smallest trim step
     - more than 0
     - 0.005 dB/GHz
   * - trim_span (stretch)
     - at least 0.3 dB/GHz
     - 0.1 dB/GHz
   * - compression at −6 dBm (stretch, for p1db)
     - at most 1 dB
     - 1 dB

The limits are read from the specification, except the two calibration margins. The calibration converges where the slope at code 15 passes the target with its guard band (heslopecells architecture, Slope trim). The guard band is not set yet, because the cal bench that sets it is not built, so the study holds 0.2 dB/GHz above the 0.7 dB/GHz target. That covers 2 mV of residual offset at 200 mV of tone (0.02 dB/GHz) but not at 30 mV (0.26 dB/GHz, design review S4). The smallest step keeps the trim monotonic, which the successive approximation needs.

The score of a trial is the least binding margin over the rows and corners, plus 0.25 times the least stretch margin where that is negative, plus 0.05 times the mean of the binding margins (each capped at 1). The stretch term trades gain above the S21 row for compression, because a tt probe with 18 dB of gain compressed at about −10.5 dBm (heslopecells architecture, Sizing), but earns nothing once the stretch rows are met. The last term separates trials whose least margin is set by the same row, such as vce, which the trim window sets and the study does not search.

The study runs at tt and at four extreme corners, chosen from the worst figures of the equalizer sign-off run of commit bae57ce: ss_bww_85 (vce, at code 0), ss_bwb_m40 (s11 and the smallest trim step), ff_bbw_85 (s21_12g and s22) and ff_bww_85 (slope, nf_12g and the slope at code 15). The best four trials and the start are then judged again at all 35 corners, and the best of them by that score is the accepted point.

Results
-------

The accepted point, trial 126, lowers I_C1 from 11.6 to 10.7 mA, raises L_B from 1.24 to 1.44 nH (d 130 to 145 µm) and C_M from 204 to 217 fF, and moves R_M (82.3 to 79.1 Ω), R_F (25.0 to 21.8 Ω, now three segments), L_M (d 124 to 123 µm) and L_F (d 130 to 132 µm). It keeps both emitter counts at ten. The three new inductor sets are drawn and checked in the primitives sign-off. The Q rows of the two two-turn sets, with the d 140 set's, are unmet in its run of commit 59347b0 and stand in `signoff/pending` (Primitives, Inductor).

The table gives the worst figure of each row at the 35 corners before (the hand sizing, equalizer sign-off run of commit bae57ce) and after (the sized netlist, equalizer sign-off run of commit bf9485e), the worst figure of the same point with the bias loop in place of the reference bias (equalizer sign-off run of commit 369722f; the p1db figure from the run of commit a75fb1b), and the normalised margins of the objective at the 35 corners from the judging stage of the study's run. The p1db margin is that of the compression at −6 dBm.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Hand sizing, worst at 35 corners
     - Sized, worst at 35 corners
     - Sized, bias loop, worst at 35 corners
     - Margin before
     - Margin after
   * - s21_12g
     - at least 8 dB
     - 9.46 dB (ff_bbw_85)
     - 9.39 dB (ff_bbw_85)
     - 9.18 dB (ff_bbw_85)
     - +0.729
     - +0.697
   * - slope
     - at least 0.7 dB/GHz
     - 1.038 dB/GHz (ff_bww_85)
     - 0.869 dB/GHz (ff_bww_85)
     - 0.981 dB/GHz (ff_bww_85)
     - +1.693
     - +0.843
   * - s11
     - at most −10 dB
     - −12.79 dB (ss_bwb_m40)
     - −12.37 dB (ff_www_85)
     - −12.33 dB (ff_www_85)
     - +0.936
     - +0.790
   * - s22
     - at most −10 dB
     - −12.88 dB (ff_bbw_85)
     - −12.85 dB (ff_bbw_85)
     - −12.51 dB (ff_bbw_85)
     - +0.961
     - +0.951
   * - nf_12g
     - at most 4.5 dB
     - 2.63 dB (ff_bww_85)
     - 2.76 dB (ff_bww_85)
     - 2.78 dB (ss_bww_85)
     - +1.874
     - +1.736
   * - mu
     - at least 1.001
     - 1.048 (ss_wbw_85)
     - 1.048 (ss_wbw_85)
     - 1.048 (ff_wbb_85)
     - +0.937
     - +0.936
   * - supply_current
     - at most 16 mA
     - 14.67 mA (ff_bwb_m40)
     - 13.67 mA (ff_bwb_m40)
     - 12.71 mA (ss_bww_m40)
     - +0.660
     - +1.167
   * - vce
     - at most 1.6 V
     - 1.569 V (ss_bww_85)
     - 1.564 V (ss_bww_85)
     - 1.570 V (ss_bww_85)
     - +0.624
     - +0.714
   * - lv_voltage
     - at most 1.32 V
     - 1.236 V (ss_bww_m40)
     - 1.221 V (ss_bww_m40)
     - 1.200 V (every corner)
     - +1.681
     - +1.974
   * - slope at code 15
     - at least 0.9 dB/GHz
     - 1.332 dB/GHz (ff_bww_85)
     - 1.142 dB/GHz (ff_bww_85)
     - 1.242 dB/GHz (ff_bww_85)
     - +2.160
     - +1.209
   * - smallest trim step
     - more than 0
     - 0.0033 dB/GHz (ss_bwb_m40)
     - 0.0034 dB/GHz (ss_bwb_m40)
     - 0.0033 dB/GHz (ss_bbw_m40)
     - +0.662
     - +0.681
   * - trim_span (stretch)
     - at least 0.3 dB/GHz
     - 0.349 dB/GHz (ss_bww_m40)
     - 0.330 dB/GHz (ss_bww_m40)
     - 0.310 dB/GHz (ss_bww_m40)
     - +0.488
     - +0.304
   * - p1db (stretch)
     - at least −6 dBm
     - −9.73 dBm (ss_wbw_m40)
     - −9.65 dBm (ss_wbw_m40)
     - −11.79 dBm (ff_wbw_m40), short form; −13.1 dBm CW at ss_wbw_m40
     - −0.862
     - −0.642

The worst binding margin rose from 0.624 (vce at ss_bww_85) to 0.681 (the smallest trim step at ss_bwb_m40), and the score at the 35 corners from 0.452 to 0.564. The study bought supply current, vce, lv_voltage and compression with slope, whose worst corner fell from 1.038 to 0.869 dB/GHz but stays 0.17 dB/GHz above its row, and with trim span, which stays above its stretch row at every corner. s21_12g, s11 and nf_12g lost a little at their worst corners. The P1dB stretch row is still missed at 27 corners, by up to 3.65 dB. Every binding row is met on the schematic at the 35 corners and over the 40 samples, and C_M at a quarter fails s21_12g, s22 and their mismatch rows, as on the hand sizing (Equalizer, Planted faults).

With the bias loop in place of the reference bias (run of commit 369722f), the accepted point, judged again at the 35 corners and over the 40 samples, meets every binding row. S21 at 12 GHz loses 0.21 dB at its worst corner and the slope gains 0.11 dB/GHz there, through L_M's return by C_CORE (Equalizer, Bias), and the trim span falls to 0.310 dB/GHz, 0.010 dB/GHz above its stretch row. The study's compression margin came from a 104-period transient at −6 dBm, which the loop's time constant of 400 to 2,700 periods no longer lets settle, so a new run of the study would not see the loop's cost in compression (design review N4).

Runs
----

The accepted point comes from the run of commit 475ffd5 (`python -m heslopecells.sizing.study --accept 4`, 140 trials at seed 11, the first ten random, seven ngspice runs at a time on 8 cores, 35 minutes for the trials and 8 minutes for the judging at every corner). No trial failed or was pruned. The best score at the study's corners rose from 0.523 (trial 0, the hand sizing) to 0.621 (trial 126). Judged at all 35 corners, trial 126 scored 0.564, trials 111, 118 and 135 scored 0.547, 0.545 and 0.535, and the hand sizing 0.452, so trial 126 was written into the netlist.

.. figure:: sizing.png

   Score of each trial and the best so far (left), and the worst margin of each row at the study's corners for the start and the best trial (right), from the run of commit 475ffd5.

Three earlier runs were stopped or not taken, and their lessons are in the settings above.

.. list-table::
   :header-rows: 1

   * - Commit
     - Change
     - Outcome
   * - 3692325
     - ranges several times wider (q1_nx from 6, R_M 50 to 250 Ω, C_F 300 to 1200 fF and so on), 20 random trials
     - stopped after 35 trials, none of whose 34 other points met every row at the study's corners
   * - 8778757
     - ranges about half as wide, 10 random trials
     - stopped after 14 trials, with the same outcome for all 13 other points
   * - 48495e4
     - the ranges above, with ff_bwb_m40 (supply current) in place of ff_bww_85
     - 160 trials, best score 0.603 at the study's corners, but at all 35 corners the four best trials scored 0.394 to −0.119 against 0.452 for the hand sizing, because their slope fell at ff_www_85 (margin 0.08 to 0.58 against 1.69), a corner the study did not run, so the corner of least slope took the place of ff_bwb_m40

Benchmark
---------

`make bench-sizing` (`heslopecells/sizing/bench.py`) runs the same trials, the netlist's point and three points of a seeded random sampler, at the study's five corners in two ways side by side: the one-run deck of the study, and the same deck split into 35 runs a corner (the op and noise at code 8, an op and an sp at each code, and the transient), each of which loads the models again. Both use seven workers, and both read their figures through the same post steps, which must agree to 1e-6 or the command fails. In the run of commit 966e38a on 8 cores the one-run deck took 60.8 s for 20 ngspice runs (3.95 trials a minute) and the split decks 96.8 s for 700 runs (2.48 trials a minute), a ratio of 1.59, with every figure equal. A run that only starts ngspice and loads the models took 0.30 s here, and one that also solves the operating point 0.56 s. The split decks make 34 more runs a corner, 10 to 19 s of work, which over 20 corner runs on seven workers accounts for the 36 s between the modes.

The unit tests run a short form of the study, three trials at tt with the seed fixed and two workers, twice, and require the same points and the same best trial (test_short_study_finds_the_same_best_trial_twice).

Not searched
------------

The study leaves these sizes as the hand sizing set them.

* The trim: the varactor bank's unit count and size, the reference and sense dividers that set the window of V_CE2, the DAC's unit current and the OTA. The vce margin at code 0 and the smallest trim step at the top codes are set there, so they bound the score wherever the searched sizes leave the other rows above them.
* L_E (one turn of 6 µm, d 40 µm), the bias and supply bypass capacitors, C_B2, R_B, R_SH and the detector taps.
* The bias loop's elements but R_T1: R_SEN, C_CORE, R_T2, the comparator, C_C and the output stage.
* The spacing s of every inductor (2.1 µm, the kit's least).
* The mismatch samples and the other 30 corners, which only the judging of the best trials and the sign-off see.
* Input P1dB itself. The compression at −6 dBm stands in for it at the study's corners.
