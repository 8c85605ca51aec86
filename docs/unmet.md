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
| eofa_1 in the library's views (LEF, Liberty, Verilog, datasheet) and the allcells block | released like Release 1 | drawn and checked, not released (`gen/cells.sh pending`): 60 sites, 117.2 µm² (0.69× the 170 µm² gate list, the area target met), DRC (four runs) and LVS clean, its function bench passing at tt and ss, and (with its LEF put in `lib/` by hand) routed in the allcells block with 0 violations, DRC 0/0/0/0 and LVS clean. Its characterization does not fit CI yet: 6 copies of the 60-device cell for 22 arcs took about 1.5 min a table point on this loaded machine (49 points, 3 corners), and one leakage operating point about 40 s a state (up to 128 states) | `char/cellchar.tcl`; `make block` with an eofa_1 instance | eofa_1, issue 12 |
| eofa_2 (doubled output drivers) | drawn, in the library | not drawn: its drivers do not fit in the 60 sites between two tap columns | — | eofa_2, issue 12 |
| eofa_1 / eofa_2 delay E→SUM, E→COUT (fall), CIN→SUM against the Release 1 composition | faster on each, tt and ss | not measured against the composition. eofa_1 alone, one point (0.1 ns input, 10 fF, tt, R+C extraction, `char/cellchar.tcl` with OV_CHAR_POINTS): E→SUM 0.75–0.94 ns rise / 0.86–0.95 ns fall, E0→COUT0 0.22 / 0.30 ns, CIN→SUM 0.40–0.45 ns (rise only: SUM returns to spacer with its operands), CIN→COUT 0.33 / 0.37 ns; the full 7 × 7 characterization of its 6 copies took about 1.5 min a point on this loaded machine | — | eofa_1, eofa_2, issue 12 |
