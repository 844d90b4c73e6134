# Figures not yet met

One row per stated target (README, a report or an issue) that a measurement misses, with the measured figure and
how it was measured; `.ci/run` prints this file. No release tag while a row stands; a row goes only when its
figure is met.

| figure | target | measured | how measured |
|---|---|---|---|
| Liberty tables against the independent re-simulation: every arc of every cell in every sensitizing state at one seeded off-grid point per run (tt_27, ss_125) | within 5 % | up to 7.66 %: the seed of the committed tt_27 tables (311514) passes at both corners (worst 2.65 %, PREDRV_X4 A -> NG cell_fall at slew 0.0764 ns, 24.6 fF), but seed 629730 (the previous tables' seed) misses at tt_27 on transitions at slew 0.0287 ns and loads 6-9 fF: INV_X8 fall 7.66 %, PREDRV_X8 NG fall 7.09 %, INV_X4 fall 6.22 %, INV_X8 rise 6.16 %, PREDRV_X4 NG fall 5.45 %, and NOR3_X1 cell_fall at slew 1.77 ns 5.65 % (ss_125 within 2.11 %); earlier seeds 2, 5, 6 missed by 5.12-5.95 % (NOR4_X2 and PREDRV_X4 cell_fall at slow inputs). A dense study (25 x 25 log-spaced points, six cells, tt_27, `sim_states` on the extracted netlists) shows where the 7 x 9 grid misses: transitions between slews 0.02 and 0.05 ns (up to 8.6 %), and cell_fall at slow inputs, where the delay crosses zero (NOR4_X2 A: 0.031 ns at slew 1.65 ns, -0.014 ns at 2 ns), so a relative error there has no bound (190 % at 0.93 ns / 2 fF). Denser slew steps at both ends (e.g. 0.03 and 1.4 ns, +29 % characterization CPU) would cut the first; the zero crossing needs a stated absolute floor, which is not the stated target | `ODSLICE_RESIM_SEED=N pytest tests/char/test_liberty.py -k resimulation` (1064 values per seed: 133 arc states x 4 quantities x 2 corners); the dense study: the committed tables against 625 simulated points per arc state |
| Leakage at low temperature: every input state's operating point (ff_m40 Liberty; temperature report at -40 and 0 C) | the leakage of every state from a converged, physical operating point (fA-pA at -40 C) | ff_m40 Liberty NOR4_X2 cell_leakage_power -6.06e4 pW (negative; 3.78e4 pW before the extraction renumbered its nodes: the same circuit, another ill-conditioned operating point) against 6.8 pW for NOR4_X1; temperature report: NOR4_X2 ff -40 C -6.06e4 pW and ss 0 C -2.36e4 pW, OAI211_X1 ss -40 C 7.36e4 pW and ss 0 C 2.47e4 pW | `op` per input state in leak.j2. The same NOR4_X2 ff_m40 deck with abstol 1e-18 and/or gmin 1e-15..1e-18 gives 1e-13 to 3e-7 A for that state: the DC solution with stack nodes held only by off devices is ill-conditioned at low temperature (KLU made NAND4_X2 wrong too and is off for leakage now). Needs a transient-settled leakage measurement; not done yet |
| CI time: `.ci/run` on a clean clone with `taskset -c 0,1` and an empty HOME | at most 35 min on 2 cores (README, CI budget: the budget kept for the cells still to come; developers' guide, How work gets done: 60 min, hard limit 120) | 58.5 min: 3511 s, 698 passed, fresh clone of 71ea8a8, the other cores quiet: 6780 CPU s, both CPUs busy (1.96 on average); the background regeneration of tt_27 and ss_125 3822 CPU s (32 min of the two CPUs by itself), the first build 735, the block flows 671, the char tests 531, verify 380, layout 229, reports 191, the abutment-array DRC 122 (README, CI budget: the model predicts 56.6 min). So 35 min cannot be met on these machines while every corner, cell, arc and state is characterized again; the CI platform ran 27ae04b in 2005 s (33.4 min). Levers measured (README, CI budget): the simulator's reltol (-34 % characterization CPU but up to 6.8 % on Liberty values), fewer steps (slower), the RC network's size (no CPU change: the devices set the cost), the sequential grids' step control (slower), a regula-falsi constraint search (-1 % of the cases); taken: the abutment array with each pair once (-22 % of its DRC, every pair that fits now abuts) and the regeneration at the tests' priority with the tests that wait for it last (1.80 -> 1.96 CPUs busy); not tried: one kit LVS run for many cells (about 275 CPU s) | `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in a fresh clone, the per-stage table it prints (tests/cpu_stages.py) beside the model (odslice/reports/budget.py); lever studies: the per-job CPU and values of every combinational arc state / sequential task at tt_27 with the deck changed, against the committed settings |
| Antenna repair after detailed routing | check_antennas 0 after detailed_route on any strip the router finishes | demo_predrv: 0 after global route, 0 after detailed route (no diode needed). Stress case (the same strip with every ANTENNAGATEAREA / 50): 5 violating nets after global route, 31 ANTENNA_X1 inserted, 0 at global-route level, but 2 left after detailed_route; with / 1000, repair_antennas wants ~250 diodes and detailed placement fails (no free sites in the 9-row strip) | the flow runs repair_antennas once after global_route (before the fillers); there is no second repair + incremental detailed_route after detailed routing (as ORFS does). Measured with OpenROAD on the demo netlist and a scaled LEF copy (/tmp script, not a test) |
| Level shifters: post-extraction function check at the library's 2 ns step (README, Level shifters; every output within 10 % of its rail at 60 % of the step, 1.2 ns after the input edge; 10 fF, LSUP_X4 40 fF) | every level shifter at every corner | LSUP_X1, LSUP_X4 and LSUP_EN_X1 miss at ss_125, ss_150 and ss_125_v1.08_io3.6, LSUP_X1 and LSUP_EN_X1 also at sf_125_v1.08_io3.6 (e.g. LSUP_X1 ss_125: Y 0.928 V 1.2 ns after A falls, limit 0.30 V; LSUP_X4 ss_150: Y 1.155 V after A rises, limit 2.70 V); all 54 cell-corner rows pass at the 100 MHz half period (5 ns) | verify.function walk on the extracted netlists at 2 ns and 5 ns steps (`make levelshifters`, reports/levelshifters.md). The slow edge is the latch node pulled up by the 0.30 um cross-coupled PFET after contention (LSUP_X1 tf 1126 ps, LSUP_X4 tr 1214 ps at ss_125; the kit's sg13g2_LevelUp schematic has the same topology and is slower at tt_27). Not done: an output stage driven from the falling edges of both latch nodes, or a pull-up assist on the latch |
