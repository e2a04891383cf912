# heslopecells

heslopecells is a Python library of IHP SG13G2 layout primitives and the blocks built from them. Every primitive is a function of its sizes that returns a klayout.db cell drawn from the kit's SG13_dev PCells and the project's own wiring, with its ports labelled on metal in the top cell, and that writes the matching SPICE schematic from the same sizes. Its first block is an X-band (8 to 12 GHz) positive-slope gain equalizer, whose calibration neighbour, still to come, sets its slope trim.

## Primitives

| Primitive | Module | Contents | Ports |
|---|---|---|---|
| substrate_ring | `heslopecells/primitives/guard_ring.py` | closed ptap ring (Activ, pSD, Cont, Metal1) around a given box | VSS |
| rppd_array | `heslopecells/primitives/rppd_array.py` | n rppd segments in series or parallel, a dummy segment at each end tied to VSS at one head, in a substrate ring | PLUS, MINUS, VSS |
| hbt_pair | `heslopecells/primitives/hbt_pair.py` | common-centroid npn13G2 pair (A B B A, Nx emitters each), a dummy at each end with every terminal on VSS, in a substrate ring | CA, CB, BA, BB, E, VSS |
| well_ring | `heslopecells/primitives/guard_ring.py` | closed ntap ring (Activ, Cont, Metal1) in an NWell that covers it and the box inside | VDD or a named net |
| nmos_mirror, pmos_mirror | `heslopecells/primitives/mos_mirror.py` | sg13_lv unit devices in one row, common-centroid or interdigitated by ratio, a dummy at each end of every row, an optional cascode row; nmos in a substrate ring, pmos in a well ring inside a substrate ring | IN, OUT1 ... OUTk, VB (cascode), VSS, VDD (pmos) |
| cmim_array | `heslopecells/primitives/cmim_array.py` | cap_cmim units in rows and columns inside a ring of dummy units, one capacitor or two interleaved ones on a common bottom plate, in a substrate ring | PLUS or PLUSA and PLUSB, MINUS, VSS |
| inductor | `heslopecells/primitives/inductor.py` | the kit's inductor2 (octagonal TopMetal2 spiral, TopMetal1 leads and underpass) with its pins labelled, in a substrate ring; simulated with the project's own model, `models/inductor2.spice` | LA, LB, VSS |

The rings hold no device, so they are signed off inside the other primitives. The sizes that are signed off are listed in the catalogue, `heslopecells/primitives/catalogue.py`, which the build and the benches' post steps both read.

## Equalizer

The equalizer's schematic is `cells/equalizer.spice`, a flat subcircuit of kit devices at sizes the primitives draw, with its sizes as `.param` lines at the top. Its design, elements, operating point and results are in the Equalizer document. `python -m heslopecells.drawable cells/equalizer.spice` checks that every element is a kit device at a drawable size and that no ideal element is left.

| Bench | Deck | Post step or command | Figures |
|---|---|---|---|
| sp | `benches/sp.sp` | `heslopecells/sim/sparameters.py` | s21_12g_db, slope_db_per_ghz, s11_max_db, s22_max_db, mu and \|S22\| at 0.1 GHz, all at code 8, and mu_min, the least over codes 0 to 15 |
| trim | `benches/trim.sp` | `heslopecells/sim/trim.py` | slope at each code 0 to 15, slope_span_db_per_ghz and the smallest and largest step |
| noise | `benches/noise.sp` | `heslopecells/sim/noise.py` | nf_8g_db, nf_10g_db, nf_12g_db at code 8, referred to 290 K |
| op | `benches/op.sp` | | ivcc_ma, ic1_ma, ic1_error_pct and the operating point at code 8 |
| p1db | `benches/p1db.sp` | `heslopecells/sim/p1db.py` | ip1db_dbm, gain_ss_db and op1db_dbm at 12 GHz and code 8, from three small-signal levels and the two levels 1 dB apart that a search in one transient finds either side of the 1 dB point |
| soa | | `heslopecells/sim/soa.py` | vce_max_v and lv_max_v over every device the netlist holds, the worst over codes 0 to 15 |

The sp deck steps TRIM[3:0] through the 16 codes with `alter` and writes one Touchstone file a code, from 0.1 to 40 GHz, for the sp post step. The trim deck does the same at 8, 10 and 12 GHz only. The p1db bench's long sweep, every level from −16 to −2 dBm, is `benches/p1db_long.sp`, run at every corner by `make p1db-long` (`benches/p1db_long.toml`) outside CI. The bias loop settles over 400 to 2,700 periods, where the short form holds about 100 a level, so `benches/p1db_cw.sp` holds one level 4,000 periods for the CW figure, at tt and ss_wbw_m40 by `make p1db-cw` (`benches/p1db_cw.toml`), outside CI (Equalizer, P1dB). `python -m heslopecells.sim.varactor` prints C and Q at 12 GHz of one unit of the trim varactor bank at a given V_GS.

Every bench loads TAP8 and TAP12 with half of the 27 fF detector budget each. The planted faults of the equalizer are patches in `tests/faults/`.

## Studies

The output network study derives the equations of filter (d), compares the four passive equalizer topologies and gives the sizing its starting point. Its figures and reasoning are in the Output network study.

| Module | Contents |
|---|---|
| `heslopecells/analysis/output_network.py` | the output network derived in sympy, equations (1) to (4) as numbers |
| `heslopecells/analysis/filters.py` | the four topologies in scikit-rf, their design at one resonance and the choice among them |
| `heslopecells/analysis/amplifier.py` | the cascode port bench `benches/cascode_port.sp` and its Norton figures at node X |
| `heslopecells/analysis/starting_point.py` | the hand equalizer, its sizing in two forms and the review's fault predictions |
| `heslopecells/sim/twoport.py` | slope, worst match, bow and mu of a scikit-rf two-port |

`make study` reruns the study. It rewrites `doc/filters.png`, `doc/starting_point.png` and the two starting points in `cells/` (`equalizer_start.param` in the paper form, `equalizer_start_notch.param` in the notch form), which are committed with their generator.

Q1's bias loop has two studies of its own, described in the Equalizer document (Bias). `make bias-spread` (`heslopecells/analysis/bias_spread.py`) draws the kit's mismatch on one group of devices at a time (`tests/cases/bias_groups.toml`) and gives each group's share of the spread of I_C1, and `make bias-loop` (`heslopecells/analysis/bias_loop.py`) gives the loop gain, unity-gain frequency and margins at every corner by a double injection, and the start-up and a supply step in time.

`python -m heslopecells.analysis.inductor_loss` estimates the oxide and substrate loss of the two-turn inductor sets with one end grounded, by a hand sum over the drawn path and an axisymmetric field solve of the winding over the silicon, beside the model's own branch. Its figures and findings are in the Primitives document (Inductor, Oxide and substrate loss).

## Sizing study

The equalizer's sizes come from an Optuna study, described with its results in the Sizing study document.

| Module | Contents |
|---|---|
| `heslopecells/sizing/space.py` | the search space and the rules from a point to the `.param` values |
| `heslopecells/sizing/trial.py` | one trial at one corner: `benches/trial.sp` under the corner's header, its figures from the benches' post steps |
| `heslopecells/sizing/objective.py` | the normalised margins and the score |
| `heslopecells/sizing/study.py` | the seeded TPE study, the judging of its best trials at every corner and the write-back |
| `heslopecells/sizing/plot.py` | the convergence plot, `doc/sizing.png` |
| `heslopecells/sizing/bench.py` | `make bench-sizing`: the same trials with one model load a corner and with the models loaded for every analysis, side by side |

`make sizing` runs the study (about an hour on 8 cores), writes the accepted point into `cells/equalizer.spice` and redraws `doc/sizing.png`, which is committed with its generator. `make sizing-plot` redraws the plot from the last run's `build/sizing/trials.jsonl`. The unit tests run a short form, three trials at tt, twice with the same seed.

## Set-up

The machine must have ngspice, KLayout, Magic, Netgen, Python 3.11 with its venv module and the `signoff` command on its PATH, and PDK_ROOT must name the folder that holds ihp-sg13g2. Every make target that runs Python first creates the virtual environment `.venv` and installs the package with its test extras when they are missing or older than `pyproject.toml` (`make setup` does only that), and puts `.venv/bin` first on the PATH of what it runs, so that signoff's post steps find the package. `make` and `make test` are therefore the whole set-up. `.ci/run` also installs make, patch and the venv module from apt when they are missing.

| Command | What it does |
|---|---|
| `make` | draws every layout and writes every schematic into `build/`, runs the project's ring and dummy check, and runs `signoff run` on every configuration in `signoff/` |
| `make test` | runs the unit tests beside the ring and dummy check and the same sign-off (two jobs at once), and fails when a unit test fails or a `signoff run` ends in SIGNOFF FAIL or SIGNOFF ERROR |
| `make study` | reruns the output network study and rewrites its plots and starting points |
| `make sizing` | reruns the sizing study and writes its accepted point into the equalizer's `.param` lines |
| `make p1db-long` | runs the p1db bench's long sweep at every corner, about 160 core-minutes |
| `make p1db-holds` | reruns the convergence study of the p1db bench's hold at three corners |
| `make p1db-cw` | holds levels about the 1 dB point 4,000 periods each at tt and ss_wbw_m40, about 100 core-minutes |
| `make bias-spread` | the mismatch share study of Q1's bias at tt and ss_bww_m40, 100 samples a group |
| `make bias-loop` | the bias loop's gain and margins at every corner, and its start-up and supply step |

## Sign-off

`signoff` is a tool that the project needs and does not contain. It judges the built layouts, schematics and benches against `signoff/*.toml`, and the last line of its output is the verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `.ci/run` prints at the end of every run. No release is cut while that list holds a row.

The specification's limits are the locked files `signoff/equalizer.limits.toml` and `signoff/calibration.limits.toml`, which the project never edits. `signoff/primitives.toml` signs off the primitives with rows of the project's own, and `signoff/equalizer.toml` judges the equalizer against its specification, on the schematic until the layout exists.

### CI time

CI must end within 60 minutes on a machine that may have only 2 cores, so `make test` has about 120 core-minutes. `make test` runs the unit tests beside the sign-off, so that neither core waits. `python -m heslopecells.runtime build/signoff/equalizer build/signoff/primitives` sums each bench's and each fault's runs from the sign-off's folders, a run lasting from the first file written in its folder to the last. Each run is one thread, so the sum is core time when no run waits for a core, and it reads high when the runs share the cores with other work.

`taskset -c 0,1 bash .ci/run` on a clean clone of commit 03403d3 with an empty HOME ended green in 53 minutes 8 seconds, 3,101 s of them in `make test`, with 102.4 core-minutes of user and system time. Before the repair a clean clone of commit 8d42c84 took 41 minutes on 8 cores and 215 core-minutes of user time. The table gives each bench's core-minutes before and after. With the bias loop, `taskset -c 0,1 bash .ci/run` on a clean clone of commit 03f1b1e with an empty HOME ended green in 44 minutes 57 seconds, 2,601 s of them in `make test`, with 86.5 core-minutes of user and system time. The loop's three rows add 80 op runs, about a core-minute, and the p1db short form, which now searches from −12 dBm, took 40.7 core-minutes in the 8-core run of commit a75fb1b against 44.2.

| Sign-off | Bench or fault | Core-minutes, run of commit aaba367 | Core-minutes, run of commit 03403d3 |
|---|---|---|---|
| equalizer | p1db | 157.4 | 44.2 |
| equalizer | sp | 16.7 | 8.7 |
| equalizer | trim | 8.1 | 4.0 |
| equalizer | soa | 4.1 | 3.5 |
| equalizer | noise | 1.8 | 1.5 |
| equalizer | op | 0.9 | 1.0 |
| equalizer | the four faults of C_M at a quarter, each the sp bench at 35 corners or 40 samples | 30.1 | 35.5 |
| equalizer | all, user and system time | 199.5 | 80.2 |
| primitives | all benches, checks and faults | 14.8 | 14.6 |
| primitives | all, user and system time | 9.6 | 9.1 |
| unit tests | user and system time of `pytest` | 14.2 | 14.4 |

The equalizer's sign-off of commit aaba367 ran on 8 cores with probe simulations beside it for part of the time, and without the environment's PATH, so the sp and trim post steps stopped on a missing module after their simulations had run. Its primitives ran alone. The unit tests before are commit aaba367's with the short p1db deck already in place, which two of them failed, and after they are those of commit 11e3888. The sign-off runs of commit 03403d3 ran on 6 cores with nothing beside them, and the unit tests apart. At one point the folder time was set against a second measure: `signoff sim signoff/equalizer.toml p1db --corner tt` on one core at commit 03403d3 took 67.9 s of user and system time, and its run folder reads 1.1 core-minutes. signoff runs the four faults side by side, each on every core, so their folders read about twice their core time: the equalizer's spec benches sum to 62.9 core-minutes, which leaves 17.3 of its 80.2 minutes of user and system time to the faults, against 35.5 in their folders. The primitives' layout checks read high in the same way. After the repair the p1db bench is still the largest item, about 44 core-minutes, then the faults at about 17 and the unit tests at 14, of which the test that runs the p1db bench's long sweep beside its short form takes about 5.

The ten slowest unit tests (`pytest --durations=10` on 6 cores, tests of commit 11e3888):

| Test | Seconds |
|---|---|
| `test_p1db.py` `test_short_form_against_the_long_sweep_at_tt` | 226 |
| `test_sizing.py` `test_short_study_finds_the_same_best_trial_twice` | 143 |
| `test_sizing_bench.py` `test_both_modes_give_the_same_figures_at_tt` | 91 |
| `test_sizing.py` `test_signoff_sim_gives_the_trial_figures` (its tt trial fixture) | 35 |
| `test_sizing.py` `test_small_signal_transient_gives_s21` | 25 |
| `test_sizing.py` `test_the_netlist_point_gives_back_its_sizes` | 22 |
| `test_sizing.py` `test_signoff_sim_gives_the_trial_figures` | 15 |
| `test_inductor_loss.py` `test_field_solve_plate_over_conducting_silicon` | 9 |
| `test_layout_check.py` `test_fault_patch_is_caught[dummy_deleted]` | 7 |
| `test_trim.py` `test_code_step_from_7_to_8_settles` | 6 |

