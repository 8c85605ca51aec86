# Figures not yet met

The one list of figures below their target. `make test` prints it right before its closing line.
The first column is the figure's key: for the figures `make test` measures (the C-element's,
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
| eofa_1 area against the Release 1 gate list (170 µm²) | ≤ 0.75× | not in the library: in 60 sites (117.2 µm², 0.69×; the widest cell that fits between the block's tap columns, LU.2/LU.3) the tiler's channel router finds no way to join its 21 nets; a one-row layout of 64 sites (125.0 µm², 0.74×, LVS clean) did not fit between taps | `make cell CELL=ovtac_hv__eofa_1` | eofa_1, issue 12 |
| eofa_1 / eofa_2 delay E→SUM, E→COUT (fall), CIN→SUM against the Release 1 composition | faster on each, tt and ss | not measured (not in the library) | — | eofa_1, eofa_2, issue 12 |
| Liberty within 5 % of a re-simulation anywhere inside the tables | ≤ 5 % | 5.34 %: inv_4 A→Y cell_fall at ff, 0.874 ns input, 5.0 fF (sim 27.5 ps, Liberty 26.1 ps; the fall delay shrinks towards 3 ps at 1 ns and 2 fF, and bends in both indices); 149 of 150 points of seed 4242 within 5 % (`docs/resim_random.txt`) | `tests/resim_random.tcl` (random points, in `make test` with the run's seed) | the 7 × 7 index choice, issue 11 |
