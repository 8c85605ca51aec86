# Figures not yet met

The one list of figures below their target. `make test` prints it right before its closing line.
The first column is the figure's key: for the figures `make test` measures (the C-element's and enc14_1's area,
`tests/unmet_check.sh`), a miss without its row, or a row whose figure now meets its target,
fails the run. A row leaves only when the measurement meets the target. No release is tagged
while the list holds a row. Figures against the kit are from `make compare` (same bench, R+C
extraction of both, 0.1 ns input, 10 fF, worst arc).

| figure | target | measured | where measured | cell / issue |
|---|---|---|---|---|
| or2_1 energy against or2_1 | ≤ 1.00× | 1.01× (tt 0.2191 / 0.2175 pJ, ss 1.01×; make compare on commit 708118c) | `make compare` | or2_1 |
| ao21_1 delay against a21o_1 | ≤ 1.00× | 1.01× tt (0.3626 / 0.3586 ns), 1.02× ss (0.5145 / 0.5053 ns); make compare on commit 708118c (char/ as at d906825), each arc's slowest side state on both | `make compare` | ao21_1 |
| ao21_1 energy against a21o_1 | ≤ 1.00× | 1.01× (tt 0.2742 / 0.2716 pJ and ss; make compare on commit 708118c) | `make compare` | ao21_1 |
| ao22_1 delay against a22o_1 | ≤ 1.00× | 1.005× at ss (0.5889 / 0.5857 ns; tt 0.998×, 0.4143 / 0.4153 ns); make compare on commit 708118c (char/ as at d906825), each arc's slowest side state on both | `make compare` | ao22_1 |
| ao22_1 energy against a22o_1 | ≤ 1.00× | 1.002× tt (0.3078 / 0.3071 pJ), 1.004× ss (0.2581 / 0.2571 pJ); make compare on commit 708118c | `make compare` | ao22_1 |
| inv_4 delay against inv_4, tt | ≤ 1.00× | 1.004× (0.08429 / 0.08399 ns; make compare on commit 708118c) | `make compare` | inv_4 |
| enc14_1 area against 4 × c2_1 | ≤ 0.85× | 0.94× (45 / 48 sites, 87.9 / 93.8 µm²): four C2 cores need three diffusion breaks (each core's diffusion path ends at its Q-gated source and its output, the odd nodes of its diffusion graph) | LEF size | enc14_1, issue 12 |
| the macro's carry drive chosen from a sweep X1, X2, X4 (the smallest with a positive margin at tt and ss) | every drive measured | X1 (eofa_1) and X2 (eofa_2) are measured in `make test` (rca4 122.9 / 247.0 ps, rca8 84.7 / 197.8 ps; rca4_x2 169.9 / 322.1 ps at tt / ss, `docs/rt_sweep.txt`); X1's worst margin is positive, so the macro uses X1 whatever X4 gives. X4 is not in the library: `ov_eofa_cols 4` routes in 85 sites and is clean in Magic drc(full) in an inner row, but in a trial its characterization stopped at ss (no fall transition of SUM0 within the bench's window at the smallest slew and load, `tf_1_0_0`), so no block can place it yet | `docs/rt_sweep.txt` | eofa_4, rca4, issue 13 |
| Liberty within 5 % of a re-simulation anywhere inside its tables | every point within 5 % | `make test` (committed seeds, 150 points, every side state on the independent bench `tests/arcsim.tcl`, the Liberty read by OpenSTA; issue 46's check): 150 of 150, worst state 4.83 % (buf_2 A→X rise transition at ff, 0.0995 ns, 1.18 fF: the characterization's 10 ps step on a fast output; `docs/resim_random.txt`); before it, with the characterization bench in one side state, 150 of 150 (worst 2.29 %); `make score SEED=1` on commit 683c1b8: 149 of 150, inv_2 A→Y fall transition at ff, 0.029 ns, 1.4 fF: sim 0.0170 / lib 0.0179 ns, 5.57 % (an output transition of 17 ps, where the bench's 10 ps time step carries about 5 % of noise); `make score SEED=2`: 150 of 150 | `make score` | inv_2, issue 26 |
| `make test` on 2 cores within 60 minutes (the developers' brief) | ≤ 60 min | 72 min 8 s: `CI=true taskset -c 6,7 bash .ci/run` on commit 79d50d4, fresh clone, alone on the machine (4328 s, 855 passed, 0 failed); `make` alone 2108 s of it. The same stages took 2811 s on commit 683c1b8 on another day (`make` 1428 s, its sources unchanged since), so the machine ran 1.5 to 1.6 times slower; the run is over the limit on such a day all the same. On commit 1a00d0f, another day, the same command in a fresh clone took 35 min (919 passed, 0 failed; a 6-core make test shared the machine for its first 21 min). The same kind of run has taken from 35 to 72 min depending on the day. Issue 46 (every side state characterized and re-simulated) made it longer: on commit c387c71, the same command had 46 of its 66 characterizations done after 41 min (eofa_1 at ff alone 26 min on one core) and did not end within its session; CI passed commit edd53c8 in 3594 s. Since then the characterization bench sets each point by ngspice `alter` instead of reloading the netlist (commit 3b4bf82; ao22_2 tt 196 to 73.5 s, eofa_2 ff 903 to 688 s, delays and transitions unchanged), a combinational copy's input moves at 0.3 ns instead of 3 ns (8c5e44e), and eofa_1's three corners run first (883df16 and its parent): `CI=true taskset -c 0,1 env -u LANG -u LC_ALL bash .ci/run` on commit 883df16 in a fresh clone under a 95-character folder name (path 111 characters), HOME empty, took 54 min 22 s (1172 passed, 0 failed; `make` 1774 s), with other work on the machine's other cores for most of it. Issue 48 added the leakage check (every state simulated again at gmin 1e-18: the Liberty stage 434 s) and its 420 damaged copies (the damage stage 486 s): the same command on commit a08c88f in a fresh clone under an 82-character folder name (path 92 characters), HOME empty, took 56 min 26 s (3386 s; 1775 passed, 0 failed; `make` 1556 s, its leakage bench faster than the one it replaced), with other work on cores 2-7 for part of it; on commit c1d1d25, later the same day, the same command took 64 min 10 s (3850 s; 1775 passed, 0 failed; `make` 1796 s, most stages 10 to 40 % slower than in the run before: per-cell checks 135 against 104 s, the allcells block 127 against 90 s, the build 1796 against 1556 s; the macro and thread stages not), alone on cores 0-1 with short runs on cores 2-7. The leakage check costs about 0.55 s of one core per state (a transient and an operating point, each its own ngspice process: 684 states, about 380 s of CPU); `uic` on its transient saved nothing measurable. Issue 49 runs a span longer every copy of the characterization whose side inputs change (8 of eofa_1's and of eofa_2's 26 copies, every copy of the C-element cells and enc14_1): in the runs below, eofa_1's 8 such decks at tt took 57 % longer than before and its 17 others 21 % longer (the machine's load, not the change); its damage case (`liberty_power`, 314 copies) takes about 2 min of one core. On 2026-12-20 the machine ran slowly: the same command on commit 353161a (before issue 49) took 89 min 1 s (1775 passed, 0 failed; `make` 2249 s), with 6-core builds and a 6-core `make test` on cores 2-7 the whole time; on commit 5989a8c (issue 49) its build took 2806 s (a 6-core `make test` beside it for its first 23 minutes, then alone), its per-cell checks 178 s against 104 to 135 s on the runs above, and the whole run 100 min 40 s (2114 passed, 0 failed; two other CI runs beside it for its last 33 minutes); on commit 178d254 (issue 49's last) the same command took 95 min 7 s (2114 passed, 0 failed; build 2664 s, per-cell checks 198 s, macro 733 s, damage 715 s), alone on the machine after its first 20 minutes. The project's CI passed issue 49's landing (4bb0f69) in 2823 s. Issue 50 adds case c-08 (six `make block` runs of a two-cell netlist, one after another, and two OpenSTA runs) and 72 damage items (`block_net`: 12 on each of 6 blocks, about 0.3 s of one core each): `HOME=<empty> taskset -c 2-7 make test` on commit cb9074e (36 of those items then) took the cases stage 112.9 s against 68.2 s on 5989a8c, the damage stage 383.5 s against 372.5 s (2156 passed, 0 failed). The project's CI passed issue 50's landing (ba99fed) in 2671 s. Issue 51 replaces `cdl_w` (24 items) with `lvs_tol` and `port_swap` (303 items: one or two netgen runs of one cell each, four of them a cell rebuilt and extracted first; 104 s on one core beside other work) and adds case c-05 (five netgen runs and one extraction). The project's CI passed issue 51's landing (6eeca25) in 2544 s. Issue 52 adds the sweep of every input of every cell at every corner (183 `tests/arcsim.tcl` runs, 900 to 1290 s of ngspice on one core, eofa_1 and eofa_2 two thirds of it), case c-07 (21 runs of `tests/libcheck.sh`) and 606 damage items (`liberty_entry`, one batch, about 140 s of one core): `HOME=<empty> taskset -c 2-7 make test` on commit fdf8b56, with a CI run on cores 0-1 beside it, took the Liberty stage 546 s, the cases stage 215 s and the damage stage 317 s, against 241, 94 and 245 s in the same command on commit 6eeca25 (issue 51), the whole run 3139 s (3143 passed, 0 failed). The row stays until a run on a slow day fits | `.ci/run` on 2 cores | the whole run, issue 46 |
| rca4 tt model delays against ngspice | every delay ≥ ngspice and ≤ +10 % (`tech/spec.tcl` model_over) | 22 of 33 out: least -3.05 % (operands done rise), greatest +6.76 % (operands sum0_0 fall); `make check` on commit 708118c (the Liberty with every side state; the figures of commit 58eb83a differ from these by at most 0.06 percentage points) (causes: `docs/wirecap.md`, sections 3, 5 and 6) | `make macro` (rca4_timing.txt), `make test` | rca4, issues 23, 25, 26 |
| rca4 tt block STA against ngspice | every line ≥ ngspice and ≤ +5 % (`tech/spec.tcl` sta_apart) | 7 of 9 out: least -2.31 % (operands cout0 rise), greatest +5.81 % (operands sum1_1 fall); `make check` on commit 708118c (the Liberty with every side state; the figures of commit 58eb83a differ from these by at most 0.06 percentage points) (causes: `docs/wirecap.md`, sections 3 and 6) | `make macro` (rca4_timing.txt), `make test` | rca4, issues 23, 25, 26 |
| rca4 ss model delays against ngspice | every delay ≥ ngspice and ≤ +10 % (`tech/spec.tcl` model_over) | 23 of 33 out: least -3.44 % (operands done rise), greatest +5.52 % (operands sum0_0 fall); `make check` on commit 708118c (the Liberty with every side state; the figures of commit 58eb83a differ from these by at most 0.06 percentage points) (causes: `docs/wirecap.md`, sections 3, 5 and 6) | `make macro` (rca4_timing.txt), `make test` | rca4, issues 23, 25, 26 |
| rca4 ss block STA against ngspice | every line ≥ ngspice and ≤ +5 % (`tech/spec.tcl` sta_apart) | 7 of 9 out: least -2.73 % (operands cout0 rise), greatest +4.62 % (operands sum1_1 fall); `make check` on commit 708118c (the Liberty with every side state; the figures of commit 58eb83a differ from these by at most 0.06 percentage points) (causes: `docs/wirecap.md`, sections 3 and 6) | `make macro` (rca4_timing.txt), `make test` | rca4, issues 23, 25, 26 |
| rca8 tt model delays against ngspice | every delay ≥ ngspice and ≤ +10 % (`tech/spec.tcl` model_over) | 36 of 57 out: least -3.23 % (cin done rise), greatest +11.60 % (operands sum0_0 fall); `make check` on commit 708118c (the Liberty with every side state; the figures of commit 58eb83a differ from these by at most 0.06 percentage points) (causes: `docs/wirecap.md`, sections 3, 5 and 6) | `make macro` (rca8_timing.txt), `make test` | rca8, issues 23, 25, 26 |
| rca8 tt block STA against ngspice | every line ≥ ngspice and ≤ +5 % (`tech/spec.tcl` sta_apart) | 7 of 9 out: least -2.08 % (operands cout0 rise), greatest +3.07 % (operands sum1_3 fall); `make check` on commit 708118c (the Liberty with every side state; the figures of commit 58eb83a differ from these by at most 0.06 percentage points) (causes: `docs/wirecap.md`, sections 3 and 6) | `make macro` (rca8_timing.txt), `make test` | rca8, issues 23, 25, 26 |
| rca8 ss model delays against ngspice | every delay ≥ ngspice and ≤ +10 % (`tech/spec.tcl` model_over) | 38 of 57 out: least -3.55 % (cin done rise), greatest +10.25 % (operands sum0_0 fall); `make check` on commit 708118c (the Liberty with every side state; the figures of commit 58eb83a differ from these by at most 0.06 percentage points) (causes: `docs/wirecap.md`, sections 3, 5 and 6) | `make macro` (rca8_timing.txt), `make test` | rca8, issues 23, 25, 26 |
| rca8 ss block STA against ngspice | every line ≥ ngspice and ≤ +5 % (`tech/spec.tcl` sta_apart) | 7 of 9 out: least -2.52 % (operands cout0 rise), greatest +2.18 % (operands sum1_3 fall); `make check` on commit 708118c (the Liberty with every side state; the figures of commit 58eb83a differ from these by at most 0.06 percentage points) (causes: `docs/wirecap.md`, sections 3 and 6) | `make macro` (rca8_timing.txt), `make test` | rca8, issues 23, 25, 26 |
| rca4_x2 tt model delays against ngspice | every delay ≥ ngspice and ≤ +10 % (`tech/spec.tcl` model_over) | 25 of 33 out: least -3.38 % (operands done rise), greatest +2.80 % (operands sum0_0 fall); `make check` on commit 708118c (the Liberty with every side state; the figures of commit 58eb83a differ from these by at most 0.06 percentage points) (causes: `docs/wirecap.md`, sections 3, 5 and 6) | `make macro` (rca4_x2_timing.txt), `make test` | rca4_x2, issues 23, 25, 26 |
| rca4_x2 tt block STA against ngspice | every line ≥ ngspice and ≤ +5 % (`tech/spec.tcl` sta_apart) | 9 of 9 out: least -3.00 % (operands cout0 rise), greatest -0.67 % (operands sum1_2 fall); `make check` on commit 708118c (the Liberty with every side state; the figures of commit 58eb83a differ from these by at most 0.06 percentage points) (causes: `docs/wirecap.md`, sections 3 and 6) | `make macro` (rca4_x2_timing.txt), `make test` | rca4_x2, issues 23, 25, 26 |
| rca4_x2 ss model delays against ngspice | every delay ≥ ngspice and ≤ +10 % (`tech/spec.tcl` model_over) | 25 of 33 out: least -3.83 % (operands done fall), greatest +1.73 % (operands sum0_0 fall); `make check` on commit 708118c (the Liberty with every side state; the figures of commit 58eb83a differ from these by at most 0.06 percentage points) (causes: `docs/wirecap.md`, sections 3, 5 and 6) | `make macro` (rca4_x2_timing.txt), `make test` | rca4_x2, issues 23, 25, 26 |
| rca4_x2 ss block STA against ngspice | every line ≥ ngspice and ≤ +5 % (`tech/spec.tcl` sta_apart) | 9 of 9 out: least -3.31 % (operands cout0 rise), greatest -0.74 % (operands sum1_2 fall); `make check` on commit 708118c (the Liberty with every side state; the figures of commit 58eb83a differ from these by at most 0.06 percentage points) (causes: `docs/wirecap.md`, sections 3 and 6) | `make macro` (rca4_x2_timing.txt), `make test` | rca4_x2, issues 23, 25, 26 |
| C-element arcs hold the latest arrival of their inputs together | a max-delay arc not faster than the inputs' worst relative arrival, simultaneous arrival included (review finding 13: the worst side state in time as well as in value) | not characterized: every arc has its side inputs settled long before the switching input (`char/cellchar.tcl`, `tests/arcsim.tcl` alike). enc14_1 with both inputs switching together is 13.9 ps later (`docs/wirecap.md` section 3); a 4-bit dual-rail adder of library cells (netlist not in the repository, review of commit 8aa1cbd) timed 4.6 % (tt) and 5.0 % (ss) faster in STA than in ngspice at bit 0, where two inputs of a C3 rise together. Not done in issue 46: a second kind of state (the side input's edge near the input's, swept) with its own tables and checks | review finding 13 | C-element cells, issue 46 |
| Magic's R+C extraction counts each coupling capacitance once more to ground | each capacitance once | twice (`extresist`, magic issue #550): rca4's routed wires 479.9 fF R+C against 281.1 fF C-only, its cells' pin nets +57 %; the Liberty, every ngspice figure and the blocks' SPEF carry it alike | `docs/wirecap.md` (`tests/wirecap/run.sh`) | every cell, issue 23 |
| eofa_1 Magic drc(full) alone between two taps | 0 errors (the requirements: "Magic DRC (full style) and the kit's KLayout deck report zero errors on each cell placed between tap cells") | `unflipped 5: LU.2 x3, LU.3 x2`, `mirrored 5: LU.2 x3, LU.3 x2` (`make test`, `magic_drc` on the row tap, cell, tap; case c-04 places it its own way and gets the same): the cell is 28.80 µm wide and the tap's p-tap ends 1.35 µm into the 2.40 µm tap, so its middle is 15.45 µm from either tap's diffusion, over LU.2/LU.3's 15 µm. The kit deck, `sky130A.lydrc` and `hv_rules` give 0 there. Magic gives 0 in an inner row of the three-row array and of every block, where the rows above and below keep a tap column within 15 µm (`magic_drc_array`, the blocks' `magic_drc`); a block never places it alone between two taps (it fits only an inner row). Not mended: a tap inside the cell (a redrawn cell, re-characterized, and the macros routed again) is not built | `make test` (`magic_drc`, `case_c04`) | eofa_1, issue 47 |
| eofa_2 Magic drc(full) alone between two taps | 0 errors (the requirements, as above) | `unflipped 15: LU.2 x8, LU.3 x7`, `mirrored 15: LU.2 x8, LU.3 x7` (`make test`, `magic_drc` on the row tap, cell, tap; case c-04 the same): 32.64 µm wide, its middle 17.37 µm from either tap's diffusion. The rest as for eofa_1 | `make test` (`magic_drc`, `case_c04`) | eofa_2, issue 47 |
