# Bring-up note: the rca4 / rca8 macro

For the tester of the shuttle team. The macro is a dual-rail, 4-phase return-to-zero ripple-carry
adder (`make macro BITS=4`, or `BITS=8`), built from ovtac_hv cells: per bit an ENC14 (dual-rail
operands to a 1-of-4 code) and an EOFA (the paper's early-output full adder), and a completion tree
(CD2s over the output pairs, C3/C2) that drives `done`. Its views are in `build/macro/` after
`make macro`: `rca<N>.lef` (abstract), `rca<N>.gds`, `rca<N>.routed.v`, `rca<N>__tt_025C_3v30.lib`
and `__ss_125C_3v00.lib` (OpenSTA timing models), `rca<N>.md` (the one-page datasheet). Figures
below are from `make macro BITS=4` and `make macro BITS=8 RT_CODES="0 255 0"` on the commit of this note (ngspice on the routed macro's Magic R+C
extraction, 0.1 ns input ramps, 10 fF on every output).

## Pins and pad suggestions

| pin | direction | meaning | pad |
|---|---|---|---|
| `a0_<i>`, `a1_<i>` | in | operand a, bit i, dual-rail (a1 high = 1, a0 high = 0, both low = spacer) | 3.3 V digital input pad (GPIO, input mode), one per rail |
| `b0_<i>`, `b1_<i>` | in | operand b, bit i, dual-rail | as above |
| `cin0`, `cin1` | in | carry-in, dual-rail | as above |
| `sum0_<i>`, `sum1_<i>` | out | sum bit i, dual-rail | 3.3 V digital output pad (GPIO, output mode); the 10 fF of the figures is the macro pin, a pad adds its own load |
| `cout0`, `cout1` | out | carry-out, dual-rail | as above |
| `done` | out | completion: high when every output is valid, low when every output is spacer | output pad; the tester's handshake input |
| `VPWR`, `VGND` | supply | 3.3 V and ground (met4 straps) | the always-on domain's 3.3 V supply and its ground |

The 4-bit macro has 18 inputs and 11 outputs; the 8-bit one 34 and 19. Where pads are scarce, the
two rails of an operand bit can come from one pad through an external dual-rail encoder only if
that encoder produces the spacer (both low) between codes; a single-rail pad cannot.

## Supplies and power-up

One supply, VPWR = 3.3 V (sky130 g5v0d10v5 devices; 3.0 V to 3.6 V at the characterized corners),
VGND = 0 V. The macro has no reset pin (no C2R is used): hold every input at spacer (all low) while
VPWR ramps. Every C-element then has all its inputs low and settles to 0, so every output and
`done` come up low. Check `done` = 0 and every output low before the first code.

## The handshake the tester drives

1. Spacer: every input low. Wait until `done` = 0.
2. Valid: raise exactly one rail of every operand bit and one of the carry-in, in any order and at
   any speed (one input at a time is fine). Wait until `done` rises.
3. Read the outputs: exactly one rail of each sum bit and of the carry-out is high; sum1_<i> high
   means 1.
4. Return to zero: drop every input rail. The operands may drop before the carry-in (the early
   reset of the paper's Fig. 2b); wait until `done` falls.
5. The next code may follow as soon as `done` has fallen (the relative-timing margin below holds).

## Expected latency (rca4)

Time from the last operand rail rising to `done` rising, and from the operands dropping (early
reset, carry-in still valid) to `done` falling; energy of one whole code (valid and return to zero).

| code (a, b, carry-in) | class | done ↑ tt / ss (ns) | done ↓ tt / ss (ns) | energy tt / ss (pJ) |
|---|---|---|---|---|
| 15, 0, 1 | carry through every bit | 4.27 / 6.21 | 3.13 / 4.57 | 10.7 / 8.8 |
| 0, 15, 0 | carry through every bit | 4.33 / 6.30 | 3.13 / 4.58 | 10.8 / 8.9 |
| 15, 15, 0 | every bit generates | 2.81 / 4.07 | 3.23 / 4.70 | 10.0 / 8.3 |
| 0, 0, 1 | every bit kills | 2.84 / 4.12 | 3.22 / 4.68 | 10.2 / 8.4 |
| 15, 5, 1 | alternating | 3.26 / 4.73 | 3.19 / 4.64 | 10.3 / 8.5 |

Cycle time (done ↑ plus done ↓, the tester's own delays not included): at most 7.5 ns at tt and
10.9 ns at ss for rca4. rca8's worst code (0, 255, 0): done ↑ 6.75 / 9.84 ns, done ↓
3.62 / 5.28 ns, 22.1 / 18.3 pJ (a = 255, b = 0, carry-in 1: 6.53 / 9.52 ns and 3.57 / 5.21 ns; `make
macro BITS=8` on commit d3760c8).

## Relative-timing assumption

The early reset drops a stage's sum as soon as its own operands leave, without waiting for its
carry-in; the design assumes the previous stage's carry-out has reset before that (margin
t(SUM(i+1)↓) − t(COUT(i)↓) > 0). Measured on the extracted macro: the worst margin is 122.9 ps at
tt and 247.0 ps at ss for rca4 (a = 0, b = 15, carry-in 0), 84.7 and 197.8 ps for rca8 (a = 0, b = 255,
carry-in 0), each on a code whose carry ripples through every bit; `docs/rt_sweep.txt` has them. The
assumption holds: `done` falling means every carry has reset too, and the next code may follow at
once. The margin comes from eofa_1's sum resetting later than its carry (its int3 NAND's narrow
pull-down), so a slow sum reset on silicon is expected, not a fault.

## What to measure first on silicon

1. Supply current with every input at spacer (leakage; 0.55 nW at tt and 22.7 nW at ss expected for rca4, its datasheet docs/macro/rca4.md), then with one code held valid.
2. One code, by hand: `done` rises, the outputs are right; then spacer, `done` falls.
3. The carry chain's worst code (a = 0…0, b = 1…1, carry-in 0: the carry ripples through every bit):
   the time from the last operand rail to `done` rising, against the table above.
4. Back-to-back codes with the early reset at the tester's fastest rate, the next code right after
   `done` falls: a wrong sum there (the carry of the code before still high) means the
   relative-timing margin is smaller on silicon than simulated.
5. At the supply's corners (3.0 V and 3.6 V) and, if possible, warm: latency scales like the
   library's ss/tt figures.
