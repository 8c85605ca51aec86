# Wire capacitance: Magic's flat extraction against OpenRCX (issue 23, item 3)

Block STA with the OpenRCX SPEF ran 8–9 % faster at tt (4.5–4.8 % at ss) than ngspice on Magic's R+C
extraction of the same routed block. On the routed nets, Magic's flat extraction held 2.2× the
OpenRCX wire capacitance (all 54 nets of rca4: 479.9 against 216.8 fF). The surplus has three parts:

1. **The routes alone.** Here the two extractors agree. Magic's model of the bare routes comes to 228.1 fF
   on rca4, OpenRCX's to 216.8 fF. The per-length numbers of the kit's two rule sets match the hand
   figures below to the last digit and differ from each other by 10 % or less.
2. **Coupling to the cells' own li1/met1 under and beside the routes: +53.0 fF (+23 %).** Magic counts
   it. OpenRCX cannot see it: it reads no cell geometry (LEF OBS or pins), and no option of
   `extract_parasitics` changes that. This part is physical, and OpenRCX misses it.
3. **Coupling capacitance counted twice: +198.8 fF.** Magic's `extresist` adds every coupling capacitor
   to the substrate a second time, while `ext2spice` keeps the coupling capacitor too. This is a Magic
   defect (RTimothyEdwards/magic issue #550, open). The cells' own R+C extractions carry it as well,
   so the Liberty and every ngspice figure of the kit are built on it.

**Change.** Block STA now reads a SPEF whose capacitance comes from Magic's flat R+C extraction of the
routed block: the same extraction that ngspice simulates for the macro's figures
(`blocks/spef_magic.py`, run by `blocks/block.sh`, chosen by `blocks/spef.sh`). With it, ngspice on the
cells' own extractions plus the SPEF's capacitances matches the flat extraction within 0.5 %
(section 3). STA against ngspice for `done`:

- before: −8.1 / −4.8 % (rca4, tt / ss) and −9.3 / −4.5 % (rca8)
- after: −0.4 / +2.2 % (rca4) and −1.3 / +2.9 % (rca8)

STA is now within 5 % at both corners on this comparison. **It is still faster at tt, by 18 ps (rca4)
and 85 ps (rca8).**

Main's new timing check (94e4f05: `macro/timing_check.tcl`, `sta_apart` 5 %: never faster, at most 5 %
slower) times more arcs. Rebased there (1c891bc), its STA lines go from 0 of 18 passing to 5 of 18 (rca4)
and 4 of 18 (rca8); the model lines go from 8 of 66 to 50 of 66 and from 6 of 114 to 91 of 114.

The lines still failing are not wire capacitance:

- At tt, and on falling edges at ss, STA is 0.3–2.0 % fast. On identical netlist content, the Liberty
  is 0.8–1.2 % faster than ngspice at tt and 1.7–2.8 % slower at ss.
- At ss the carry-in paths are 4.5–7.0 % slow (over 5 % on five lines). eofa_1's CIN→COUT arc was characterized with its side
  input rising only 0.7 ns before CIN, before the cell had settled at ss: 803.7 ps against 739.7 ps
  settled (+8.7 %).

No derate was added to hide either.

Wire lengths below include the DEF end extension of half a wire width at each end. Capacitances are in
fF, per-length figures in aF/µm.

## 1. What each extractor counts: small cases

`tests/cases/wirecap/cases.py` writes the cases as DEF. They are not committed (`*.def` is ignored);
`tests/wirecap/run.sh` writes them into its work folder. Each case has one or two wires, each with an IO
pin at its start, on the block's tracks:

- over five rows of this library's cells, placed as `blocks/flow.tcl` places them (rows from y = 4.07 µm,
  N / FS alternating), or
- over the same rows left empty.

`tests/wirecap/run.sh` extracts every case three ways:

- **Magic R+C:** exactly `macro/rc_extract.tcl`.
- **Magic C only:** the same commands without `extresist` (`tests/wirecap/c_extract.tcl`).
- **OpenRCX:** as `blocks/flow.tcl` calls it, through `tests/wirecap/rcx.tcl`:
  `define_process_corner -ext_model_index 0 X`, then `extract_parasitics -ext_model_file <rules> -lef_res`
  with the cell LEF read. The rules are the kit's `rules.openrcx.sky130A.{nom,max}.calibre`, and
  `.nom.magic` for comparison.

Command: `bash tests/wirecap/run.sh <work>`, at commit 45858dc (the same tools as 205f361). Taking it
again on 205f361 gave the same table, line for line. Run time: 15–22 s.

| case | wire | Magic R+C | Magic C only | OpenRCX nom | OpenRCX max | hand, Magic tech | hand, OpenRCX table |
|---|---|---|---|---|---|---|---|
| `m2_empty` | met2, 0.14 × 20.49 µm | 1.608 | 1.608 | 1.790 | 1.859 | 1.608 | 1.790 |
| `m2_cells` | the same over eofa_1 in 5 rows | 4.154 | 2.764 | 1.790 | 1.859 | 2.99 | 2.19 (if it saw the cells) |
| `m2p_empty` (each) | two met2 at 0.34 µm spacing | 4.094 = 2.494 + 1.601 | 2.494 = 0.893 + 1.601 (coupling) | 2.549 = 1.120 + 1.430 | 2.767 | coupling 1.601 | coupling 1.430, ground 1.120 |
| `m2p_cells` (each) | the pair over eofa_1 | 6.160 / 6.401 | 3.579 / 3.581 | 2.549 | 2.767 | | |
| `m1_empty` | met1, 0.14 × 20.30 µm | 1.732 | 1.732 | 1.893 | 1.986 | 1.732 | 1.893 |
| `m1_cells` | the same on enc14_1's free track 4, between its met1 | 5.744 | 3.761 | 1.893 | 1.986 | | |
| `m3_empty` | met3, 0.30 × 20.46 µm | 1.778 | 1.778 | 1.909 | 1.990 | 1.778 | 1.909 |
| `m3_cells` | the same along an eofa_1 row | 3.679 | 2.724 | 1.909 | 1.990 | 2.45 | 2.21 (if it saw the cells) |

### Hand figures

**Magic**, from the extract section of `sky130A.tech`. Units there are aF/µm² and aF/µm; a wire's
C/L = w · areacap + 2 · perimeter.

- met2 over field: 17.5 · 0.14 + 2 · 37.76 = 77.97 aF/µm.
  × 20.49 µm = 1.598 fF; the two 0.14 µm wire ends add 0.011 fF, giving **1.608** ✓.
- met1: 25.78 · 0.14 + 2 · 40.57 = 84.75 aF/µm → 1.720 + 0.011 = **1.732** ✓.
- met3: 12.37 · 0.30 + 2 · 40.99 = 85.69 aF/µm → 1.753 + 0.025 = **1.778** ✓.
- Neighbour coupling: `sidewall allm2 50 0.3`, so 50 / (s + 0.3) = 78.1 aF/µm at s = 0.34.
  × 20.49 = **1.601** ✓. The neighbour shields one fringe, and the ground part falls from 1.608 to 0.893.

**OpenRCX**, from `rules.openrcx.sky130A.nom.calibre`. Its `OVER` tables give, per side of the wire, a
coupling column and a ground column (pF/µm). For a wire with no neighbour (distance ≥ 1.68 µm), the
figures are:

| layer | table | aF/µm per side | total |
|---|---|---|---|
| met2 | `Metal 3 OVER 0` | 43.69 | 2 · 43.69 · 20.49 = **1.790** ✓ |
| met1 | `Metal 2 OVER 0` | 46.64 | **1.893** ✓ |
| met3 | `Metal 4 OVER 0` | 46.66 | **1.909** ✓ |

For the pair, interpolated at 0.34 µm: coupling 69.78 aF/µm → **1.430** ✓; ground (10.96 + 43.69)
aF/µm → **1.120** ✓.

On bare wires the two kits' numbers are within 10 % of each other; OpenRCX is the higher for an
isolated wire. Over a met1 plate the two disagree more in the fringe term:

- OpenRCX: `Metal 3 OVER 2` = 62.64 aF/µm per side. With Magic's 133.86 aF/µm² for the area, that leaves 53.3 per edge of fringe.
- Magic: `sideoverlap allm2 … allm1` = 67.05 per edge, plus 133.86 aF/µm² of area.

### Over cells (`tests/wirecap/hand.py`)

The hand figure takes the cell's drawn layers under the wire from its `.mag`:

- met2 at local x = 15.12 µm across eofa_1: 1.86 µm met1, 1.72 µm li1, 0.49 µm poly per 4.07 µm row.
- met3 along an eofa_1 row: 18.69 µm of met1 under 20.16 µm.

It then applies each layer's overlap and fringe from the Magic tech. This gives 0.595 fF per row, so
2.99 fF for the met2 case (Magic C only: 2.764), and 2.45 fF for met3 (2.724). OpenRCX's own tables,
had it seen the same layers (`OVER 2` / `OVER 1` / `OVER 0` by coverage), would give 2.19 and 2.21 fF.
Cells under a wire therefore add 16–22 % by OpenRCX's own tables and 53–117 % in Magic (C only). OpenRCX
as run adds nothing: its `m*_cells` and `m*_empty` results are identical.

### What each extractor counts

| | Magic (flattened with the cells' GDS) | OpenRCX |
|---|---|---|
| area and fringe to substrate | yes (area + perimeter, shielded by what lies beside) | yes (`OVER 0` tables) |
| coupling to the cells' li1/met1 under the route | yes: overlap and fringe to every shape, as coupling to that node (VGND, VPWR, a pin net, an internal node) | no |
| coupling to neighbouring routes | yes (sidewall, 50/(s+0.3) for met2) | yes (distance tables) |
| the cells' pin geometry | yes, as part of the net (subtracted in the SPEF, see below) | no (the Liberty's pin capacitance holds it) |
| vias | contact area of both layers | resistance only (`-lef_res`) |
| coupling capacitors after `extresist` | **counted twice**: the coupling capacitor is kept and its value added to the substrate again (`m2p_empty`: 2.494 = 0.893 + 1.601 to ground, plus the 1.601 coupling) | — |

#### OpenRCX sees no cell geometry

Evidence from rca4, extracted again with the same commands by `tests/wirecap/rcx.tcl`:

- the routed `rca4.def` as is, and
- `tests/wirecap/def_routes_only.py rca4.def … keep_special`: COMPONENTS emptied, supply routes kept.

All 54 nets came out identical in the SPEF, so neither the LEF OBS (li1/met1 in `lib/ovtac_hv.lef`) nor
the pins are read. For net c0_2 (nominal rules), each option of `extract_parasitics` gave:

| option | c0_2 |
|---|---|
| none | 3.190 fF |
| `-skip_over_cell` | 3.190 |
| `-context_depth 10` | 3.190 |
| `-cc_model 20` | 3.159 |
| `-cc_model 1` | 0: no capacitance written |
| `-version 2` | 1.867 |
| the kit's `.nom.magic` rules | 5.325 |

None of them adds the cells. OpenRCX's description (docs corpus) speaks of "context over and/or under
and cell abstracts", but this build reads none of the cells' abstracts.

#### The double count

The double count is Magic's: `resis/ResReadExt.c` adds each coupling value to both nodes' capacitance
("moving the capacitance to the substrate"), and `ext2spice` still writes the coupling capacitor
(RTimothyEdwards/magic issue #550). For a net that `extresist` does not process (a routes-only layout
without ports), R+C and C-only agree: c0_2 gives 3.428 fF both ways.

## 2. The routed rca4, net by net

Command (tools of 45858dc, on the build of f4f09e6; rca4's DEF and SPEF are identical to those of main's
291631c):

```
tests/wirecap/netsplit.py build/blocks/rca4/rca4.def build/ext build/macro/rca4.rc.spice <C-only flat> <routes-only C> rca4.spef rca4.max.spef
```

The two input netlists come from `tests/wirecap/c_extract.tcl`: one on the routed DEF, one on the
routes-only DEF. The columns:

| column | meaning |
|---|---|
| rc | the net in the flat R+C extraction |
| pin_rc | the net's pins in the cells' own R+C extractions |
| w_rc = rc − pin_rc | the wire, R+C |
| w_c | the same, C only |
| route | Magic on the routes alone (C only) |
| cellgeo = w_c − route | coupling to the cells' geometry |
| dbl = w_rc − w_c | extresist's second count |

Values in fF:

| net | rc | pin_rc | w_rc | w_c | route | cellgeo | dbl | OpenRCX nom | OpenRCX max | w_rc / nom |
|---|---|---|---|---|---|---|---|---|---|---|
| c0_1 | 17.925 | 10.716 | 7.210 | 4.449 | 3.146 | 1.303 | 2.761 | 2.962 | 3.315 | 2.43 |
| c0_2 | 18.733 | 10.716 | 8.017 | 4.643 | 3.428 | 1.215 | 3.374 | 3.190 | 3.501 | 2.51 |
| c0_3 | 15.903 | 10.716 | 5.187 | 3.058 | 1.753 | 1.305 | 2.129 | 1.715 | 1.972 | 3.02 |
| c1_2 | 17.629 | 9.723 | 7.906 | 4.388 | 3.091 | 1.297 | 3.518 | 2.769 | 3.071 | 2.86 |
| e1_1 | 10.060 | 4.450 | 5.611 | 3.094 | 2.462 | 0.633 | 2.516 | 2.064 | 2.320 | 2.72 |
| sum1_3 | 15.079 | 3.450 | 11.629 | 6.899 | 5.024 | 1.875 | 4.730 | 4.492 | 5.055 | 2.59 |
| d1 | 20.633 | 3.502 | 17.131 | 9.445 | 8.499 | 0.946 | 7.686 | 8.290 | 8.805 | 2.07 |
| done | 13.876 | 3.423 | 10.453 | 6.894 | 6.776 | 0.118 | 3.559 | 8.886 | 9.059 | 1.18 |
| all 54 nets | 813.7 | 333.8 | 479.9 | 281.1 | 228.1 | 53.0 | 198.8 | 216.8 | 236.9 | 2.21 |

Magic's surplus over OpenRCX on rca4 (479.9 against 216.8 fF) is therefore:

- 11.3 fF from the routes' own model (228.1 against 216.8),
- 53.0 fF of coupling to the cells' geometry (24 % of OpenRCX's total; 0.9–1.3 fF on a carry net, 0.1 fF on `done`, which runs over empty rows to its pin),
- 198.8 fF of extresist's second count.

The same double count is in the cells' own R+C extractions, and hence in the Liberty: their pin nets
hold 333.8 fF against 212.7 fF C-only (+57 %). Routes over a cell also load its internal nodes. In the
flat netlist, eofa_1's int2 has +1.1–1.5 fF over the cell's own 15.0 fF (+8 %), and int3 has up to +2.1
fF over 9.3 fF. No per-net SPEF can carry that.

## 3. Which is right, and the change

**For this kit, Magic's flat extraction is the right capacitance model.** It counts the coupling of a
route to the cells' li1/met1 under it. That coupling is real: Magic's met1-to-met2 overlap is 133.86
aF/µm², and OpenRCX's own `Metal 3 OVER 2` table puts a met2 wire over met1 at 1.43× its value over
field. OpenRCX cannot see it, whatever option or rules file it is given. On bare
routes the two agree (1 above).

**Magic's R+C flow over-counts every coupling capacitor.** That is a tool defect, not physics. But it
is the basis of the kit's Liberty (the cells' R+C extractions) and of every ngspice figure of the
macros. A SPEF from Magic's own flat R+C extraction puts block STA on that same basis. When the
extresist defect is fixed, or the flow works around it, the cells, the macro netlist and the SPEF will
all move together. An OpenRCX setting cannot reach the same result: OpenRCX has no view of the cells.

### The change

Commit 1c891bc, on main's 94e4f05. It was first made as f4f09e6 on 291631c (kept on branch
`wirecap-on-291631c`, with the tools at 45858dc); sections 1–3 were measured there.

- **`blocks/block.sh`**
  - after LVS, runs `macro/rc_extract.tcl` on the routed DEF, in its own folder `build/blocks/<top>/rc/`: 5 s for rca4, 10 s for rca8;
  - then runs `blocks/spef_magic.py`: 0.5 s for rca8.
  - The report gains a line `spef_magic <n> nets, wire <fF> (OpenRCX <fF>)`.
  - STA at every corner reads `<top>.magic.spef`.
- **`blocks/spef_magic.py`** writes `<top>.magic.spef`. For each net it takes every capacitor on the
  net's nodes in the flat netlist, less the net's pins in the cells' own R+C extractions
  (`build/ext/<cell>.rc.spice`, which the Liberty's pin capacitances and tables already hold). The result
  is written as grounded capacitance (OpenSTA grounds coupling anyway), spread over OpenRCX's nodes in
  OpenRCX's proportions; OpenRCX's connections and resistances are kept.
  - A net that is not found, or whose capacitance comes out below its pins', stops the run with an `ERROR:` line.
  - The per-net table goes to `build/blocks/<top>/spef_magic.txt`.
- **`blocks/spef.sh`** chooses `<top>.magic.spef` at every corner. That is one extraction, as ngspice
  uses one netlist at every corner. (As first made it fell back to OpenRCX when the file was missing;
  the merged change has no fallback: a missing file fails STA.)
- **OpenRCX still writes `<top>.spef` and `<top>.max.spef`.** The judge's `spef` line is unchanged; a
  `spef_magic` line and judge term were added on merging.
- **`macro/macro.sh`** kept its own extraction for the margins in the first version (on merging it
  copies the block's, the same commands on the same DEF). On rca4 the two netlists' capacitances
  agree at every node (largest difference 7·10⁻¹⁵ fF). The models step and main's timing step read the
  SPEF `blocks/spef.sh` chooses.
- **Other files:**
  - `Makefile`: `make block` and `make macro` depend on `build/ext/<cell>.rc.spice`.
  - `blocks/eofa_cmp/run.sh` and the messages of `tests/stages/60-figures.sh`, `90-blocks.sh` and `91-macro.sh` now name the SPEF.
  - README: the SPEF paragraph, the folder table, the eofa and allcells figures.
  - `docs/eofa_delays.txt` and `blocks/allcells/report.txt`, regenerated.
- **Tools** (`tests/wirecap/`, `tests/cases/wirecap/cases.py`, `blocks/netcap.py`): commit 205f361.

### Before and after

Command `bash tests/wirecap/sta_vs_spice.sh build <bits> <work>` (tools of 45858dc), on the builds of
`make macro BITS=4` and `BITS=8` at f4f09e6. Those builds have the same routes and OpenRCX SPEFs as
291631c, and ngspice runs the default five codes.

STA setup:

- the macro SDC without its `set_max_delay … -from u_fa_*/COUT*` lines;
- input transition 0.06 ns: the bench's 0.1 ns 0–100 % ramp in the Liberty's 20–80 % slew thresholds;
- `set_load 0.01`;
- inputs at 0.05 ns, the ramp's 50 % point, so that arrivals count from the ramp's start as
  `done_rise_ps` does.

ngspice is the worst `RTLAT … done_rise_ps` of `macro/rt_margin.tcl`.

The sum and carry-out figures come from `tests/wirecap/rt_outputs.sh` / `rt_outputs.py`: the bench's
deck cut to its first two codes, timing every output's rise. The worst code for each is a=0, b=all,
cin=0. All figures are in ns.

| block, corner | `done` ngspice | `done` STA, OpenRCX (before) | `done` STA, Magic SPEF (after) | slowest sum: ngspice / before / after | cout0: ngspice / before / after |
|---|---|---|---|---|---|
| rca4 tt | 4.328 | 3.979 (−8.1 %) | 4.310 (−0.4 %) | 3.031 / 2.756 / 2.977 (−1.8 %) | 2.944 / 2.648 / 2.888 (−1.9 %) |
| rca4 ss | 6.302 | 5.999 (−4.8 %) | 6.441 (+2.2 %) | 4.409 / 4.208 / 4.508 (+2.2 %) | 4.273 / 4.036 / 4.358 (+2.0 %) |
| rca8 tt | 6.686 | 6.066 (−9.3 %) | 6.601 (−1.3 %) | 5.063 / 4.615 / 4.991 (−1.4 %) | 5.010 / 4.530 / 4.931 (−1.6 %) |
| rca8 ss | 9.757 | 9.316 (−4.5 %) | 10.036 (+2.9 %) | 7.393 / 7.187 / 7.703 (+4.2 %) | 7.304 / 7.049 / 7.593 (+4.0 %) |

cout1 (ngspice in the a=all, b=0, cin=1 code) against STA after: rca4 2.790 / 2.794 at tt and
4.049 / 4.243 at ss; rca8 4.820 / 4.799 at tt and 7.028 / 7.439 at ss.

### Where the rest comes from

`tests/wirecap/hier.py` builds the block as its cells' own R+C extractions joined by one grounded
capacitor per net. Each capacitor is the net's total in a SPEF, so ngspice sees exactly what STA sees.
The same deck ran with that netlist in place of the flat one (`rt_outputs.sh … <netlist>`). `done` in
the a=0, b=all, cin=0 code, in ns:

| | flat R+C (the reference) | cells + Magic SPEF | cells + OpenRCX SPEF (nom tt, max ss) | STA, Magic SPEF | STA, OpenRCX |
|---|---|---|---|---|---|
| rca4 tt | 4.328 | 4.344 (+0.4 %) | 4.017 (−7.2 %) | 4.310 (−0.8 % against cells + SPEF) | 3.979 (−0.9 %) |
| rca4 ss | 6.302 | 6.331 (+0.5 %) | 5.897 (−6.4 %) | 6.441 (+1.7 %) | 5.999 (+1.7 %) |
| rca8 tt | 6.686 | 6.683 (−0.0 %) | 6.154 (−8.0 %) | 6.601 (−1.2 %) | 6.066 (−1.4 %) |
| rca8 ss | 9.757 | 9.758 (+0.0 %) | 9.062 (−7.1 %) | 10.036 (+2.8 %) | 9.316 (+2.8 %) |

The wire capacitance was the 6–8 % gap. With Magic's, the cells-plus-SPEF netlist simulates within
0.5 % of the flat extraction.

What is left is STA with the Liberty against ngspice on identical content. It is the same with either
SPEF: −0.8 to −1.4 % at tt and +1.7 to +2.8 % at ss. The path shows where it builds up (rca8 tt, STA
against cells + Magic SPEF):

- enc14_1 A0→E1: −8 ps;
- E→COUT: −1 ps;
- each of the six carry stages (CIN0→COUT0): −5 to −9 ps, 1–2 % of 0.5 ns;
- CIN→SUM: −8 ps;
- the completion tree: −25 ps;
- at ss each carry stage is +6 to +7 % instead.

One measured part of the tt remainder is enc14_1's C-element. The bench drives A0 and B1 at the same
instant, while the Liberty's arc has B1 settled first. On the cell's own extraction with 9 fF on E1
and 0.1 ns ramps, A0→E1 takes:

| corner | B1 1 ns earlier | together | difference |
|---|---|---|---|
| tt | 347.2 ps | 361.1 ps | +13.9 ps |
| ss | 504.8 ps | 528.1 ps | +23.3 ps |

### Main's timing check, before and after (1c891bc)

`make macro BITS=4` and `BITS=8` at 1c891bc ran main's flow with this change: the bench now times each
code twice, once with the carry-in last, and the timing step runs `macro/arcs.tcl` and
`macro/timing_check.tcl` against `tech/spec.tcl` (`model_over` 10 %, `sta_apart` 5 %). make macro took
432 s and 851 s and exits 1 on the timing check, as main's does.

`bash tests/wirecap/timing_with.sh <rca4|rca8> <openrcx|chosen> <dir>` (added with this report) runs that step again on the same
build and the same ngspice figures, with OpenRCX's SPEF (before) or the chosen one (after). With the
chosen SPEF its output equals make macro's own `build/macro/<mn>_timing.txt` line for line.

Totals:

| | rca4 STA lines | rca4 model lines | rca8 STA lines | rca8 model lines | all checks failed |
|---|---|---|---|---|---|
| OpenRCX SPEF (before) | 0 / 18 | 8 / 66 | 0 / 18 | 6 / 114 | 76 / 86 and 126 / 134 |
| Magic SPEF (after) | 5 / 18 | 50 / 66 | 4 / 18 | 91 / 114 | 29 / 86 and 37 / 134 |

Block STA against ngspice, from each check's STA lines (the port of the slowest ngspice figure;
spice ps, then STA):

| rca4 | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| operands → done rise | −8.18 % | −0.44 % | −4.87 % | +2.19 % ✓ |
| operands → sum1_3 rise | −9.26 % | −1.82 % | −4.64 % | +2.24 % ✓ |
| operands → cout0 rise | −10.25 % | −1.97 % | −5.64 % | +1.99 % ✓ |
| operands → done fall | −5.60 % | +0.49 % ✓ | −5.73 % | −0.32 % |
| operands → slowest sum fall | −7.12 % | −0.96 % | −6.83 % | −1.35 % |
| operands → cout0 fall | −8.15 % | −1.72 % | −7.89 % | −2.03 % |
| cin → done rise | −7.98 % | +0.66 % ✓ | −2.50 % | +5.11 % |
| cin → sum1_3 rise | −9.39 % | −0.64 % | −1.13 % | +6.98 % |
| cin → cout0 rise | −10.83 % | −0.81 % | −2.41 % | +6.82 % |

| rca8 | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| operands → done rise | −9.36 % | −1.31 % | −4.57 % | +2.84 % ✓ |
| operands → sum1_7 rise | −8.96 % | −1.46 % | −2.85 % | +4.17 % ✓ |
| operands → cout0 rise | −9.70 % | −1.61 % | −3.56 % | +3.94 % ✓ |
| operands → done fall | −8.30 % | −1.55 % | −8.12 % | −2.01 % |
| operands → sum1_5 fall | −9.03 % | −1.40 % | −8.55 % | −1.85 % |
| operands → cout0 fall | −8.81 % | −0.67 % | −8.35 % | −1.06 % |
| cin → done rise | −9.91 % | −0.91 % | −3.77 % | +4.51 % ✓ |
| cin → sum1_7 rise | −9.63 % | −0.93 % | −1.39 % | +6.75 % |
| cin → cout0 rise | −10.54 % | −1.10 % | −2.23 % | +6.51 % |

### Other blocks (1c891bc)

Both ran at 1c891bc with `taskset -c 5,6,7`.

- **`make block` (allcells, 65.6 s)**
  - the new step found all 52 nets: 525.7 fF of wire against OpenRCX's 231.6 fF (2.27×);
  - worst slack 6.632 / 5.188 ns at tt / ss, against 6.871 / 5.496 with OpenRCX.
  - The report is copied to `blocks/allcells/report.txt`, as `make lib` does.
- **`blocks/eofa_cmp/run.sh` (96.5 s; `docs/eofa_delays.txt` regenerated)**
  - eofa_1 against its Release 1 composition, tt, now: E→SUM fall 0.69×, E→COUT fall 0.93×, CIN→SUM 0.62×;
  - with OpenRCX: 0.72×, 0.98×, 0.63×.
  - The composition has more routed wire, so it gains more capacitance.
  - Every figure stays under the 0.999 that `tests/unmet_check.sh` asks.

### What is not met, and why

With the SPEF change, every figure is within 2.0 % below and 7.0 % above ngspice. Before, the spread
was 1.1–10.8 % below. Two things remain, and neither is wire capacitance: the cells-plus-SPEF netlist
simulates within 0.5 % of the flat extraction.

**STA 0.3–2.0 % fast at tt and on the falling edges at ss.** This is the Liberty's arcs against
simulation on identical content, as described above. One part is measured: enc14_1's simultaneous
inputs, +13.9 ps.

**STA 4.5–7.0 % slow on the carry-in paths at ss, over `sta_apart` on five lines.** eofa_1's
CIN0→COUT0 arc is 8.7 % slower in the Liberty than the cell itself when its side input has settled.

- In the macro, int2 has settled long before the carry arrives.
- `char/cellchar.tcl` ramps the side input (E1) at 0.3 ns and the switching input (CIN0) at 1 ns.
- At ss, E1→int2 has not finished 0.7 ns later.

The cell's own R+C extraction (`build/ext/ovtac_hv__eofa_1.rc.spice`) at STA's point in rca4 (CIN0
slew 0.472 ns at ss and 0.343 ns at tt, 28 fF on COUT0 and SUM1, the characterization deck's
connections) gives:

| corner | E1 0.7 ns before CIN0 (the characterization) | E1 3.7 ns before | Liberty bilinear |
|---|---|---|---|
| ss | 803.7 ps | 739.7 ps | 804.7 ps |
| tt | 505.7 ps | 504.1 ps | 507 ps |

Each carry stage therefore adds about 7 % at ss (section 3's path).

Both are characterization matters, for separate issues:

- time side inputs long enough to settle, which would move eofa_1's ss CIN arcs by about −8 % (done since: section 6);
- characterize C-element arcs with simultaneous inputs where the design switches them together.

The SPEF here only makes the wire capacitance right. A derate could cover the tt remainder only with a
figure read off this very comparison, which the rules forbid, so none is proposed.

## 4. Open: the extresist double count

- **What it changes.** It makes every R+C netlist of the kit heavier than Magic's own capacitance model:
  the cells (pin nets +57 % on rca4's cells) and the macros (wires +71 %, 479.9 against 281.1 fF).
  The Liberty, the macro's ngspice figures and, with this change, block STA all carry it, so they are
  consistent with each other. All of them are slower than Magic's model of the layout.
- **Proposed fix.** Remove the second count in `gen/extract.tcl rc` and `macro/rc_extract.tcl` together,
  for example by subtracting each processed node's coupling from its substrate capacitance. Alternatively,
  take a Magic release that fixes issue #550. Then re-characterize.
- **Not done here.** It changes the Liberty and every figure, and it is a separate issue.

## 5. The macro's Liberty model against block STA

`make macro`'s timing step (`macro/arcs.tcl`, `macro/timing_check.tcl`) times the Liberty model
(`macro/model.tcl`, OpenSTA `write_timing_model`) and the routed block at the same input (the SDC's
`set_input_transition`, the bench's ramp in the Liberty's thresholds, and 10 fF on every output). The
model's `done` rise comes out below block STA's: rca4 at tt, 4.160 against 4.260 ns (commit ef53001,
`make macro BITS=4`; `build/macro/timing/rca4/arcs_{model,block}_tt_025C_3v30.txt`).

The path to `done` runs through the sum and carry-out nets, which are also output ports (a0_0 → … →
u_fa_3/SUM1 → u_cd_1 → u_ct_0 → done). Block STA of the same routed block with `set_load 0` on the
`sum*` and `cout*` ports gives 4.1598 ns for a0_0 → done rise, the model's 4.1595 ns: the model's arcs
into `done` are timed with no external load on the other output ports, while the bench (and any top
level) loads them. The model is therefore optimistic on every arc whose path passes through another
output port's net, by the delay that port's load adds (about 100 ps for 10 fF here). Not fixed: the
macro would need its completion tree to tap the sum and carry nets ahead of output buffers, so that no
path runs through a port's net; that changes the macro's netlist and every figure of it.

## 6. Side inputs given time to settle (commit dc1e5fc)

`char/cellchar.tcl` ramped a C-element's side inputs from 0.3 ns and switched the arc's input at
1 ns. At ss, eofa_1's inner nodes had not settled 0.7 ns after the side input's ramp began (section 3:
CIN0→COUT0 803.7 ps against 739.7 ps settled). The bench now switches at 3 ns. The time was chosen from
runs of the bench with only `set t1` changed in a copy: eofa_1, its CIN0/CIN1 arcs, OV_CHAR_POINTS
"0.472 0.028 0.02 0.0005 0.75 0.06". The figures below are at 0.472 ns and 28 fF, in ps.

| t1 | ss CIN0→COUT0 rise | ss CIN1→SUM0 rise | tt CIN0→COUT0 rise | tt CIN1→SUM0 rise |
|---|---|---|---|---|
| 1 ns (before) | 804.0 | 1006.3 | 522.9 | 645.2 |
| 1.5 ns | 736.0 | 913.6 | 517.2 | 634.1 |
| 2 ns | 736.3 | 913.4 | 519.2 | 638.1 |
| 3 ns (now) | 739.2 | 919.3 | 520.5 | 641.0 |
| 4 ns | 740.0 | 921.0 | 520.8 | 641.6 |

- **3 ns against 4 ns.** The two lie within 0.2 % of each other. 2 ns would still be 0.6 % short.
- **Cost.** One full characterization of eofa_1 at ss took 125.3 s with t1 = 1 ns and 144.7 s with 3 ns on one core. c2_1 took 2.96 s and 3.27 s.
- **Liberty change (`make lib`, commit 69487a2, against 1a00d0f).**
  - eofa_1: the largest change at any point of a delay table is −19.6 % at ss, −4.2 % at tt and +3.1 % at ff.
  - eofa_2: −6.5 % at ss.
  - Every other cell, at every corner: within ±2.8 %.

The macros against ngspice, `done` rising after the operands. Before is `make macro` on ef53001; after is `make test` on 69487a2. The ngspice figures did not change (the same extraction).

| macro, corner | block STA before | block STA after | model before | model after |
|---|---|---|---|---|
| rca4 tt | −0.32 % | −0.66 % | −2.68 % | −3.03 % |
| rca4 ss | +2.34 % | −1.15 % | +0.09 % | −3.42 % |
| rca8 tt | −1.17 % | −1.66 % | −2.64 % | −3.13 % |
| rca8 ss | +3.02 % | −2.08 % | +1.63 % | −3.48 % |

**The ss lines were slow only because of the unsettled arcs.** With them settled, STA is faster than ngspice on the rising outputs at both corners, by 0.3–3.3 %. That is the same gap as at tt, so one cause remains, on both corners: the Liberty's arcs against the cells in the macro. Section 3 gives the measured part, enc14_1's inputs switching together. The side-input states of issue 25 are not yet measured here.

The carry-in paths at ss are no longer over `sta_apart`: rca4 cin sum1_3 rise went from +6.98 % to −1.74 %.

`docs/unmet.md` holds the rows as this run measured them. No derate was added.

## Times

All measured on this machine, 3 cores, `taskset -c 5,6,7`:

- `make macro BITS=4`: 288 s; `BITS=8`: 543 s. These ran at f4f09e6 with the five default codes.
- `make macro` at 1c891bc, main's flow with the double bench and the timing step: 432 s and 851 s.
- The new step in `blocks/block.sh` (Magic's flat R+C extraction, then `blocks/spef_magic.py`):
  5 s for rca4, 10 s for rca8. Of that, `spef_magic.py` takes 0.5 s.
- `tests/wirecap/run.sh` (8 cases, three extractions each): 15–22 s.
- `netsplit.py`: 2 s.
- `timing_with.sh`: under 10 s.
- `rt_outputs.sh` decks (two codes): 74 s (rca4 tt) to about 3 min (rca8), one ngspice thread each.
- `make block` (allcells): 65.6 s.
- `blocks/eofa_cmp/run.sh`: 96.5 s.
