# Figures not yet met

The one list of figures below their target. `make test` prints it right before its closing line.
The first column is the figure's key: for the figures `make test` measures (the C-element's and enc14_1's area,
`tests/unmet_check.sh`), a miss without its row, or a row whose figure now meets its target,
fails the run. A row leaves only when the measurement meets the target. No release is tagged
while the list holds a row. Figures against the kit are from `make compare` (same bench, R+C
extraction of both, 0.1 ns input, 10 fF, worst arc).

| figure | target | measured | where measured | cell / issue |
|---|---|---|---|---|
| or2_1 energy against or2_1 | ≤ 1.00× | 1.01× (tt 0.2189 / 0.2173 pJ, ss 1.01×) | `make compare` | or2_1 |
| ao21_1 delay against a21o_1 | ≤ 1.00× | 1.01× tt (0.358 / 0.3537 ns), 1.02× ss | `make compare` | ao21_1 |
| ao21_1 energy against a21o_1 | ≤ 1.00× | 1.01× (tt and ss) | `make compare` | ao21_1 |
| ao22_1 delay against a22o_1 | ≤ 1.00× | 1.01× (tt 0.3689 / 0.3652 ns, ss 0.5492 / 0.5427 ns) | `make compare` | ao22_1 |
| ao22_1 energy against a22o_1 | ≤ 1.00× | 1.002× tt (0.3032 / 0.3025 pJ), 1.004× ss | `make compare` | ao22_1 |
| inv_4 delay against inv_4, tt | ≤ 1.00× | 1.003× (0.08427 / 0.08398 ns) | `make compare` | inv_4 |
| enc14_1 area against 4 × c2_1 | ≤ 0.85× | 0.94× (45 / 48 sites, 87.9 / 93.8 µm²): four C2 cores need three diffusion breaks (each core's diffusion path ends at its Q-gated source and its output, the odd nodes of its diffusion graph) | LEF size | enc14_1, issue 12 |
| eofa_2 (doubled output drivers) | drawn, in the library | not in the library: `ov_eofa_cols 2` (every output inverter and the int2 inverter doubled, `gen/cells.tcl`) routes in 68 sites, more than the 60 a segment between two of the platform's aligned tap columns holds. On branch `checker` tap columns alternate between rows (an inner row holds up to 122 sites): there eofa_2 was clean in Magic drc(full) with the rows a block gives it, the kit deck, sky130A.lydrc, hv_rules, LVS and the adder bench at tt and ss, and rca4 built from it routed clean. That platform is not on main: Magic drc(full) reports hvntm.2 on its own generated HVNTM (the p-tap block's corners) where a tap has logic cells to its left, its right and above (rca8; reproduced with five cells: enc14_1 \| tap \| eofa_1 under two eofa_1). The tap cell (its p-tap and HVNTM) must be redrawn for it first | — | eofa_2, issue 12 |
| eofa_1 e_cout_fall tt against the composition | ≤ 0.999× (faster) | 1.004× (0.9401 / 0.9360 ns, E1→COUT1 falling, the early reset of the carry; ss 0.98×, 1.3458 / 1.3665 ns). The other figures are met: E→SUM fall 0.72× tt / 0.73× ss (later than before by design: the int3 NAND's narrow nfets, the macro's margin), CIN→SUM 0.63× / 0.68×, E→SUM rise 0.83× / 0.82× (`docs/eofa_delays.txt`). The path is E1's NOR2, whose output rises through two series pfets, then the int2 inverter, which drives four gates across the row (both carry cores and both sum cores), then the carry core. On the schematic netlist (no wires, 10 fF loads) E1→COUT1 falls in 0.580 ns against 0.950 ns extracted (before the NAND change), so the routed int2 net is most of the path; moving the carry core's int2 pfet next to its output node made the schematic only 0.7 % faster (0.576 ns) and its layout did not route, so it was not kept. A second int2 finger would take it (on the extracted netlist with its int2 inverter doubled, E1→COUT0 fell 53 ps sooner at tt), but the cell then needs 62 sites (the tiler's `ov_width`), more than a segment between two tap columns holds | `blocks/eofa_cmp/run.sh` (make test) | eofa_1, issue 12 |
| eofa_2 delay E→SUM, E→COUT (fall), CIN→SUM against the composition | faster on each, tt and ss | not measured: eofa_2 is not in the library (the eofa_2 row) | — | eofa_2, issue 12 |
| the macro's carry drive chosen from a sweep X1, X2, X4 (the smallest with a positive margin at tt and ss) | every drive measured | X1 (eofa_1) is measured in `make test` and its worst margin is positive (rca4 142.9 / 277.7 ps, rca8 86.0 / 196.9 ps at tt / ss, `docs/rt_sweep.txt`), so the macro uses X1 whatever X2 and X4 give. X2 is not in the library (the eofa_2 row): only a trial on branch `checker` measured it (rca4 210.9 / 381.3 ps; rca8 did not place). X4 is not drawn | `docs/rt_sweep.txt` | eofa_2, rca4, rca8, issue 13 |
