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
| eofa_1 e_cout_fall tt against the composition | ≤ 0.999× (faster) | 1.015× (0.9501 / 0.9360 ns, E1→COUT1 falling, the early reset of the carry; ss 0.995×, 1.3598 / 1.3665 ns). The other figures are met: E→SUM fall 0.63× tt / 0.62× ss, CIN→SUM 0.63× / 0.69×, E→SUM rise 0.83× / 0.82× (`docs/eofa_delays.txt`). The path is E1's NOR2, whose output rises through two series pfets, then the int2 inverter, which drives four gates across the row (both carry cores and both sum cores), then the carry core. On the schematic netlist (no wires, 10 fF loads) E1→COUT1 falls in 0.580 ns against 0.950 ns extracted, so the routed int2 net is most of the path; moving the carry core's int2 pfet next to its output node made the schematic only 0.7 % faster (0.576 ns) and its layout did not route, so it was not kept. A second int2 finger would take it, but the 60 sites between two tap columns leave no room | `blocks/eofa_cmp/run.sh` (make test) | eofa_1, issue 12 |
| eofa_2 delay E→SUM, E→COUT (fall), CIN→SUM against the composition | faster on each, tt and ss | not measured: eofa_2 not drawn | — | eofa_2, issue 12 |
| rca4 relative-timing margin tt | > 0 ps (t(SUM(i+1)↓) − t(COUT(i)↓), the early reset, worst over codes and stages) | −45.3 ps (a = 0, b = 15, carry-in 0: the carry propagating through every bit, stage 2; `make macro BITS=4`, ngspice on the routed macro's R+C extraction). Every bit's carry-out falls through eofa_1's slow E→COUT path (E1/E2 → NOR2 → int2 → carry core, the figure above) and drives the next bit's CIN (20 fF a rail) over a routed wire, while the next sum resets straight from its own operands. Fixes, none in this commit: a faster carry-out (a carry driver of X2 or X4: an eofa variant, which needs more than the 60 sites between two tap columns, i.e. a cell taller than a row or with its own tap), a sum C-element that resets later (costs the forward latency), or completion over the internal carries too (done then waits for every carry's reset: the assumption goes, at the cost of (BITS−1) more dual-rail pairs in the completion tree) | `make macro` (make test), `char/rt_margin.tcl` | rca4, issue 13 |
| rca4 relative-timing margin ss | > 0 ps | −42.0 ps (same code and stage; see the tt row) | `make macro` (make test) | rca4, issue 13 |
| rca8 relative-timing margin tt | > 0 ps | −117.7 ps (a = 0, b = 255, carry-in 0, stage 5; its longer routed carry wires) | `make macro BITS=8` (make test) | rca8, issue 13 |
| rca8 relative-timing margin ss | > 0 ps | −144.9 ps (same code and stage) | `make macro BITS=8` (make test) | rca8, issue 13 |
| the macro's carry drive chosen from a sweep X1, X2, X4 (the smallest with a positive margin at tt and ss) | a drive whose worst margin is positive | not swept: the library has X1 only (eofa_1); an eofa with X2 or X4 carry drivers does not fit in the 60 sites between two tap columns. At X1 the margin is negative (rows above) | — | eofa_2, rca4, rca8, issue 13 |
