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
| eofa_2 (doubled output drivers) | drawn, in the library | not drawn: its drivers do not fit in the 60 sites between two tap columns | — | eofa_2, issue 12 |
| eofa_1 e_cout_fall tt against the composition | ≤ 0.999× (faster) | 1.015× (0.9501 / 0.9360 ns, E1→COUT1 falling, the early reset of the carry; ss 0.995×, 1.3598 / 1.3665 ns). The other figures are met: E→SUM fall 0.63× tt / 0.62× ss, CIN→SUM 0.63× / 0.69×, E→SUM rise 0.83× / 0.82× (`docs/eofa_delays.txt`). The path is E1's NOR2, whose output rises through two series pfets, then the int2 inverter, which drives four gates across the row (both carry cores and both sum cores), then the carry core, whose int2 pfet sits behind E3's: a second int2 finger or the int2 pfet moved next to the output node would take it; the 60 sites between two tap columns leave no room for the first | `blocks/eofa_cmp/run.sh` (make test) | eofa_1, issue 12 |
| eofa_2 delay E→SUM, E→COUT (fall), CIN→SUM against the composition | faster on each, tt and ss | not measured: eofa_2 not drawn | — | eofa_2, issue 12 |
