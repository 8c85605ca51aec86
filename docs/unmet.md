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
