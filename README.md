# OVTAC — thick-oxide standard cells for SKY130 asynchronous logic

`ovtac_hv` is a 3.3 V standard-cell library for sky130A built only from the kit's
`sky130_fd_pr__nfet_g5v0d10v5` / `sky130_fd_pr__pfet_g5v0d10v5` devices (L = 0.5 µm), made for
delay-insensitive, 4-phase return-to-zero dual-rail logic in an always-on 3.3 V domain.
Every cell is generated: hand-drawn leaves (`leaves/*.mag`: one n/p finger pair per topology,
source/drain columns, the rail-and-well piece and the tap body) are tiled by drive, wired and
labelled by Tcl procedures run in `magic -dnull -noconsole` (`gen/`), which write the .mag, GDS and
LEF. The CDL comes from separate transistor templates (`topologies/`), never from the layout.

## Two commands

```
make         # build every cell and view into build/ (tools on PATH, kit under $PDK_ROOT)
make test    # rebuild, then every check; the last line is "N passed, N failed"
```

Beside the clone, one package: `make test` (and `make check`, `make score`) installs liberty-parser
0.0.29 from PyPI into `build/venv` with `python3 -m venv` and pip, the Liberty reader of the leakage
and internal-power checks (issues 48, 49), so a fresh build's `make test` needs access to PyPI; without
it those checks fail (`build/venv.log` says why). Nothing else: the kit's published hvl figures the README, datasheets and
`make compare` print are a committed fixture (`tests/fixtures/hvl_reference.csv`, source named in
`tests/fixtures/README.md`). The kit's hvl GDS (the XOR check, `make compare`) is taken from
`$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hvl/gds` when the PDK has it, else from
`$SHARED/reference/hvl/gds` (`SHARED` defaults to `../shared`); where neither exists (a lone clone
on a PDK without hvl) the XOR runs against `sky130_fd_sc_hd` alone, which it always does, and the
`xor_kit` line says where it looked; the `xor_rename` damage case then renames an hd cell. A Tcl
error in any view writer is one `ERROR:` line naming the script (`gen/run.tcl`); every view is
written to a temporary name and renamed.
Every tool `make` runs gets the locale `C.UTF-8` (the Makefile exports `LC_ALL` and `LANG`), whatever
the caller's: with `LANG` unset KLayout read the kit's deck as US-ASCII and stopped on its UTF-8
characters (ORFS's `make drc`), and sort order, decimal points and Tcl's encoding follow the locale
too; `make tools` stops when the locale is not installed. No verdict reads a message cut at a fixed
width: a message holding the clone's path pushed the cause out of `rt_garbled`'s first 200
characters in a clone under a 51-character folder name.

Also: `make cell CELL=ovtac_hv__inv_2` builds one cell; `make lib` copies the regenerated views
(`lib/ovtac_hv.lef .cdl .v`, `lib/ovtac_hv_tech.tlef`, `docs/template.md`, this README's tables) over the committed ones;
`make block VERILOG=<netlist.v> TOP=<module> [SDC=<file>]` places and routes your gate-level
netlist with the library and checks the result; it exits non-zero when a check fails, a negative worst
slack at tt or ss included (see "Blocks" below).
`make macro [BITS=4]` builds the shuttle macro, the relative-timed ripple-carry adder `rca<BITS>`
(`BITS=8` the same way; see "The shuttle macro" below and `docs/bringup.md`); `EOFA=2` builds it
from eofa_2 (module `rca<BITS>_x2`, a point of the carry-drive sweep, `docs/rt_sweep.txt`).
`make check STAGE=<name>` runs one stage of the checks on the current build, `make check CELL=<cell>`
every per-cell check of one cell (see "Checks" below).
`.ci/run` runs `make test`. `make test` rebuilds everything from source (it starts from an
empty `build/`, whose first stage is `make`), so it does not depend on a previous `make`. Measured
on this machine kind (8 cores), commit 683c1b8, each a fresh clone on its own cores, the 2-core run
started when the 6-core one was in its build (and sharing the machine with two `make score` runs
for 3.5 minutes):

| | 2 cores: `CI=true taskset -c 0,1 bash .ci/run` | 6 cores: `taskset -c 2-7 make test` |
|---|---|---|
| `make` (29 cells, every view, 24 cells characterized on their R+C extraction at three corners) | 1428 s | 662 s |
| `make test` in all | 2811 s (46 min 51 s): 855 passed, 0 failed | 1790 s (29 min 50 s): 855 passed, 0 failed |

Both printed the same seeds and the same result table (check, item and verdict, line for line; the
messages differ only in the build folder's path and in the times). The largest stages on 2 cores
after `make`: the macros (rca4, rca8, rca4_x2: P&R, checks, margins, Icarus) 418 s, the damage
cases (375 faults) 268 s, the blocks (allcells, allcells_x6, the Yosys add4) 140 s, per-cell
DRC/LVS with the adders' function bench 120 s, the function checks 86 s, the adder cells against
their composition with the C-element figures and drive ratios 92 s, the Liberty checks 69 s. A
table of checks × cells and each stage's wall time are printed. The commit before this work
(2995cdd) ran 4226 s on 2 cores here while sharing the machine with a 6-core build.

Commit 79d50d4 (the checks in stages, `signoff/`, `macro/`), on another day: `taskset -c 0-3 make test`
3038 s while 1fc86b3's `make test` ran beside it on cores 4-7 in 3228 s (855 passed, 0 failed each, the
same result table line for line); then `CI=true taskset -c 6,7 bash .ci/run` in a fresh clone, alone on
the machine, 4328 s (72 min 8 s): 855 passed, 0 failed, the same result table. Each of its stages took
1.5 to 1.6 times as long as 683c1b8's 2-core run above, `make` too (2108 s against 1428 s), whose
sources these commits did not change; the macros 649 s, the damage cases 433 s, the blocks 224 s. That
run is over the 60 minutes a 2-core run may take: a row in `docs/unmet.md`.

Commit 1a00d0f (the macro timing checks of issue 23), on another day:
- `CI=true taskset -c 6,7 bash .ci/run` in a fresh clone, with an empty HOME, ran from 22:28 to 23:03: 919 passed, 0 failed. `make` took 1055 s of that, the macros 350 s and the damage cases 196 s.
- For its first 21 minutes, `taskset -c 0-5 make test` ran beside it in another folder: 1282 s, 919 passed, 0 failed.

## Where things are

| folder | what |
|---|---|
| `tech/template.tcl` | the template table (below); `tech/layers.tcl` routing-layer rules for the tech LEF |
| `leaves/` | hand-drawn leaves (`fp_np/fp_n/fp_p` finger pairs, `sdc_*`/`sd_*` source-drain columns, `rail`, `tap`) |
| `gen/` | `cells.tcl` (one definition per cell: function, pins, columns, routes), `tile.tcl` (tiler), `build.tcl` (one cell → mag/gds/lef), view writers (`cdl.tcl`, `verilog.tcl`, `tlef.tcl`, `leflib.tcl`, `docs.tcl`), `extract.tcl`/`extract.sh` (the cells' extractions) |
| `topologies/` | transistor templates that write the CDL |
| `lib/` | committed `ovtac_hv.lef`, `.cdl`, `.v`, the tech LEF `ovtac_hv_tech.tlef` (its own name: OpenROAD names a LEF library after its file) and Liberty `ovtac_hv__{tt_025C_3v30,ss_125C_3v00,ff_n40C_3v60}.lib` |
| `char/` | `corners.tcl` (corners, slews, loads), `cellchar.tcl` (ngspice bench, one process per cell and corner), `liberty.tcl`, `datasheet.tcl` |
| `docs/datasheets/` | one generated page per logic cell |
| `platform/ovtac_hv/` | the OpenROAD platform: `config.mk` (files, site, tap/fill/tie cells, layers), `make_tracks.tcl`, `tapcell.tcl`, `pdn.tcl`, `setRC.tcl` — numbers read from `tech/` |
| `signoff/` | the sign-off checks every flow runs (`make block`, `make macro`, the platform in ORFS, `make test`): `drc.tcl` (Magic drc(full) of cells and arrays), `klayout_drc.sh` (the kit's `sky130A_mr.drc`), `lydrc.sh` (`sky130A.lydrc` with FEOL), `hv_rules.drc`/`hv_rules.sh` (our thick-oxide deck), `lyrdb_markers.py`, `lvs.sh` (netgen), `tap_check.py`, `xor_check.py` (XOR against the kit), `array_plan.tcl`/`array_gds.py` (the abutment and tapped arrays), `gds_check.tcl`/`check.tcl` (Magic on a whole GDS), `block_judge.sh` (the one judge of a block's report) |
| `blocks/` | `block.sh` (`make block`), `flow.tcl` (OpenROAD), `merge_gds.py` (KLayout: the merged GDS), `netlist.tcl` (reads the views and the netlist and checks it before placement), `sta.tcl`, `annotation.tcl` (the signal drivers a SPEF leaves without parasitics; also read by `macro/rt_sta.tcl`), `platform_vars.sh` (the platform's variables as make reads `config.mk`; also read by `signoff/block_judge.sh`), `spef.sh` (the SPEF a corner reads), `spef_magic.py` (that SPEF from Magic's flat R+C extraction; `docs/wirecap.md`), `netcap.py` (net capacitances of a Magic netlist or a SPEF), `default.sdc`; `allcells/` the proof block (Verilog, SDC, committed `report.txt`); `eofa_cmp/` the adder cell against its Release 1 composition |
| `macro/` | the shuttle macro: `macro.sh` (`make macro`, in named steps), `rca.tcl` (netlist and SDC), `views.tcl` (LEF abstract), `model.tcl` (Liberty timing models), `rc_extract.tcl` (R+C extraction), `rt_margin.tcl` (the relative-timing margins in ngspice), `datasheet.tcl` |
| `tests/` | `run.sh` (the runner: `make test`, `make check`), `stages/NN-<name>.sh` (one stage each, in order; `common.sh` what they share), the library's benches and checks (`func.tcl`, `eofa.tcl`, `tie.sh`, `drive.tcl`, `c2perf.tcl` (the C-element figures), `resim.tcl` (the Liberty re-simulated), `arcsim.tcl` (its bench, apart from the characterization's), `libsta.tcl` (the Liberty as OpenSTA reads it), `sidestates.tcl` (a case's side-state rows against the Liberty), `rc_check.py`, `pin_check.py`, `port_order.py`, `sta_check.tcl`, `usage.sh`, `orfs.sh`, `threads.sh`, `rep_check.sh`, `rca_random.tcl`, `unmet_check.sh`, `rt_report.sh`, `table.py`), `seeds.sh` (the committed seeds), `score.sh` (`make score`), `damage/` (one file per damage case), `cases/` (netlists and scripts the checks read), `fixtures/` (files from elsewhere), `wirecap/` (the wire-capacitance study of `docs/wirecap.md`: Magic against OpenRCX on small cases and on the routed macros) |
| `build/` | everything generated (git-ignored): `build/gds/<cell>.gds`, `build/mag`, `build/lef`, reports |

A cell's views from its name: `build/{mag,gds,lef}/<cell>.*`, its entry in `lib/ovtac_hv.{lef,cdl,v}`,
its definition in `gen/cells.tcl` and its devices in `topologies/`.

## Template

Generated from `tech/template.tcl` (also in `docs/template.md`):

<!-- template:begin -->
| key | value | unit | meaning |
|---|---|---|---|
| `lib` | ovtac_hv | - | library name; cells are <lib>__<cell>_<drive> |
| `site_name` | ovtac_hv_site | - | the library's own SITE (CORE, symmetry Y) |
| `site_w` | 0.48 | um | site width = li1/met2 vertical track pitch |
| `cell_h` | 4.07 | um | cell height = 11 x met1 pitch |
| `m1_pitch` | 0.37 | um | met1 horizontal track pitch |
| `m1_offset` | 0.185 | um | first met1 track above the cell's lower edge |
| `li_pitch` | 0.48 | um | li1 vertical track pitch |
| `li_offset` | 0.24 | um | first li1 track right of the cell's left edge |
| `rail_w` | 0.48 | um | met1 rail width, centred on the cell's lower (VGND) and upper (VPWR) edge |
| `li_rail_w` | 0.22 | um | li1 rail width under the met1 rail, centred on the edge |
| `mcon_step` | 0.48 | um | rail mcon pitch (one mcon per site, at li1 track x) |
| `ndiff_y0` | 0.30 | um | mvndiff lower edge (nfet W counted from here) |
| `wn` | 0.75 | um | nfet finger width (X1 finger) |
| `pdiff_y1` | 3.31 | um | mvpdiff upper edge (lower edge = pdiff_y1 - wp, >= nwell_y0 + 0.33: hvdifftap.17) |
| `wp` | 1.50 | um | pfet finger width (X1 finger) |
| `nwell_y0` | 1.48 | um | n-well lower edge, >= ndiff top + 0.43 (hvdifftap.18/.24); n-well runs to the upper cell edge (shared with the flipped row) |
| `sdm_y` | 1.48 | um | NSDM (below) / PSDM (above) edge in logic cells (at the n-well edge); mask hints run to the cell edges |
| `tap_psdm_y1` | 1.10 | um | tap cell: PSDM upper edge (>= 0.38 below sdm_y: nsdm.1/psdm.1 across the abutment) |
| `tap_nsdm_y0` | 1.86 | um | tap cell: NSDM lower edge (>= 0.38 above sdm_y) |
| `sdm_band` | 0.38 | um | every cell, the tap too, has NSDM in its lowest and PSDM in its highest band of this height (nsdm.2/psdm.2), so rows offset by any number of sites meet implant to like implant |
| `hvntm_y1` | 1.235 | um | HVNTM mask-hint upper edge (ndiff top + 0.185) |
| `wn_hold` | 0.42 | um | nfet width of the state-holding (Q-gated) devices of C-elements |
| `wp_hold` | 0.42 | um | pfet width of the state-holding (Q-gated) devices of C-elements |
| `wn_in` | 0.48 | um | nfet width of buf_2's input stage (input capacitance within 1.2x the kit's) |
| `wp_in` | 0.96 | um | pfet width of buf_2's input stage |
| `wn_nor` | 0.42 | um | nfet width of OR2's NOR2 stage (input capacitance within 1.2x the kit's) |
| `wp_nor` | 0.62 | um | pfet width of OR2's NOR2 stage |
| `wn_rst` | 0.42 | um | nfet width of EOFA's int3 NAND (its sums reset later than its carries: the macro's relative-timing margin) |
| `wp_rst` | 1.50 | um | pfet width of EOFA's int3 NAND (full: the forward path unchanged) |
| `col_jog` | 0.34 | um | source/drain column where the diffusion steps between gates of different W: 0.25 wide diffusion past the wider gate (poly.7, holding the contact 0.055 from that gate and 0.04 inside the step) + 0.075 to the narrower gate's poly (poly.4) |
| `gate_l` | 0.50 | um | gate length (poly.13 MV minimum) |
| `col_sd` | 0.28 | um | source/drain column: 0.055 + 0.17 licon + 0.055 |
| `margin_x` | 0.15 | um | diffusion keep-out from left/right cell edge (half of diff/tap.15a 0.30) |
| `brk_w` | 0.30 | um | diffusion break column (diff/tap.15a) |
| `pc_y0` | 1.27 | um | poly contact lower edge (middle channel) |
| `pad_y0` | 1.19 | um | li1 input pad lower edge |
| `pad_y1` | 1.52 | um | li1 input pad upper edge |
| `polybar_y0` | 1.22 | um | poly strap joining fingers of one input, lower edge |
| `polybar_y1` | 1.49 | um | poly strap upper edge |
| `m1_route_tracks` | 7 1 6 2 5 8 9 | - | met1 tracks (index k: y = m1_offset + k*m1_pitch) the tiler may use inside a cell, in order of preference; 3 and 4 (the middle channel) stay free for pin access, 0 and 10 are the rails |
| `m1_extra_tracks` | 3 4 | - | middle-channel met1 tracks a cell uses only when the tracks above cannot join its nets (the adder cells), and then nowhere over a pin terminal (a router reaches every pin) |
| `pin_li_y0` | 0.28 | um | li1 pin shapes lie between pin_li_y0 ... |
| `pin_li_y1` | 3.33 | um | ... and pin_li_y1 |
| `tap_w` | 2.40 | um | tap_1 width (5 sites; its p-tap, 0.3 wide, 1.05 from either edge): the hole the p-tap cuts in Magic's generated HVNTM stays clear of the neighbours' HVNTM whatever the row across VGND holds (an inner row's tap; hvntm.1/.2). Taps of 2 to 4 sites failed (tests/cases/tap_hvntm_sweep.tcl) |
| `tap_max` | 30.0 | um | maximum distance between tap columns: LU.2/LU.3 need every diffusion within 15 um of a tap of its row or of the row sharing its substrate or well (inner rows keep every second column, alternating) |
| `drives` | 1 2 4 | - | drive strengths built by adding fingers |
<!-- template:end -->

Cell anatomy (bottom to top): VGND met1 rail on the lower edge; mvndiff 0.30–1.05 (nfet fingers
W 0.75); the middle channel with poly contacts and li1 input pads at 1.19–1.52; n-well from 1.48
(0.43 above the n-diffusion: hvdifftap.18); mvpdiff 1.81–3.31 (pfet fingers W 1.5, 0.33 inside the
n-well: hvdifftap.17); VPWR rail on the upper edge. Gates are 0.5 µm poly
columns, source/drain columns 0.28 µm. Outputs are vertical li1 strips, inputs li1 pads; internal
nets use li1 in the middle channel or met1 on the tracks at 0.555 and 2.775. Cells carry no taps:
`tap_1` (5 sites) is placed at row ends and in columns at most 30 µm apart, inner rows keeping every
second column (LU.2/LU.3: 15 µm to a tap of the row or of the row sharing its well or substrate).
HVI, HVNTM, NSDM and PSDM are written as mask hints running to the cell edges, so cells streamed
separately and abutted by a router stay clean. The leaves are checked against the template's
diffusion, well and implant edges before any cell is built (`ov_check_leaves` in `gen/tile.tcl`).

## Cells

Widths are measured from the generated LEF; the kit's are from `tests/fixtures/hvl_reference.csv` (the kit's published figures; source in `tests/fixtures/README.md`).

<!-- cells:begin -->
| cell | function | sites | width µm | area µm² | kit hvl cell | kit width µm |
|---|---|---|---|---|---|---|
| `ovtac_hv__inv_1` | Y = !A | 3 | 1.440 | 5.861 | inv_1 | 1.44 |
| `ovtac_hv__inv_2` | Y = !A | 5 | 2.400 | 9.768 | inv_2 | 2.4 |
| `ovtac_hv__inv_4` | Y = !A | 8 | 3.840 | 15.629 | inv_4 | 3.84 |
| `ovtac_hv__buf_2` | X = A | 7 | 3.360 | 13.675 | buf_2 | 3.36 |
| `ovtac_hv__buf_4` | X = A | 10 | 4.800 | 19.536 | buf_4 | 4.8 |
| `ovtac_hv__tiehi_1` | HI = 1 | 7 | 3.360 | 13.675 | conb_1 | 2.4 |
| `ovtac_hv__tielo_1` | LO = 0 | 7 | 3.360 | 13.675 | conb_1 | 2.4 |
| `ovtac_hv__or2_1` | X = A \| B | 7 | 3.360 | 13.675 | or2_1 | 3.36 |
| `ovtac_hv__or2_2` | X = A \| B | 8 | 3.840 | 15.629 | — | — |
| `ovtac_hv__ao21_1` | X = (A1 & A2) \| B1 | 9 | 4.320 | 17.582 | a21o_1 | 4.32 |
| `ovtac_hv__ao21_2` | X = (A1 & A2) \| B1 | 11 | 5.280 | 21.490 | — | — |
| `ovtac_hv__ao21_4` | X = (A1 & A2) \| B1 | 14 | 6.720 | 27.350 | — | — |
| `ovtac_hv__ao22_1` | X = (A1 & A2) \| (B1 & B2) | 11 | 5.280 | 21.490 | a22o_1 | 5.28 |
| `ovtac_hv__ao22_2` | X = (A1 & A2) \| (B1 & B2) | 13 | 6.240 | 25.397 | — | — |
| `ovtac_hv__c2_1` | Q = C(A, B) | 12 | 5.760 | 23.443 | (no C-element: a22o_1 + or2_1) | 8.64 |
| `ovtac_hv__c2_2` | Q = C(A, B) | 13 | 6.240 | 25.397 | — | — |
| `ovtac_hv__c2_4` | Q = C(A, B) | 16 | 7.680 | 31.258 | — | — |
| `ovtac_hv__c2r_1` | Q = C(A, B), RESET_B | 14 | 6.720 | 27.350 | — | — |
| `ovtac_hv__c2r_2` | Q = C(A, B), RESET_B | 16 | 7.680 | 31.258 | — | — |
| `ovtac_hv__c3_1` | Q = C(A, B, C) | 15 | 7.200 | 29.304 | — | — |
| `ovtac_hv__cd2_1` | Q = C(A0 \| A1, B0 \| B1) | 22 | 10.560 | 42.979 | — | — |
| `ovtac_hv__enc14_1` | E0 = C(A0, B0); E1 = C(A0, B1); E2 = C(A1, B0); E3 = C(A1, B1) | 45 | 21.600 | 87.912 | — | — |
| `ovtac_hv__eofa_1` | int1 = E0 \| E3; int2 = E1 \| E2; int3 = int1 \| int2; SUM1 = C(int2 & CIN0 \| int1 & CIN1, int3); SUM0 = C(int2 & CIN1 \| int1 & CIN0, int3); COUT1 = int2 & CIN1 \| E3; COUT0 = int2 & CIN0 \| E0 | 60 | 28.800 | 117.216 | — | — |
| `ovtac_hv__eofa_2` | int1 = E0 \| E3; int2 = E1 \| E2; int3 = int1 \| int2; SUM1 = C(int2 & CIN0 \| int1 & CIN1, int3); SUM0 = C(int2 & CIN1 \| int1 & CIN0, int3); COUT1 = int2 & CIN1 \| E3; COUT0 = int2 & CIN0 \| E0 | 68 | 32.640 | 132.845 | — | — |
| `ovtac_hv__tap_1` | tap | 5 | 2.400 | 9.768 | (tapvpwrvgnd_1 not in hvl) | — |
| `ovtac_hv__fill_1` | fill | 1 | 0.480 | 1.954 | fill_1 | 0.48 |
| `ovtac_hv__fill_2` | fill | 2 | 0.960 | 3.907 | fill_2 | 0.96 |
| `ovtac_hv__fill_3` | fill | 3 | 1.440 | 5.861 | — | — |
| `ovtac_hv__fill_4` | fill | 4 | 1.920 | 7.814 | fill_4 | 1.92 |
<!-- cells:end -->

How drives are built: every gate is one row of finger pairs (one nfet Wn 0.75 and one pfet
Wp 1.5 on a 0.5 µm poly column). X2 and X4 add finger pairs (2 and 4 fingers of Wn 0.75 / Wp 1.5, gates
strapped in poly). BUF_2/BUF_4 are a one-finger input inverter driving 2/4 output fingers.
OR2, AO21, AO22, C2 and C2R are the inverting gate (NOR2, AOI21, AOI22, AOI222 with Q fed back) followed by an
output inverter of 1, 2 or 4 fingers; only the output inverter grows with the drive.

Sized devices: a gate column may carry a size (`{g Q np hold}` in `gen/cells.tcl`), whose widths
are the template's `wn_<size>` / `wp_<size>`; the topology (`N`/`P` in `topologies/base.tcl`)
writes the CDL from the same keys, so layout and schematic cannot disagree. The fets are anchored
at the rail side of their diffusion; where a source/drain column lies between gates of different
width the diffusion steps inside it, and the column widens from 0.28 to `col_jog` 0.34 (0.25 of
wide diffusion past the wider gate for poly.7, holding the contact, then 0.075 to the narrower
gate's poly for poly.4). Used for: the Q-gated (state-holding) devices of C2 and C2R (all
drives; `hold`, 0.42 / 0.42); buf_2's input inverter (`in`, 0.48 / 0.96); or2_1's NOR2 (`nor`, 0.42 / 0.62). buf_4
and or2_2 keep full first stages (a small one made buf_4 25 % slower than the kit's, and or2_2
slower than before). No cell grew; the C-elements shrank (below). Measured on
the extracted netlists (tt, output held at the opposite rail; `tests/drive.tcl`), every family gives
2.00× (X2) and 4.00× (X4) the X1 output current in both directions (inv_1: 261 µA down, 235 µA up).
TIEHI/TIELO hold their output with two fingers (one 1.5 µm pfet gave 70 mV at ss 125 °C and 10 µA,
over the 50 mV mark) and a one-finger keeper on the other device's gate; the kit has one `conb_1`
(2.4 µm) giving both HI and LO.

## Logic and state cells

- OR2 = NOR2 + inverter sharing the rail column (7 sites, as the kit's or2_1).
- AO21 = AOI21 (gate order A1 A2 B1), a diffusion break, the output inverter (9 sites = a21o_1).
- AO22 = AOI22 (gate order A1 A2 B2 B1), a break, the output inverter (11 sites = a22o_1).
- C2 = the Muller C-element as an AO222 with Q fed back, Q = A·B + A·Q + B·Q, the two Q terms
  sharing one Q-gated device per network: n0 = !(A·B + Q·(A+B)). Pull-down n0-A-B-VGND and
  n0-Q-(A|B)-VGND, the pull-up its mirror, so neither network is more than two devices high (the
  series-parallel AOI222 put three pfets between VPWR and n0). One row, gate order Q A B A B, the
  last column shared with the output inverter; static CMOS, no keeper, no ratioed device. 12 sites
  (23.4 µm²) for c2_1; the kit has no C-element and builds the function from a22o_1 + or2_1 in
  18 sites (35.2 µm²).
- C2R = C2 with RESET_B: an nfet in series with the whole pull-down network and a pfet from VPWR
  to the internal node; RESET_B = 0 forces Q = 0 whatever A and B are. 14 sites (c2r_1).
- C3 = the three-input C-element in the same form: n0 = !(A·B·C + Q·(A+B+C)), three devices in
  series for A·B·C, one Q-gated device per network, the output inverter; 15 sites.
- CD2 = completion of two dual-rail pairs, Q = C(A0|A1, B0|B1): a NOR2 per pair, the C2 core on
  the two NOR outputs, whose feedback inverter holds C(an, bn) = !Q, and the output inverter
  (22 sites; an or2_1 per pair and a c2_1 take 26).
- ENC14 = dual-rail A, B to 1-of-4, E0 = C(A0, B0), E1 = C(A0, B1), E2 = C(A1, B0), E3 = C(A1, B1):
  four C2 cores with their output inverters in one row, every other one mirrored (45 sites against
  48 for 4 × c2_1). Each core's diffusion is one path whose ends are its Q-gated source column and
  its output column (the two odd nodes of its diffusion graph), so no column can be shared between
  cores and the three diffusion breaks are the fewest possible; the 0.85× area target stays in
  `docs/unmet.md`. Its arcs and leakage states apply valid codes only (`rails` in `gen/cells.tcl`: at
  most one of A0/A1 and one of B0/B1 high), so each input needs a copy per output it switches (8
  copies for 8 arcs), and its tables are separable (17 of 49 points simulated, below).
- EOFA = the early-output full adder of the reference paper, equations (1)–(4): NOR2s of (E0, E3)
  and (E1, E2) with their inverters (int1, int2 = OR1, OR2), a NAND of the NOR outputs (int3 =
  OR3), each sum rail an AO22 merged into its C-element (SUM1 = C(int2·CIN0 + int1·CIN1, int3),
  SUM0 with CIN0/CIN1 exchanged) and AO21 carry rails (COUT1 = int2·CIN1 + E3, COUT0 = int2·CIN0 +
  E0). `ovtac_hv__eofa_1` is one row of 60 sites (117.2 µm², 0.69× the 170 µm² of the paper's gate
  list from Release 1 cells); it is wider than a segment of a block's first or last row (57 sites)
  and sits in an inner row (119 sites, the platform's alternating tap columns). Every piece of it but the two carry cores has one
  VGND/VPWR end, so a diffusion run holds at most two pieces and 9 runs (8 breaks) is the least;
  the order of the runs was searched off-line against the tiler's own spacing rules (the first
  draft's order needed 8 met1 tracks where 7 reach), and the routing is given as per-net channel
  hints that the tiler checks like any route (`gen/cells.tcl`). The middle-channel tracks 3 and 4
  carry two nets, clear of every input pin. Every pin the tiler joins on met1 (it becomes a met1
pin) must keep a via1 on the block router's grid that clears every other met1 shape, on the pin or
reached from it inside the cell (`ov_m1_pin_reach` in `gen/tile.tcl`); a first eofa route left E0
between two bars with no such via, and OpenROAD's detailed router repaired it without end. **It is not clean alone between two taps**:
  with a tap on either side (the requirements' test, "each cell placed between tap cells"), Magic
  drc(full) reports LU.2/LU.3 (n- and p-diffusion over 15 µm from a tap), eofa_1 5 errors and
  eofa_2 15, the same mirrored: the cell's middle is 15.45 µm (eofa_1) and 17.37 µm (eofa_2) from
  either tap's diffusion. It has no tap of its own; drawing one in is not done (docs/unmet.md). The
  kit deck, sky130A.lydrc and hv_rules give 0 there, and Magic gives 0 in the inner row of the
  three-row array and of every block, the only row a block places it in (rows above and below hold
  a tap column within 15 µm). It is LVS-clean against `topo_eofa`, and its function bench
  (`tests/eofa.tcl`, below) passes at tt and ss; a copy with CIN0 and CIN1 swapped fails both
  (damage case `input_swap` on CIN0 and CIN1). It is in the library with every view (LEF, CDL, Verilog with
  its C-elements as UDPs, Liberty at three corners, datasheet) and in the allcells block, fed by
  enc14_1's code and a dual-rail carry-in. Its arcs and leakage states apply valid codes only
  (one-hot E, dual-rail CIN: 12 copies for 20 arcs, 31 leakage states); eofa_1's tables are
  simulated at every grid point, eofa_2's are separable (below). Against the same adder composed of Release 1 cells (3 or2_1, 2 ao22_1, 2 ao21_1,
  2 c2_1), both routed by the block flow and timed by OpenSTA with the SPEF of Magic's flat R+C
  extraction (`docs/wirecap.md`), 0.1 ns inputs and 10 fF loads (`blocks/eofa_cmp/run.sh`, run by
  `make test`; `docs/eofa_delays.txt`): E→SUM early reset 1.132 against 1.633 ns at tt (0.69×; ss
  0.71×), CIN→SUM 0.497 against 0.802 ns (0.62×; ss 0.67×), E→SUM rise 0.77× / 0.77×, E→COUT fall
  0.960 against 1.033 ns (0.93×; ss 0.91×). With OpenRCX's SPEF, which sees none of the cells under
  the routes, they were 0.72× / 0.73×, 0.63× / 0.69×, 0.82× / 0.81× and 0.98× / 0.96× (the composition
  has more routed wire). E→COUT fall was 0.940 against 0.936 ns (1.004×) with the platform's previous
  2-site tap and OpenRCX's SPEF: the cell is the same, the two blocks' floorplans and routes are not. The NAND of int3 pulls down through narrow nfets (template `wn_rst` 0.42 µm,
  `wp_rst` 1.5 µm): in the early reset int3, and with it both sums, falls later (E→SUM fall 0.877 →
  1.032 ns at tt, 1.273 → 1.545 ns at ss in the Liberty), while int3 rises as before (E→SUM rise
  0.925 → 0.920 ns) and E→COUT fall is a little faster (0.911 → 0.898 ns): that is what makes the
  macro's relative-timing margin positive (below). The knob was chosen on the extracted netlist
  with ngspice before it was drawn: with the COUT load at 30 fF and the SUM load at 10 fF, t(SUM↓) −
  t(COUT↓) after E1 falls went from −174 to −3 ps at tt and from −227 to +70 ps at ss (a narrow
  SUM inverter nfet instead: −114 / −126 ps; doubled COUT inverters: −139 / −177 ps). The paper's 0.238 / 0.301 / 0.063 ns (direct sum reset, sum reset through the
  carry, their difference) are from a 32/28 nm library, for comparison only.
- `ovtac_hv__eofa_2` (`ov_eofa_cols 2`) doubles every output inverter (SUM0, SUM1, COUT0, COUT1) and
  the int2 inverter, which drives both carry cores and both sum cores across the row (doubling only
  the output inverters slowed the carry's early reset: they load the carry cores); the rest, the
  NAND's narrow nfets too, is eofa_1's. One row of 68 sites (132.8 µm²), in an inner row of a block
  like eofa_1, with every view and check eofa_1 has (the function bench at tt and ss, the allcells
  block, where it takes eofa_1's carry). Against the same composition: E→SUM early reset 0.71× tt /
  0.73× ss, E→COUT fall 0.90× / 0.88×, CIN→SUM 0.56× / 0.58×, E→SUM rise 0.67× / 0.67×
  (`docs/eofa_delays.txt`).
- A cell's function (`gen/cells.tcl`) is one or more statements `NAME = EXPR` separated by `;`,
  with `C(…)` for a C-element (`gen/logic.tcl`); the Verilog, the Liberty (functions, one
  statetable for all C outputs), the characterization's arcs and the function checks' expected
  values are all read from it. Arcs of a cell that holds state are found on this logic model: the
  other inputs rise before the switching input, fall (only) after it switched the output, and its
  fall switches it back. Cells of several outputs name an arc `<input>><output>`.
- In Verilog the C-elements are user-defined primitives (`ovtac_hv__udp_c2`, `ovtac_hv__udp_c2r`)
  with `?` and `-` rows; reset dominates.

Internal nets are joined by the tiler's channel router (`ov_route` in `gen/tile.tcl`): li1 in the
middle channel or a met1 track inside the cell (tracks 1, 2 and 5–9; tracks 3–4 stay free so that
input pads can be reached), two channels joined through one terminal when one does not fit.

### C-element figures against the targets

`tests/c2perf.tcl` on Magic's R+C extraction (`extresist`), 10 fF load, inputs ramping full swing
in 0.1 ns, the last-arriving input 2 ns after the first (worst of A-last and B-last), energy drawn
from VPWR per full Q cycle with the load. Figures from `make test` (they are printed at its end):

| c2_1 | Q↑ ps | Q↓ ps | Q tran ↑/↓ ps | energy fJ | target (issue 11) |
|---|---|---|---|---|---|
| tt 27 °C 3.3 V | 346 | 385 | 196 / 170 | 322 | ≤ 420 ps, tran ≤ 200 ps, ≤ 350 fJ |
| ss 125 °C 3.0 V | 501 | 545 | 276 / 249 | 267 | ≤ 620 ps |

All four targets are met (no C-element row is left in `docs/unmet.md`). The series-parallel
AOI222 (gate order A Q Q B A B, Q-gated devices 0.42 µm, 13 sites) gave 436 / 485 ps, 236 / 211 ps
and 362 fJ at tt and 639 / 695 ps at ss on the same bench: its Q↓ waited for n0 to rise through
three full pfets in series (VPWR-(A|B)-(A|Q)-(B|Q)-n0), and no pull-up order, wider pfet or
2-finger output inverter tried fitted the targets in 13 sites. Sharing the Q device of the A·Q
and B·Q terms keeps the same logic with two devices in series, one Q-gated device fewer per
network (less load on Q and on n0) and one site less. The other C-elements, worst edge at tt
before → after (R+C, same bench): c2_2 496 → 390 ps, c2_4 618 → 489 ps, c2r_1 602 → 465 ps,
c2r_2 688 → 458 ps; c2_2, c2_4 and c2r_1 are each one site narrower, c2r_2 keeps its width and
now has narrow Q-gated devices too.

## DRC: three kit decks and our own thick-oxide rules

No single deck covers every thick-oxide rule of the SKY130 periphery rules, so `make test` runs
four, each on every cell alone between two taps (`TAP|cell|TAP` in one row, and the same mirrored
about the x axis; every cell, whatever its width), on the three-row abutment array and on every
block's merged GDS, and each must report 0, with one exception that does not hold: **eofa_1 and
eofa_2 alone between two taps fail Magic's LU.2/LU.3** (5 and 15 errors an orientation; EOFA,
above). They stand as listed misses: the `magic_drc` line passes only when `docs/unmet.md` has the
cell's row naming exactly that count and those rules in each orientation (`tests/drc_listed.sh`),
and fails when the count changes by one or the row is gone, or when a cell is clean and still
listed. Up to commit 003d7c6 the per-cell Magic run put a cell wider than a tap pitch in the inner
row of three (where it is clean) and printed `PASS` under "between two taps", and the kit deck ran
on each cell alone, not between taps. Case c-04 (`tests/fixtures/c-04`, issue 47) places its
arrangements from its own table apart from this plan (`tests/case_c04.sh`) and must agree:

| run | what it covers here | blind to |
|---|---|---|
| Magic `drc(full)` (`sky130A.tech`) | widths, spacings, enclosures of every drawn layer, poly.13 (MV L 0.5), diff/tap.14–17/19 (MV), hvntm.1/.2 on the generated HVNTM, nwell.8, LU.2/LU.3 (15 µm to a tap) | hvdifftap.18/.24 (checks 0.34, not 0.43), hvdifftap.20 (0.13, not 0.43), hvntm.3/.5/.6a/.10 |
| `sky130A_mr.drc` (feol, beol, offgrid) | back-end layers, licon/mcon/via rules, hvi.1/.2a, hvntm.1/.2, nwell.9, off-grid | no hvdifftap.* relational rule, no LU |
| `sky130A.lydrc`, `FEOL = true` (`signoff/lydrc.sh`, read from the PDK at run time) | hvdifftap.14–25 (n+ diff to n-well 0.43, p+ diff and n+ tap in n-well 0.33, p+ tap to n-well 0.43), hvi.*, hvnwell.8, hvntm.1/.2/.4 | poly.13 (codes 0.35), hvntm.3/.5/.6a inside HVI, LU |
| ours, `signoff/hv_rules.drc` | hvntm.3, hvntm.5, hvntm.6a, hvntm.10, hvi.5: the rules that apply and no deck above checks | — |

`docs/drc_coverage.md` lists every hvi.*, hvntm.*, hvdifftap.*, hvpoly.*, hvnwell.*, diff/tap.14–26,
poly.13 and LU.* rule, whether it applies and which run checks it. A lone cell shows `hvdifftap.17`
at its left and right edges in `sky130A.lydrc` (n-well 0.15 beyond the p-diffusion there); in a
row its neighbour's n-well covers it, which `TAP|cell|TAP`, the array and the blocks show (0
markers). The lydrc deck found the n-diffusion 0.35 from the n-well in the first template (now
0.43), and our own check found `fill_1`'s widened HVNTM 0.11 from a neighbouring tap's p-tap
(hvntm.6a asks 0.185; the tap's p-tap is now 1.05 from its edges).

## Checks, and the damage that proves each one bites

`make test` starts from an empty `build/`, rebuilds every cell and view, runs every check below,
prints a table of checks × cells, each stage's wall time and, last, `N passed, N failed`. The checks
run in stages (`tests/stages/`: cells, array, xor, tie, function, drive, figures, liberty, cases,
views, usage, blocks, macro, threads, orfs, bad-input, damage); `make check STAGE=<name>` runs one of them again on
the current build (the later stages read what earlier ones wrote), `make check CELL=<cell>` every
per-cell check of one cell, `make check` every stage without the rebuild. A stage that stops is a FAIL.
A block's report (`build/blocks/<top>/report.txt`, one `<key> <value>` line per figure and check) is
judged by one script, `signoff/block_judge.sh`, for `make block`, `make macro` and the test's blocks.
Per cell: Magic `drc(full)`, the kit KLayout deck (feol, beol, offgrid), `sky130A.lydrc` with
FEOL and `signoff/hv_rules.drc`, each on `TAP|cell|TAP` and its mirror (eofa_1 and eofa_2 in Magic:
listed misses, above), netgen LVS
(match, no property error under the kit's setup (W and L within 1 % of their mean), and the CDL's
`.SUBCKT` line in the layout's port order: netgen matches ports by name, `signoff/lvs.sh` compares the
order; case c-05 of issue 51, `tests/fixtures/c-05`, run by the cases stage through
`tests/case_c05.sh`: ao21_1 with A1 and B1 exchanged in its `.SUBCKT` line fails, its XMNB1 (no
parallel fingers) W 0.75 → 0.758 µm and L 0.5 → 0.506 µm fail, W 0.757 µm passes), XOR against every kit cell, LEF-vs-GDS pins, function on the
extraction at tt and ss against the Verilog, drive ratios, one Liberty arc a corner re-simulated
in every side state that switches it, every Liberty entry against every input's simulation at the
tables' middle point and the function or statetable against the function bench's levels.
Library: a three-row abutment array (Magic and the three KLayout runs), tie cells under load, OpenSTA on every
Liberty, OpenROAD reading the LEFs, committed views equal to regenerated ones, the R+C extraction
repeatable under another environment and path (`tests/rep_check.sh`), bad input.
Block: the allcells block (routing violations, utilisation, taps (`signoff/tap_check.py` on the DEF: a
tap at both row ends, a row's taps with those of the row above, and with those of the row below, at
most `tap_max` apart), the four DRC runs on the merged GDS, LVS, STA at tt and ss with the SPEF of
Magic's flat R+C extraction; its wall time is printed, not judged).
Threads: every ngspice bench (characterization, function, adder, tie, drive, C-element figures,
relative-timing margins, re-simulation) runs on a small cell and its decks run again under strace,
which counts the threads ngspice creates: one (`tests/threads.sh`).
Figures: the C-element's (`tests/c2perf.tcl`), enc14_1's area, eofa_1's delays against its Release 1
composition (`blocks/eofa_cmp/run.sh`: both routed, OpenSTA) and the macro's relative-timing
margins, each against its target: a figure that misses must have its row in `docs/unmet.md`, and a
row whose figure meets must leave it (`tests/unmet_check.sh`).
Macro: `make macro` for rca4 and rca8 (routing, the four DRC runs, LVS, STA, the views), 300 random
4-phase codes through each routed netlist in Icarus, the relative-timing margins in ngspice.
Cells drawn but not yet in the library's views (`gen/cells.sh pending`; none at present) get
Magic `drc(full)`, the kit deck, `sky130A.lydrc` and `hv_rules` between taps and LVS against their
own CDL (`build/pending/ovtac_hv_pending.cdl`, from `topologies/`). The adder cells (eofa_1) also
get the adder's function bench (`tests/eofa.tcl`) on the extraction with parasitics at tt 27 °C 3.3 V and ss 125 °C 3.0 V: every
valid code (one-hot E, dual-rail CIN), 10 fF on every output, once E before CIN (then the early
reset: E drops while CIN stays valid, then CIN drops) and once CIN before E; every output is
sampled after every step against the cell's logic model (before CIN, SUM stays spacer and COUT is
already valid for E0/E3; after the early reset SUM and COUT are spacer), and at every valid code
the internal nodes int1/int2 (probed by name in the extracted netlist) give exactly one high sum
term and one high carry term of equations (1)–(4). The figures not yet met (`docs/unmet.md`) are
printed right before the closing line; a figure `make test` measures (the C-element's, enc14_1's area) that
misses its target without a row there, or meets it with a row still there, fails the run.

Nothing that gates `make test` is drawn anew: every draw uses a committed seed (`tests/seeds.sh`,
printed in the run's header: the re-simulated arcs, the random table points, the macro's random
codes, the length of the environment the extraction is repeated under), and `SEED` is not read.
The damage cases are a fixed list, `tests/damage/faults.txt`, written by `tests/damage/faults.tcl`
from the cells' definitions and the blocks the run builds (the committed list must be what the
script writes today: `fault_list`): every fault kind on every design it applies to, one result
line per fault and design. Each case (`tests/damage/<case>.sh <build> <testdir> <item>...`, an
item `<design>[:<arg>...]`) builds its damaged copy under `build/test/damage/<case>/`, never in
the sources (a cell is rebuilt from a copy of the sources whose `gen/cells.tcl` ends with the
deliberate test bug, saying so), and passes only when the named check fails with a message naming
the rule, net, pin or arc. A case with `# batch` in its head runs all its copies in one check run
(one Magic, KLayout or XOR run), attributing results to each copy.

| case | on | damage | caught by |
|---|---|---|---|
| `spacing` | every cell | met1 patch 0.07 µm from the VGND rail | Magic DRC between taps, `met1.2` |
| `tapped_drc` | every cell; case c-04 | the kit deck on `TAP\|cell\|TAP` of a copy with that met1 patch; Magic's report removed and cut; a listed cell's count one up and one down in each orientation, its row taken out, and the earlier plan (the cell in the inner row of three); a row added for a clean cell; c-04's table garbled and removed, eofa_1 one grid step (0.005 µm) off, its listed count one up and one down in each orientation | the kit deck (`m1.2` in that cell's rows); `tests/drc_listed.sh`; `tests/case_c04.sh` (the changed arrangement's line alone) |
| `contact` | every cell with inputs | the poly contact under its first input pin removed | LVS (pin/net mismatch) |
| `input_swap` | every cell with an input pair whose swap changes the function (every input and held state): AO21 A1 ↔ B1 and EOFA CIN0 ↔ CIN1 as the requirements name them, else the first such pair | the cell rebuilt with the pair swapped | LVS and the function check (the adder's bench for the adders) |
| `feedback_cut` | every cell that holds state | its first state-holding gate (`np hold`, else the first gate of a C output) on a net of its own | LVS and the function check (hold vectors; the adder's bench) |
| `lvs_tol` | every cell with devices; case c-05 | its first CDL device's W, and its L, each wider and narrower by the least whole nm past netgen's tolerance in the kit's setup (1 % of the mean of the two values; W on the device's parallel fingers, which the setup adds: inv_2's first n-finger 0.75 → 0.766, its fingers 1.5 → 1.516), and by one nm less (must pass) | LVS property error on the past copy, naming a device of that parallel group and the property (W for an L past the tolerance on one of several fingers: it no longer merges with them) |
| `port_swap` | every cell, each pair of neighbouring ports in its `.SUBCKT` line; case c-05; the first cell of each kind and eofa_1 (the most ports); the views | the pair exchanged in a copy of the CDL (devices unchanged); the cell rebuilt with its layout's first two port indices exchanged; the `.SUBCKT` line removed (netgen stops), cut (its last port dropped), given a second time with two ports exchanged (netgen keeps the last) and continued on a `+` line (must pass); a copy of `signoff/lvs.sh` asking netgen for the ports of a cell the schematic lacks; two ports of inv_1 exchanged in the CDL, the LEF and the Verilog, the CDL removed | LVS, naming the cell and both ports (a second definition by netgen's word for it); `tests/port_order.py`, naming inv_1 alone |
| `lef_pin` | every cell with pins | its first pin's first rectangle moved by one li1 pitch | LEF-vs-GDS pin check (`tests/pin_check.py`), naming that cell and pin only |
| `xor_rename` | every cell | a kit cell (its hvl counterpart, else inv_1; hd where no hvl GDS is at hand) saved under its name | XOR against the kit cells |
| `ndiff_well` | every cell with devices | the n-diffusion moved 0.1 µm towards the n-well | `sky130A.lydrc` between taps, `hvdifftap.18` in that cell's rows |
| `hv_rules` | every cell with devices (each between two taps, unflipped and mirrored) | five copies: HVNTM cut to 0.1 above the n-diffusion, HVNTM 0.1 from the p-diffusion, HVNTM 0.1 from the left tap's p-tap, HVNTM outside HVI, a low-voltage n-well 0.5 from HVI | `signoff/hv_rules.drc`, naming hvntm.3, .5, .6a, .10 and hvi.5 in that cell's rows |
| `tap_narrow` | the tap | tap_1 drawn 2 sites wide | the tap's HVNTM sweep over every logic cell, hvntm.1/.2 |
| `liberty_delay` | every cell with arcs, every corner | the table value the re-simulation checks halved (in the slowest state's group) | the re-simulation check, naming the arc |
| `liberty_interp` | every cell with arcs, every corner | every timing table of the cell 7 % slow | the random-point check, naming the points |
| `liberty_limit` | every cell with arcs, every corner; the first planned arc whose states differ | at the re-simulated grid point: the fastest state's table 10.1 % above its simulation, the slowest state's 10.1 % below, the table without a state 2.1 % below the slowest; a copy of the check taking the fastest state for the slowest (events in either order) | the re-simulation check, naming the state or the table without a state; the copy must miss the last damage |
| `liberty_power` | every cell with arcs, every corner; c2_1 at tt, inv_1 at ss; case c-03 | at the re-simulated grid point: the internal-power entry 1.01 times the limit (10 %, or 2 % of the event's supply energy where larger) above its least simulated event and below its greatest; 0.99 times (must pass); rise and fall swapped, the groups removed, an entry garbled, the simulation removed; each c-03 row each side and inside, its rows garbled and removed; a bench copy with the side change inside the rise's window | `tests/resim.tcl power` (that cell alone), `tests/powercase.tcl check`; the bench copy's c2_1 against c-03's row |
| `liberty_entry` | every cell with arcs, at one corner (the corners in turn); inv_1 at tt for the header, the limits and the inputs; ao21_1 at tt for the greatest in either order | its first arc's delay, transition and internal-power entry at the sweep point, its first `when` group's delay and its first pin's capacitance the 4-digit number just past the limit (5 %, `power_rel`, 5 %) above and below, and just inside (must pass); its `timing_sense` turned, `timing_type` made one-edge, the pair of its tables that differ most exchanged, a `when` and an `sdf_cond` turned, the least state's table written for the greatest, its timing and internal-power groups removed, `max_capacitance` halved, its function negated, a statetable row changed; `default_max_transition` one slew lower, `time_unit`, a slew threshold, the temperature and a voltage map changed, `dont_use` and an input pin's `max_transition` added, the area 0.2 % larger; a cell's sweep, a line of it, its capacitances, a line of them, the limits, the Liberty, the samples and a sample removed or cut; ao21_1's least state's table against its events reversed, and copies of the check taking the least event and the least capacitance (planted bugs) | `tests/libentry.py` (`tests/libfunc.py` for function and statetable), that cell alone, naming the arc or pin and the entry; the planted bugs pass the least state's table and fail the committed capacitances |
| `leakage` | every cell, every corner; c2_1, inv_1 at tt; case c-02; rca4 at tt and ss | the state of most and of least leakage and `cell_leakage_power` the 3-digit number just past the limit (5 % or 0.001 nW of the simulation) above, and at tt and ss below; just inside on each side (must pass); every value doubled, two states exchanged, a state removed, twice, garbled, the unit 1pW, the simulation removed; a bench copy without its gmin; c-02's rows garbled and removed, its Liberty one step off; the macro's leakage just past the limit above and below, its datasheet's and the README's figure one digit off | `tests/leaksim.tcl check` (that cell alone), `case`, `macro`, `docs` |
| `side_case` | every CI row of `tests/fixtures/c-01`, each of its arcs and points | the row's state table 10.1 % above and below the row (9.9 % must pass), the table without a state 2.1 % below the slowest row (1.9 % must pass); a copy of the check, and of the Liberty writer's `tabmax`, taking the least; the rows and the Liberty removed and garbled | `tests/sidestates.tcl`: that row or arc alone, every other passing; the writer's copy fails the case |
| `block_drc` | every block (allcells, allcells_x6, add4, rca4, rca8, rca4_x2, orfs_add4) | a met1 square 0.07 µm from an instance's rail in the merged GDS | kit KLayout deck, `m1.2` |
| `block_lvs` | every block | one input of one instance moved to another net | block LVS |
| `tap_sparse` | every block with a tap column (not add4, whose rows are narrower than a tap pitch) | the DEF without the tap columns of its inner rows (row ends kept), merged again | the tap check (`signoff/tap_check.py`) and Magic `drc(full)`, LU.2/LU.3 |
| `block_report` | every block `blocks/block.sh` builds | each line of its report that `signoff/block_judge.sh` reads taken out, and its value made a non-number (the slack and the unannotated count of each corner apart); each corner's worst slack one step past the limit (-0.001 ns) and at it (0.000, must keep every verdict); the report removed; the report cut after its lvs line | the judge: that line's terms FAIL (that corner's met term alone for -0.001) and every other term keeps its verdict; a corner the platform times (its LIB_FILES, LIB_FILES_SS) without its sta line FAILs |
| `block_net` | every block `blocks/block.sh` builds | its own netlist with a tiehi_1 added on a net a cell output drives and on an input port's net (two drivers), an instance input moved to a wire nothing drives, an output port's driver moved off it, an instance input tied to `1'b0`, an output port joined to an input port, an instance's pins by position, its VPWR on a signal net, the outputs declared inout, the netlist cut in the middle and removed; one more reader on a driven net and a driven net nobody reads (inside the limit: must pass) | `blocks/netlist.tcl`, the check `make block` runs before placement: one ERROR line naming the net and the pins or port at fault |
| `macro_timing` | rca4 and rca8 at tt and ss (the list in `tests/damage/faults.tcl`) | a model or STA delay of the timing step's copies 0.1 ps past its limit on each side (and one at the limit); an arc missing or extra; the model's arrivals removed, an ngspice delay garbled; the slowest code and the slowest sum port moved first or last; bit 0's or the last bit's operands late in a copy of the SDC; the least relative-timing margin moved to ±0.1 ps; the SPEF of `macro/rt_sta.tcl` removed or cut in half; one rail of the least stage's carry or sum loaded 200 fF; the unmet list's timing rows missing or stale | `macro/timing_check.tcl`, `macro/rt_sta.tcl` and `tests/timing_verdict.sh`, naming the line, the stage or the rail |
| `extraction_env` | the cells re-extracted (enc14_1, c2_1) | one capacitance's last digit changed in the reference R+C netlist | the extraction repeatability check (`tests/rep_check.sh`) |
| `rt_report` | every margin of `docs/rt_sweep.txt` | that margin 0.1 ps off in a copy | the sweep report check, naming macro and corner only |
| `unmet_row` | every C-element figure with a target | the figure over its target in a copy of the measurements, its row taken out of a copy of `docs/unmet.md` | the unmet-list check (`tests/unmet_check.sh`), naming the figure |
| `usage_snippet` | every tool of "Using the library" | one path in that tool's block made stale | that tool's usage check (`tests/usage.sh`), the other four still passing |
| `threads` | every ngspice bench (cellchar, func, eofa, tie, drive, c2perf, rt_margin, resim, leaksim) | a copy of a deck the thread test ran, without its `set num_threads=1` | the thread check (`tests/threads.sh`: strace counts the threads ngspice creates) |

`make score [SEED=<n>]` (after `make`; default seed from the clock, printed) runs the same draws
with a new seed: the Liberty re-simulation (every arc and 50 points per corner), 300 random codes
through each routed macro (built if missing), and three random picks of each damage kind with a
random device, pin, net or instance where the kind takes one. It prints "N of M points within
5 %", "damaged copies caught N of M" and the survivors by name, and exits 0 whatever the score
(non-zero only when it could not run). It is a score for review; `make test` never calls it.
No verdict reads a time: the block's and ORFS's wall times are information lines. Tools that could
run on are bounded by what they count (the detailed router's 64 iterations, the tiler's 20000
route tries, ngspice's stop time); the README blocks' 300 s `timeout` is a hang guard only (the
five ran in 2 s), and a block it stops fails with its own message.

## Using the library

The lines below load the committed views, from the repository root (the per-cell `.mag` are in
`build/mag/` after `make`). `tests/usage.sh` runs each block as written on
`tests/cases/usage_top.v` (inv_1 and or2_1 into c2_1 and c2r_1, c2_1 through buf_2) or
`tests/cases/usage_rtl.v`, so they cannot go stale; put your own files in their place.

Port order, the kit's: in SPICE (the CDL's `.SUBCKT` line), in the layout (the `.mag` port indices,
so Magic's extracted `.subckt` line) and in the LEF, the inputs, then `VGND VNB VPB VPWR`, then the
outputs (the tap: `VGND VPWR`), e.g. `ovtac_hv__ao21_1 A1 A2 B1 VGND VNB VPB VPWR X`; in the Verilog,
the outputs, the inputs, then `VPWR VGND VPB VNB` under `USE_POWER_PINS`. One definition writes them
(`ov_ports` in `gen/cells.tcl`); LVS fails a cell whose `.SUBCKT` line lists its ports in another order
than its layout, both as netgen read them (its `ports` command; a cell netgen reads twice fails, as it
keeps the last definition), and `make test` checks every view against the order stated here
(`tests/port_order.py`). A block's own ports have no order of their own: its LVS matches them by name.

OpenROAD (`openroad -exit usage.tcl`):
<!-- usage:openroad -->
```tcl
read_lef -tech lib/ovtac_hv_tech.tlef
read_lef -library lib/ovtac_hv.lef
read_liberty lib/ovtac_hv__tt_025C_3v30.lib
read_verilog tests/cases/usage_top.v
link_design usage_top
```

OpenSTA (`sta -exit usage.tcl`), all three corners; `report_checks` reports the worst (ss):
<!-- usage:opensta -->
```tcl
define_corners tt ss ff
read_liberty -corner tt lib/ovtac_hv__tt_025C_3v30.lib
read_liberty -corner ss lib/ovtac_hv__ss_125C_3v00.lib
read_liberty -corner ff lib/ovtac_hv__ff_n40C_3v60.lib
read_verilog tests/cases/usage_top.v
link_design usage_top
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
report_checks -from [get_ports a] -to [get_ports q]
```

Yosys (`yosys -s usage.ys`). The library has no flip-flops, so no `dfflibmap`. C-elements are
never inferred from RTL: instantiate `ovtac_hv__c2_*`, `c2r_*`, `c3_1`, `cd2_1` by name (`read_liberty
-lib` makes them black boxes that `synth` and `abc` keep).
<!-- usage:yosys -->
```
read_liberty -lib lib/ovtac_hv__tt_025C_3v30.lib
read_verilog tests/cases/usage_rtl.v
synth -top usage_rtl -flatten
abc -liberty lib/ovtac_hv__tt_025C_3v30.lib
opt_clean
hilomap -hicell ovtac_hv__tiehi_1 HI -locell ovtac_hv__tielo_1 LO
stat -liberty lib/ovtac_hv__tt_025C_3v30.lib
write_verilog -noattr usage_rtl_net.v
```

Icarus Verilog: the models need no define and no `-g` flag; `-gspecify` keeps their specify paths
(zero delay, for SDF annotation), `-DUSE_POWER_PINS` gives every cell VPWR/VGND/VPB/VNB ports as in
the kit. The C-elements are the UDPs `ovtac_hv__udp_c2`, `ovtac_hv__udp_c2r` and `ovtac_hv__udp_c3` in the
same file.
<!-- usage:icarus -->
```sh
iverilog -Wall -gspecify -o usage_tb.vvp lib/ovtac_hv.v tests/cases/usage_top.v tests/cases/usage_tb.v
vvp -n usage_tb.vvp
```

Magic (`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc usage.tcl`):
a new cell with tap_1, inv_1, c2_1 and tap_1 abutted as subcells, checked with `drc(full)`:
<!-- usage:magic -->
```tcl
addpath build/mag
load usage_row -silent
set x 0
foreach c {ovtac_hv__tap_1 ovtac_hv__inv_1 ovtac_hv__c2_1 ovtac_hv__tap_1} {
    load $c -silent; set w [lindex [property FIXED_BBOX] 2]; load usage_row -silent
    box ${x}i 0 ${x}i 0
    getcell $c child 0 0 parent ${x}i 0
    incr x $w
}
drc style drc(full)
select top cell
drc check; drc catchup
puts "usage_row: [drc list count total] DRC errors"
save usage_row
quit -noprompt
```

## Blocks: OpenROAD platform and `make block`

`platform/ovtac_hv/` is laid out like an OpenROAD-flow-scripts platform and written for this
library: tech LEF `lib/ovtac_hv_tech.tlef` (site, pitches and track offsets from the template, sky130
rule values, area and sheet RC in `tech/layers.tcl`), cell LEF, Liberty per corner, tracks, taps
(`tap_1` at both row ends and in columns ≤ `tap_max` apart at the same x in every row, the first
and last row keeping every column and an inner row every second one, alternating), fillers
(`fill_4/3/2/1`), PDN (VPWR/VGND on
the cells' met1 rails, 1.6 µm met4 straps, pins on met4), RC per layer. `blocks/flow.tcl` runs
floorplan, taps, PDN, pin placement, global and detailed placement, fillers, global and detailed
routing (met1–met4), then writes DEF, the supply-connected Verilog and the SPEF;
`blocks/merge_gds.py` streams the block as ORFS does (KLayout reads the DEF over the LEFs with the
kit's LEF/DEF layer map, and every placed cell is its own GDS: `build/blocks/<top>/<top>.gds`);
`signoff/gds_check.tcl` reads that GDS in Magic, runs `drc(full)` on the whole block and extracts it
(the same script checks ORFS's final GDS in `tests/orfs.sh`). Magic's own GDS writer, used before,
adds shapes in the parent (it re-derives HVNTM across cells): in a trial with tap columns
alternating between rows, where a cell sat over a tap of the next row, its bridge stopped 0.205 µm
short of the neighbour's HVNTM (hvntm.2 in the kit deck), while every cell's own HVNTM already runs
to its edges. The kit KLayout deck runs on the merged GDS; netgen compares
the extraction with the routed netlist over the cells' CDL; OpenSTA times the netlist with the
SPEF at tt and ss. Before placement `blocks/netlist.tcl` reads the netlist and stops with one
`ERROR:` line naming the fault (the net, and for a short every driver) when the netlist uses an
unknown cell, names a pin the cell does not have, connects pins by position, leaves an input
unconnected, puts two drivers on one net (two cell outputs, or a cell output and an input port: the
library has no tristate output), has a net that an input pin or an output port reads and nothing
drives, ties a pin or port to a constant (`1'b0`, `1'b1`, x, z, `supply0`/`supply1`: no cell drives
it; use the tie cells; a net of the netlist named `zero_` or `one_`, which OpenROAD takes for those
constants, is refused too), puts a supply pin or an inout port on a signal net, or joins two ports on
one net (`assign z = a;`: netgen's LVS cannot match two ports to one node; a buffer between them is
needed). A netlist OpenSTA cannot parse stops with OpenSTA's own `[ERROR]` line and ours. A block whose
worst slack is negative at a corner it is timed at (tt or ss) is not signed off: `make block` prints
the judge's `met:<corner>` line with that slack and an `ERROR:` line naming the failed terms, and
fails (`blocks/block.sh` exits 1; it exits 1 on every term the judge fails but the OpenROAD warnings
and the annotation, which `make test` judges for its own blocks, and when the judge cannot run). The
worst slack is the least over the SDC's path groups (`blocks/sta.tcl`; OpenSTA gives each group's
worst path in the groups' order, not by slack), printed to the nearest ps, except that a negative
slack is never printed as 0.000 (-0.4 ps prints -0.001). Case c-08 (`tests/fixtures/c-08`, run by
`make test`) holds a short, an undriven input and a block that misses a 0.2 ns clock; make test also
sets that block's clock 0.4 ps each side of its slowest arrival, and times it with two path groups
named in either order (`tests/case_c08.sh`).

The cell LEFs are written with Magic's `lef write -toplayer`: a pin whose net the cell joins on
met1 (an input driving two gates) is that met1 bar alone, its li1 strips are obstructions. Written
without it, the router reached c2r_1's B on one of its li1 strips with its own mcon 0.04 from the
cell's (ct.1 in Magic and both KLayout decks on the allcells block).

Taps are the platform's own rule, found by routing a larger netlist (`tests/cases/allcells_x6.v`):
OpenROAD's `tapcell` offsets alternate rows, and a tap diagonally next to the next row's tap left
the two rows' HVNTM meeting corner to corner at their shared VGND edge (hvntm.1/.2 in both decks);
`tapcell.tcl` places taps in columns at the same x in every row instead. The first and last row keep
every column (a segment holds 57 sites); an inner row keeps every second one, alternating with its
neighbours, and its segments hold 119 sites (the adder cells wider than 57 sites go there; a block
with such a cell gets three rows and two column pitches at least). An inner row's tap has logic
cells across its VGND edge, where the hole its p-tap cuts in Magic's generated HVNTM (p-tap + 0.185)
meets the other row's HVNTM: with a 2-, 3- or 4-site tap, Magic drc(full) found hvntm.1/.2 notches
and slivers in many placements of the cells across (`tests/cases/tap_hvntm_sweep.tcl`, every logic
cell at every offset, run by `make test`; damage case `tap_narrow`); `tap_1` is 5 sites with its
0.3 µm p-tap in the middle, and the sweep finds none. Fillers `fill_4/3/2/1`; `fill_1`'s HVNTM is
widened to hvntm.1 (0.7 µm) past its edges, over its neighbours' HVNTM or 0.11 into a tap, whose
p-tap lies 1.05 from its edges.

`make block` needs only its netlist: an empty `VERILOG`, `TOP` or `SDC` stops with one line
saying what to give, and a `TOP` that is not a module name (a path) likewise; the report names the constraints file it used; the placement density is the
platform's 0.85, raised where a small block's cells need more (no GPL-0302 warning); a run that
stops early leaves no `build/blocks/<top>.tmp/`, and a run removes `build/blocks/<top>/` of an
earlier run of the same top when it starts, once `TOP` is checked (a refused netlist leaves no report).

### Using the platform in OpenROAD-flow-scripts

`platform/ovtac_hv/` works in ORFS as shipped. Build the cell GDS with `make` first. Then, in your
design's `config.mk`, set `PLATFORM = ovtac_hv`, `DESIGN_NAME`, `VERILOG_FILES`, `SDC_FILE` and
`CORE_UTILIZATION`, and run
`make -f $FLOW_HOME/Makefile PLATFORM_DIR=<repo>/platform/ovtac_hv DESIGN_CONFIG=<abs>/config.mk WORK_HOME=<out>`.
The platform finds everything from its own location: views in `lib/`, per-cell GDS in `build/gds/`
(or `OVTAC_GDS_DIR=`), the tables in `tech/`. From the PDK it takes the KLayout tech and layer
map, the OpenRCX rules (`RCX_RULES`) and the DRC deck `sky130A_mr.drc` (through `drc.drc`, for
`make drc`). Taps are placed by the platform's `tapcell.tcl` (columns at the same x in every row,
inner rows every second one). The library has no
flip-flops, so RTL must be combinational, and ORFS's `make lvs` is not supported: `tests/orfs.sh`
(in `make test`) takes `tests/cases/orfs_add4.v` from RTL to GDS through ORFS and checks the GDS
with Magic, both KLayout decks, `hv_rules.drc` and netgen.

### Mapping RTL with `make block`

Combinational logic written as RTL can be mapped onto the library first, as `make test` does:

```
yosys -p "read_verilog my.v; synth -top my -flatten; abc -liberty lib/ovtac_hv__tt_025C_3v30.lib; \
  opt_clean; hilomap -hicell ovtac_hv__tiehi_1 HI -locell ovtac_hv__tielo_1 LO; write_verilog -noattr -noexpr my_net.v"
make block VERILOG=my_net.v TOP=my
```

C-elements are not inferred from RTL: instantiate `ovtac_hv__c2_*`, `c2r_*`, `c3_1`, `cd2_1` by
name.

The SPEF STA reads (`blocks/spef.sh`) carries the capacitance of Magic's flat R+C extraction of the
routed block (`macro/rc_extract.tcl`, the extraction the macro's ngspice figures run on), written by
`blocks/spef_magic.py` as `<top>.magic.spef` and read at every corner: per net, every capacitor on the
net's nodes in the flat netlist less the same net's pins in the cells' own R+C extractions (what the
Liberty already holds), spread over OpenRCX's nodes and resistances. OpenRCX sees the routes alone:
none of the cells' li1/met1 under and beside them (their LEF OBS and pins), whatever option
`extract_parasitics` is given, and its SPEF held 0.45× the flat extraction's wire capacitance on rca4;
STA with it was 8.1 % faster than ngspice at tt (`docs/wirecap.md`, which also shows that Magic's
`extresist` counts every coupling capacitance once more to ground, in the cells' extractions too).
OpenRCX still runs as OpenLane calls it (`define_process_corner -ext_model_index 0 X`, then
`extract_parasitics -ext_model_file <rules> -lef_res`, `libs.tech/openlane/rules.openrcx.sky130A.nom.calibre`
→ `<top>.spef`, `.max.calibre` → `<top>.max.spef`; the platform names them `RCX_RULES`, `RCX_RULES_MAX`):
its nodes and resistances are the Magic SPEF's; `blocks/spef.sh` never falls back to it (a block routed
before has no `<top>.magic.spef`, and its STA fails until it is routed again). OpenRCX replaced OpenROAD's estimate on the global routes (the allcells block routed by commit
b9c773c, its input net a_f: 6.4 fF estimated, 7.4 fF extracted with the nominal rules, 8.1 fF with the
maximum ones).

`blocks/allcells/allcells.v` instantiates every logic cell at every drive in dual-rail stages: a
DIMS half adder (four C2 minterms, OR2/AO21/AO22 merges), a WCHB register of C2R per rail,
completion detection, a three-stage C2R/inverter Muller ring, and (Release 2) a CD2 over the
dual-rail inputs joined by a C3 with the half adder's completion and the output acknowledge. The
ring is a real loop; OpenSTA breaks it itself (no `set_disable_timing` in the SDC) and the
C-elements' own feedback is inside the cell (statetable). Its report, from `make block` as `make lib` runs it on this
commit, is `blocks/allcells/report.txt`: 51 cells with its 16 taps on a 1512 µm² core,
utilisation 77.0 % with taps (66.7 % for the netlist's cells alone), placement density 0.85,
1525.0 µm of signal wire, a row's taps with its neighbour's at most 29.76 µm apart, 0
detailed-routing violations, no OpenROAD warning, 0 errors from Magic `drc(full)`, the kit KLayout
deck, `sky130A.lydrc` and `signoff/hv_rules.drc` on the merged GDS, LVS match with no property error,
worst slack 6.632 ns (tt) and 5.188 ns (ss) against the 10 ns virtual clock with the SPEF of Magic's flat
R+C extraction (525.7 fF of wire on its 52 nets, against OpenRCX's 231.6 fF; 6.871 / 5.496 ns with
OpenRCX's); netlist to checked GDS in 65 s on 3 cores (`taskset -c 5,6,7`, beside other flows). `make test` also routes
`tests/cases/allcells_x6.v` (six copies, 180 instances, 4982 µm² core): 0 violations, the four DRC runs
and LVS clean; and a 4-bit adder synthesized from RTL by Yosys/ABC onto the tt Liberty
(`tests/cases/add4.v`, bus ports, tie cells) goes through `make block` clean as well.

## The shuttle macro (`make macro`)

`make macro BITS=4` (or `BITS=8`) writes `rca<BITS>` from `macro/rca.tcl`: per bit an enc14_1 and an
eofa_1 (the carry rippling from bit to bit), a cd2_1 per two dual-rail outputs (the sum pairs, then
the carry-out pair; an odd one through an or2_1) and a C3/C2 tree into `done`. Ports: `a0_<i> a1_<i>
b0_<i> b1_<i>`, `cin0 cin1`, `sum0_<i> sum1_<i>`, `cout0 cout1`, `done`. Its constraints
(`build/macro/rca<BITS>.sdc`) bound every port-to-port path with `set_max_delay` (the specification's
latency budget, 4 ns + 1 ns a bit, `tech/spec.tcl`), state the benches' input ramp and load (0.1 ns
from 0 to 100 %, i.e. `set_input_transition 0.06` in the Liberty's 20–80 % thresholds, and 10 fF:
`tech/spec.tcl` `macro_ramp`, `macro_load`; the Liberty models are written at that input) and put no
constraint on an internal pin: the
carry chain is timed end to end. They hold one exception, `set_false_path -fall_through` the adders'
CIN pins, with its reason: in an EOFA a falling carry never makes an output fall later (COUT = int2 ·
CIN + E3 falls by its own E; SUM, a C-element of int3 and the carry terms, falls once its own E has
reset), so a fall is timed on its own stage's reset. The relative-timing assumption is checked, not
constrained: `macro/rt_sta.tcl` takes, per stage, the latest fall of COUT(i) and the earliest fall of
SUM(i+1) over full paths in OpenSTA (both rails, every input dropping at 0 ns) and judges the least
margin against the specification's (above 0 ps). `blocks/block.sh`
places and routes it at 60 % (`MACRO_UTIL`; the adders sit in the inner rows' segments, and
`blocks/flow.tcl` sizes the core so that those hold every adder) and runs every block check (Magic
`drc(full)`, the kit deck, `sky130A.lydrc`, `hv_rules`, LVS, STA at tt and ss with the SPEF of Magic's
flat R+C extraction).
Then `build/macro/` receives the LEF abstract (`write_abstract_lef`), Liberty timing models at tt
and ss (OpenSTA `write_timing_model`: every input-to-output arc, `cin0/cin1 → cout0/cout1` and `→ done`
included), the routed Verilog, the GDS and a one-page datasheet (`macro/datasheet.tcl`). `macro/rc_extract.tcl` flattens the routed macro and extracts it with
parasitic R and C (Magic `extresist`, net names from the DEF), and `macro/rt_margin.tcl` drives codes
through it in ngspice at tt and ss: per code the carry-in rises, then the operands; when every
output is valid the operands drop at once while the carry-in stays valid (the paper's early reset,
Fig. 2b), and for every stage i the margin t(SUM(i+1)↓) − t(COUT(i)↓) is measured at 50 %; it also
gives each code's latency (`done` rising after the operands, falling after they drop), its energy
and the leakage at spacer (a DC operating point of its own, every input low, at gmin 1e-15 S, with
VPWR as ground and VGND at −V: with VGND as ground the supply current carried the rounding of every rail
node at 3.3 V: rca4 of commit 29dfc76 at tt, 0.73 or 0.87 nW by ngspice's two linear solvers where both give 0.5512 nW
with VPWR as ground, and the sum of its cells' own leakage is 0.556 nW; by ngspice's own linear solver,
as KLU once gave rca4_x2 1.47 nW flowing into the supply where every run gives 0.55; `make test` holds it within 5 %
or 0.001 nW of `tests/leaksim.tcl`'s own operating point at 1e-18 S, and the datasheets' and this
table's figures equal to its run's). Each code then runs a second time with the carry-in last (the operands
rise, 2 ns later the carry-in), which times the carry-in's paths. `macro/arcs.tcl` times the routed
block (Liberty and SPEF) and the Liberty models in OpenSTA at the bench's slew and load, and
`macro/timing_check.tcl` holds them against the bench's delays per output and edge
(`build/macro/rca<BITS>_timing.txt`): the model has every arc the block's paths join, each model delay
is never below the slowest code's ngspice figure and at most 10 % above it, and block STA for `done`
and the slowest sum and carry-out is never below it and at most 5 % above (`tech/spec.tcl`);
`make macro` exits 1 when either fails. Both miss today (`make test` on commit 58eb83a): block STA is
up to 3.3 % faster than ngspice on the rising outputs at tt and ss and up to 5.8 % slower on a falling
sum, and the models fall up to 3.9 % below it, so `make macro` writes every view and then exits 1; each
miss is a row of `docs/unmet.md`, and `docs/wirecap.md` (sections 3, 5 and 6) gives the causes: the
Liberty's arcs against simulation (enc14_1's inputs switching together; the side-input states of
issue 25) and a model that times `done` through the sum and carry-out nets with their ports unloaded.
eofa_1's carry-in arcs, characterized before the cell settled at ss until commit dc1e5fc, no longer
make the carry-in paths slow (section 6). `make test` builds both macros with every check, runs 300 random codes
with 4-phase handshakes through each routed netlist in Icarus (`tests/rca_random.tcl`) and measures
the margins (rca8 on its worst code, the carry propagating through every bit with carry-in 0).

Measured by `make macro BITS=4` and `BITS=8` (the default five codes) on this commit (figures from
ngspice on the R+C extraction, 0.1 ns input ramps, 10 fF on every output; the leakage row by the same
commands on commit f40f5e8, and `make test` holds it equal to its own run of the macros):

| | rca4 | rca8 |
|---|---|---|
| size (LEF abstract) | 130.08 × 28.49 µm | 130.08 × 40.70 µm |
| checks | 0 routing violations, DRC 0/0/0/0, LVS match | the same |
| `done` ↑ after the operands, worst code (carry through every bit), tt / ss | 4.33 / 6.30 ns | 6.75 / 9.84 ns |
| `done` ↓ after the operands drop, tt / ss | 3.13–3.23 / 4.57–4.70 ns | 3.57–3.72 / 5.21–5.40 ns |
| energy per operation (valid and return to zero), tt / ss | 10.0–10.8 / 8.3–8.9 pJ | 20.5–22.1 / 16.9–18.3 pJ |
| leakage at spacer, tt / ss | 0.55 / 22.67 nW | 1.09 / 44.98 nW |
| worst relative-timing margin, tt / ss | 122.9 / 247.0 ps | 84.7 / 197.8 ps |
| the paper's figures (32/28 nm, comparison only) | 0.238 ns direct sum reset, 0.301 ns through the carry, −0.063 ns margin | |

The macros are larger than with the platform's previous 2-site tap and aligned tap columns (48.00 ×
48.84 and 64.32 × 65.12 µm): an adder (60 sites) now sits only in an inner row's segment of 119
sites, and `blocks/flow.tcl` gives the core enough of them (rca4: 2 × 62 sites + a tap wide, 5 rows).

The relative-timing assumption holds at eofa_1's drive (X1) in both macros at tt and ss, so the
macro uses X1 (`docs/rt_sweep.txt`, whose margins `make test` checks against its own run). It did not before eofa_1's int3 NAND got its narrow nfets: −45.3 / −42.0 ps
(rca4) and −117.7 / −144.9 ps (rca8), the carry-out falling through the slow E→COUT path (E1/E2 →
NOR2 → int2 → carry core) into the next bit's 20 fF CIN while the next sum reset straight from its
own operands. The sum now resets later (int3 falls through the narrow pull-down) and its forward
path is unchanged, which costs the reset (`done` fell 0.15 ns later in rca4 at tt when it came).
The sweep's X2 point is `make macro BITS=4 EOFA=2`: rca4 built from eofa_2 (module `rca4_x2`, the
same generator, flow and checks; in `make test`), 169.9 / 322.1 ps at tt / ss. X4 is not in the
library (`docs/unmet.md`). The margins follow the placement: with the platform's previous 2-site tap
and aligned tap columns rca4 gave 142.9 / 277.7 ps and rca8 86.0 / 196.9 ps. `docs/bringup.md`
tells the tester what the margin means.

## Characterization and Liberty

Every figure comes from ngspice 45 on the Magic extraction with parasitic resistance and
capacitance (`gen/extract.tcl rc`: `extract do resistance`, `extresist`, `ext2spice extresist
on`), the way a router's block sees the drawn cell (`libs.tech/combined/sky130.lib.spice`), corners
tt 25 °C 3.3 V, ss 125 °C 3.0 V, ff −40 °C 3.6 V. The C-only extraction read transitions up to
17 % faster (c2_1 A→Q rise at 0.05 ns, 2 fF: 0.128 against 0.151 ns): the R+C netlist is checked
against it in `make test` (same ports, same devices with the same W and L).
An arc's delay depends on its side inputs: with A1 = 1, A2 = 0, ao21_1's B1→X fall pulls the AOI's
output node up through one pfet of the (A1 | A2) pair instead of two in parallel and is 34 % slower
than with A1 = A2 = 0 (0.2191 against 0.1631 ns at tt, 0.037 ns, 1 fF; `tests/fixtures/c-01`). So
`char/cellchar.tcl` simulates every side state in which the input switches the output (found on the
cell's logic model: every assignment of the other inputs for a combinational cell; every history
(v1, v2) from the spacer for a cell that holds state), and the Liberty has one timing and one
internal-power group per condition (`when`, with its `sdf_cond`) plus a timing group without a
condition whose every entry is the greatest over the states (`tabmax`, `char/corners.tcl`): a timer
that knows no state (OpenSTA without case analysis, every max-delay and relative-timing check of the
blocks and the macro) takes that one, and one with the side inputs set by case analysis takes the
state's own. An arc with one state per edge (inverters, buffers, or2, the C-elements' A→Q and B→Q)
keeps one group. A state-holding cell's condition is the side inputs' values at the event (v1 at
the input's rise, v2 at its fall); a condition reached through several histories (eofa's E0→COUT0
fall after CIN0 or CIN1 or neither left) holds the greatest of them, and a condition of one edge only
is a `combinational_rise` or `combinational_fall` group. The datasheets give the greatest over the
states. A combinational cell's rise and fall are each simulated from a DC operating point (two
instances a copy, one input rising, one falling): an edge 2.2 ns after the other one met a pull-up
node still part-charged (the AOI's node between its A and B pfets, pulled towards 0 V through a pfet
that stops near its threshold) and ao21_1's A1→X fall at ss came out 0.3338 ns against 0.3415 ns
from a held input (2.3 % fast); now 0.3413. Its input moves 0.3 ns into the run (3 ns before commit
8c5e44e: a combinational copy's first 3 ns simulated a cell at rest). A state-holding
cell starts with every input low, its side inputs ramp to v1 at 0.3 ns and its input moves at 3 ns,
and it reaches its second edge through its first. Not from a DC operating point: with its outputs
steered by a nodeset to the logic model's state, cd2_1 at ff balanced mid-rail (161 µA) and eofa_2
started with SUM0 and SUM1 both high; with a nodeset on every node from one settling run a copy,
the operating point settled further than 2.7 ns do and c2r_1's RESET_B→Q rise at ss (A and B high)
came out 4.3 % slower. Every point of every copy is checked before its input moves, and a
copy whose side inputs change again before its input falls, after the change:
each output within 1 % of the supply of the level the logic model gives, and the supply current under
1 µA in the 200 ps before; the bench stops otherwise. One copy of the cell per (input, side state) (a copy serves every output that state's event
switches), each in a transient deck of its own, so a (slew, load) point is one
transient of one copy (in one deck of every copy, each took the smallest time step any needed:
eofa_1 at tt took 550 s on one thread, 200 s with its decks apart and its leakage states one a
deck, delays within 0.2 % and internal energies within 1.2 % of the one-deck run, measured on the
build of commit a8486ff); a cell with dual-rail or 1-of-n inputs (`rails` in `gen/cells.tcl`: cd2_1, enc14_1,
eofa_1) gets side inputs and leakage states from valid codes only, its held states reached from
the spacer through every valid code; the netlist and models load once per deck, and each point's
ramps and loads reach it by ngspice's `alter` (`alterparam` + `reset` loaded them again: 0.42 s a
point for eofa_2, a third of eofa_1's time);
leakage (`char/leakage.tcl`, issue 48) is a DC operating point of the cell alone in each state at
ngspice `gmin` 1e-15 S (`OV_LEAK_GMIN`, `char/corners.tcl`): ngspice's default, 1e-12 S, sits across
every junction, and until issue 48 the Liberty's leakage was that conductance, not the cells' (10.9 pW
a reverse-biased junction at 3.3 V; inv_1 at tt with A high 0.0109 nW written, 0.00003 nW without it;
every tt state 1.9× to about 550× the cell's own). Each state's operating point starts from the cell
in that state: a transient of the copy alone takes it from every input low through one vector u to
the state's inputs (u holds every high input of the state where one does: a route that also rose raced
in eofa_1 at ss) and ngspice's `wrnodev` hands its last node voltages to the operating point as a
`.nodeset` on every node; every output must end within 1 % of the supply of the logic model's level,
and an operating point ngspice reached only by its pseudo-transient fallback stops the build. What it
replaced, one operating point of up to 32 copies a deck with a `.nodeset` on the held outputs only, had
left two held states of eofa_2 at ff balanced mid-rail (694 µW in the committed Liberty, read by no
check), and at gmin 1e-15 fell back or balanced held C-elements of six cells at ff. Each cell and corner's run writes its decks and logs in its
own folder `build/char/<cell>.<corner>/`, and every deck the project writes (characterization, function,
adder, tie, drive, C-element and macro benches) starts its `.control` with `set num_threads=1`: ngspice 45
otherwise evaluates devices on two OpenMP threads whatever `OMP_NUM_THREADS` says (`tests/threads.sh`
runs the decks of every bench under strace and counts the threads ngspice creates). ngspice reads only the fet models of the kit's
`libs.tech/combined/sky130.lib.spice` section of the corner (`spice_lib` in `char/corners.tcl`: its
parameters, global and fet model files, not the bipolar, diode, resistor, capacitor and legacy
models): 0.1 s instead of 6 s a process, with identical results (c2_1 and ao22_1 at ss, byte for
byte). The cells of key `table separable` (every cell with a C-element but eofa_1: c2, c2r, c3_1,
cd2_1, enc14_1, eofa_2; every arc runs through a C-element core or a logic stage before its output stage)
are simulated at 17 of the 49 points, the middle row and column and the four corners; every other
point is the row's value plus the column's less the middle's, plus the nearest corner's remainder
scaled bilinearly (`sep_fill`). Against the whole grid simulated at three corners
(`char/sep_check.tcl`, `docs/separable.txt`, with the bench of commit dc1e5fc): the C-element cells'
delays and transitions within 2.70 % (cd2_1 at ff), eofa_2's delays within 0.94 % and transitions
within 3.96 % (E3→COUT1 at 0.22 ns and 1 fF, tt), energies within 3.11 % of their table's range.
eofa_1 (delays within 0.71 %, transitions 4.92 % off: E0→COUT0, the two-stage carry path, at 0.41 ns
and 1 fF, ff; 3.92 % before its side inputs were given time to settle), the two-stage AND-OR cells
(4.5 % off) and the inverters (22 %) keep the whole grid. An output that holds state and that the input's fall never
switches back (the early-output adder's SUM from CIN: SUM returns to spacer only when its operands
leave) gets a one-edge arc, `timing_type : combinational_rise` with that edge's tables only. Each point's event spacing grows with its ramp and load (2–5 ns), and the time
step is 10 ps (relaxed to at most 50 ps at heavy loads; 10 ps agreed with 2 ps within 0.3 % on
c2_1, not on the fastest outputs: below).
Tables are 7 × 7: input transition 0.02, 0.037, 0.067, 0.12, 0.22, 0.41, 0.75 ns (20–80 %), load
0.5, 1, 2.4, 5.5, 12, 27, 60 fF × drive (`char/corners.tcl`). The range is from the routed blocks
(OpenSTA with their SPEF at ss): input transitions up to 0.61 ns (allcells, allcells_x6), net loads
0.3–40 fF (one 200 fF port net in allcells_x6); `default_max_transition` is the table's last slew,
so STA never extrapolates. The top slew is 0.75 ns, not the 1.0 ns of earlier tables: at ff a fast
cell's fall delay at a slow input and a light load shrinks to zero and below (inv_2 at 0.4 fF:
12 ps at 0.62 ns, −11 ps at 1.0 ns), which no 7-point index interpolates within 5 % (the 1.0 ns
grid was 21 % off there). The points are nearly geometric (about 1.8× per slew step, 2.2× per load
step), chosen on a simulated 20 × 20 log-spaced grid (0.01–1.0 ns × 0.2–60 fF per drive) of
inv_1/2/4, buf_4, ao21_4 and c2_4 at ff, tt and ss: worst bilinear error 3.6 % for delays (inv_2
fall, ff, 0.6 ns) and 3.7 % for transitions once the bench's time-step jitter is smoothed out.
That jitter is real: with a 10 ps largest step, 12–20 ps output transitions at ff carry up to about
5 % of noise (inv_2 ff fall transition at 1 fF: 15.3 ps with 10 ps steps, 14.0 ps with 2 ps).
Internal power is the supply energy of the event minus C·V²/2 of the load (VPWR and VPB, from 50 ps
before the input's ramp to 0.1 ns before the span ends; an event that switches n outputs gives each of
their arcs 1/n, n the outputs the logic model switches along the copy's sequence, issue 52). The event is the input's alone: where a state-holding cell's side inputs change
from v1 to v2, they change one span after the input's rise, once the rise's window has closed, and
the input falls a span after them (the change is an event of its own: eofa_1's CIN1 falling with E2
high at ss draws 146 µA in its first 0.2 ns and settles under 1 µA about 1.1 ns after its ramp), and
the copy is checked settled before its input falls. Until issue 49 they fell at 0.75 of the span,
inside the rise's window, the input falling at one span, and every
C-element's `rise_power` held that side change's energy too: c2_1 A→Q rise at tt, 0.12 ns, 5.5 fF,
0.1495 pJ written against 0.0917 pJ of its own event, c3_1's rises about twice their own, c2r_1's
(RESET_B→Q too) +53 to +57 % (`tests/fixtures/c-03`, simulated outside the project); now 0.0918 pJ.
What this Liberty does not hold: an input change that switches no output (a C-element's first
input while its output holds, the side change above) draws energy that no table gives, for the
Liberty has no internal power on input pins; a power estimate from it leaves that energy out (c2_1 at
tt, 10 fF, 0.1 ns ramps, by the case's whole-cycle run: B rising alone −45.4 fJ, falling alone
55.4 fJ). Leakage per state is the
power drawn from VPWR and VPB in a DC operating point of the cell in that state at gmin 1e-15 S
(above; `cell_leakage_power` is the mean of the states). C2 and C2R are described
with a `statetable` and `state_function : "IQ"`; their arcs are A→Q and B→Q (both edges) and
RESET_B→Q. Magic writes coupling capacitors in hash order; `gen/extract.tcl` sorts them so that
the Liberty regenerates byte for byte. Magic's extraction also visits nodes in an order that follows
heap addresses, and those follow the process's environment, arguments and working directory:
enc14_1's netlist differed in one capacitance's last digit under another environment, and CI's
Liberty then differed from the committed one. `gen/extract.sh` runs every extraction with a fixed
environment, in a new directory of fixed-length name, with relative arguments, one Magic process a
cell; `make test` extracts two cells again under another environment and path and compares
(`extraction_repeatable`).
Checks: OpenSTA reads each Liberty without warning and times a netlist holding every cell. The
Liberty is then judged against a bench of its own, written apart from the characterization bench
(`tests/arcsim.tcl`: a combinational cell held in each legal side vector from a DC operating point,
the input rising in one copy and falling in another; a cell that holds state from every input low,
the side inputs to each legal vector v1 held at least 4 ns, the input's rise, the side inputs to each
v2 ⊆ v1, at least 4 ns, the input's fall; a time step of at most 2 ps where it measures, 5 ps for
a cell that holds state (its outputs are slower: eofa_1's transitions within 0.54 % of a 2 ps run
at ff); the input edge simulated is the one OpenSTA reads as switching the output on the table's
edge, so a wrong sense finds no event and fails; which outputs switch, in which state, is what the
simulation shows, not what the logic model says), and the Liberty is read by OpenSTA
(`tests/libsta.tcl`: a one-instance netlist per cell, the state set by `set_case_analysis`, the
other inputs' arcs disabled; with no state, the timing group without a condition), not by a reader
of the project's. For every cell at every corner one
arc (drawn with the committed seed `SEED_RESIM`, `tests/seeds.sh`) is re-simulated at a table point
and midway: every side state that switches it must land within 10 % of its state's table (the
requirements), and the table without a state must not be below the slowest state by more than 2 %
(never optimistic; the case's limit). 50 random points per corner (seed `SEED_POINTS`; every cell
gets its share, then arc, table and a (slew, load) anywhere inside the table): every state within
5 % of the Liberty's interpolation, and the table without a state not more than 5 % below the
slowest (`tests/resim.tcl plan | sim | check`: one bench run per cell, corner and switching input,
in its own folder, serving both checks). The report is `build/test/resim_random.txt`; the
committed `docs/resim_random.txt` must equal it line for line (`resim_report`). The case of issue 46
(`tests/fixtures/c-01`, simulated outside the project: ao21_1, ao22_1 and ao22_2 arcs in every
side state at tt and ss) runs in its own stage (`tests/stages/71-cases.sh`): `tests/arcsim.tcl`
reproduces its 18 CI rows within 1 %, and the committed Liberty must hold every row of both its
tables within 10 % in the row's state and its table without a state not more than 2 % below the
slowest row (`tests/sidestates.tcl`). Damaged copies, each of which must fail: that delay halved,
for every cell at every corner (`liberty_delay`); one cell's timing tables 7 % slow
(`liberty_interp`); one state's table 10.1 % above and 10.1 % below its simulation and the table
without a state 2.1 % below the slowest, the other states untouched, for every cell at every corner
(`liberty_limit`); each CI row of c-01 10.1 % above and below (at 9.9 % it passes), each of its arcs'
table without a state 2.1 % below the slowest (at 1.9 % it passes), its rows and the Liberty removed
or garbled (`side_case`). The greatest over the states is checked on unequal tables in either
order (`liberty_default`), and planted swaps of the slowest for the fastest, in a copy of the
writer's `tabmax` and of each check, must make the case fail or the damage go unseen, with the
states in either order (`side_case` writer and minmax, `liberty_limit` minmax).
Leakage (`leakage`, issue 48): every state of every cell at every corner, and `cell_leakage_power`
against the mean of the states, within the larger of 5 % and 0.001 nW (`leak_rel`, `leak_abs`,
`tech/spec.tcl`) of a simulation written apart from the bench (`tests/leaksim.tcl`: its own decks and
route to each state, ngspice's own linear solver instead of KLU) at a gmin 1000 times lower, 1e-18 S
(`leak_gmin_drop`): the figure does not move when gmin is lowered 1000-fold. The Liberty is read by
liberty-parser from PyPI (`tests/libleak.py`; `make test` installs it in `build/venv`), not by a reader
of the project's, and the states must cover every valid input vector of the cell, a held one twice.
Where the operating point at 1e-18 misses (ngspice's fallback, or an output away from where the
transient left it), it is approached from 1e-15 by factors of 10. How close the two come (this bench
and this check on the R+C extractions of commit 29dfc76, which this change leaves as they were): all
684 states within the limit; the nearest, eofa_2's at ff, where every state is a few pW, at 0.99 of the
1 pW limit: there the rounding of the supply current through the cell's rails is about 1 pW. Case c-02 of issue 48 (`tests/fixtures/c-02`) runs in the cases
stage: the Liberty and this simulation must each hold every row of its `ci_rows.csv` (inv_1 and c2_1 at
tt and ss) within the same limits, the Liberty every row of its `leakage.csv`. Damaged copies (`leakage`):
for every cell at every corner, the state of most and of least simulated leakage and
`cell_leakage_power` set to the 3-digit number just past the limit above, and at tt and ss below (at
ff every state is under 1 pW), each of which must fail, and the first just inside on each side, which
must pass; on c2_1 every value doubled, two states exchanged, a state removed, written twice and
garbled, the unit changed and the simulation taken away; a copy of the bench without its gmin (a
planted bug) characterizing inv_1 and c2_1; c-02's rows garbled and removed and its Liberty one step
off.
Internal power (`resim_power`, issue 49): `tests/arcsim.tcl` also gives each event's supply energy
(VPWR and VPB from 10 ps before the input's ramp to the end of the event's window, less the static
draw before it over the same time; the side inputs change outside every window), and every event the
re-simulation keeps (at the arcs' points and the 50 random points of each corner, the output edge of
each drawn table) is judged against the Liberty's `rise_power` or `fall_power` of that edge in its
state's group, bilinear at its point, within
10 % of the event's internal energy, or 2 % of its supply energy per output where that is larger
(`power_rel`, `power_supply_rel`, `tech/spec.tcl`: 10 % is the issue's; the second is for entries
near zero, a falling output whose supply energy is nearly C·V²/2, where 10 % of the difference is no
measure: c2r_2 A→Q fall at ff, 0.67 ns, 39.7 fF, 0.0055 pJ simulated and 0.0096 pJ interpolated,
1.6 % of the event's 0.2626 pJ), the
Liberty read by liberty-parser (`tests/libpower.py`, `tests/libpower.tcl`; `tests/resim.tcl power`).
Case c-03 of issue 49 (`tests/fixtures/c-03`) runs in the cases stage: `tests/arcsim.tcl` must
reproduce its 10 CI rows (c2_1 and c3_1 at tt) within 2 % (its rows' window runs 6 ns plus three ramps
past the event, ours to the end of the event's window: c3_1's rises come out up to 1.0 % lower), and
the Liberty must hold every row of `ci_rows.csv` and `internal_power.csv` (eight cells, tt and ss)
within the limit (`tests/powercase.tcl`). Damaged copies (`liberty_power`): for every cell at every
corner, the entry at its arc's grid point 1.01 times the limit above its least simulated event and
below its greatest, each of which must fail on that event, and 0.99 times, which must pass; on c2_1 at
tt its rise and fall tables swapped (inv_1's at ss too), its groups removed, an entry garbled and its
simulation removed; each CI row of c-03 each side of the limit and inside it, its rows garbled and
removed; and a copy of the bench with the side change planted back inside the rise's window, whose
c2_1 A→Q rise must land outside the limit of c-03's row while the product's lands inside.
Every entry (`liberty_entries`, `liberty_function`, issue 52): until issue 52 only the delay and
transition tables of one drawn arc a cell and of the random points, internal power at those events
and leakage were compared with a simulation; a Liberty with the inverters' `timing_sense` reversed, an
arc's `cell_rise` and `cell_fall` exchanged, a pin's `capacitance` halved or a statetable row changed
passed every check. Now every input of every cell is simulated at every corner at the tables' middle
point (0.12 ns, 5.5 fF × drive; `tests/sweep.tcl`, one `tests/arcsim.tcl` run an input, every side
state and history, both edges; each copy's pin on a source of its own, whose charge over the event's
window gives the pin's capacitance in every copy, switching or not), and each corner's Liberty, read
by liberty-parser, is judged against it (`tests/libentry.py`, every logic cell, the tie cells too):
- arcs: every (input, output) pair the simulation switches has timing and internal-power groups, and
  every group's pair is switched;
- `when`: each holds exactly where its arc switches (in every state of the input's copies in which it
  holds, the simulation has an event of the arc on the group's input edge), its `sdf_cond` says the
  same (and a group without a `when` has none), every event is held by the group without a `when` and
  by exactly one `when` group of its edge; each event by exactly one internal-power group likewise;
- `timing_sense` (positive where every event moves the output the input's way, negative where every
  one moves it the other way, non-unate where both occur) and `timing_type` (combinational, or
  `combinational_rise`/`_fall` where its events move the output one way only);
- tables: each edge's exactly where its events have that edge, the value at the point within 5 %
  (`entry_rel`, `tech/spec.tcl`) of the greatest simulated value of the events the group holds (the
  writer's rule: a state reached by several histories and the group without a condition hold the
  greatest), so a table of the other edge, a factor of 2 and the least state written for the greatest
  fail wherever the simulated values differ by more than 5 %; internal power likewise, per edge and
  group, within `power_rel` (or `power_supply_rel` of the supply energy), `related_pg_pin` VPWR;
- `capacitance`: each input's within 5 % (`cap_rel`) of the greatest the pin shows in any state on
  either edge (the writer's value, the pin's charge in its arc's first state, lies 0.97 to 1.01 of
  it; halved or doubled fails, and the least state's where the states differ by more than 5 %);
- limits and indices: each output's `max_capacitance` and `default_max_transition` the tables' last
  load and slew and the specification's (`char/corners.tcl`), every timing and power table's indices
  the specification's, the templates' variables (slew, then load);
- the header, which says what every number means: `time_unit` 1 ns, `capacitive_load_unit` 1 pF,
  `voltage_unit` 1 V, `leakage_power_unit` 1 nW, the delay and slew thresholds those the bench
  measures with (50 %, 20–80 %: `meas_delay_pct`, `meas_slew_lo_pct`, `meas_slew_hi_pct`,
  `tech/spec.tcl`, read by `tests/arcsim.tcl` too), the nominal and operating voltage and temperature
  and the voltage maps the corner's;
- the rest: `area` the LEF's SIZE (within 0.1 %), the four supply `pg_pin`s, every pin's
  `related_power_pin` VPWR and `related_ground_pin` VGND, `dont_use` on a cell with state-holding and
  combinational outputs both and on no other (the writer's rule: the adders are instantiated by name),
  and no attribute or group the writer does not write and these checks do not read (an input pin's
  `max_transition` or `rise_capacitance`, an attribute given twice: a timer may read what no check
  would);
- the logic: each output's `function`, or the statetable stepped with its `state_function` (whose
  node its `internal_node` names), along the vectors `tests/func.tcl` simulates at tt and ss (the tie
  cells' one vector too) against the simulated levels (`tests/libfunc.py`; a statetable row that
  matches no vector, two overlapping rows that disagree, a name that is no pin or node fail too).
Leakage per state is `leakage`'s, above. What this does not see: one point of each table meets the
sweep (the middle one); a value changed elsewhere is left to the random points of the re-simulation
(50 a corner over every cell), which need not fall on that arc; two tables of one arc whose values at
the middle point differ by less than 5 % can be exchanged unseen (buf_2 at ss, buf_4 at ss and ff:
rise and fall within 10 %, so no damage item is planted there); the function and the statetable are
compared on the vectors the function bench drives (every vector of a combinational cell, every valid
code and protocol step of the others), not on invalid codes (both rails of a dual-rail pair high:
enc14_1's row `H H H H` or eofa's `E2 & E3` terms); a leakage state under `leak_abs` (every state at
ff) can change within that 1 pW. The sweep found a writer fault: the energy an event shares among the
outputs it switches was split by the arcs given the copy, not by the outputs that switch, and
eofa_1/eofa_2's E1 and E2 → SUM rise with CIN high (which switches SUM and COUT) wrote the whole
event's energy into SUM's `rise_power` (0.5724 pJ at tt, 0.12 ns, 5.5 fF, against 0.300 pJ
simulated); `char/cellchar.tcl` now counts the outputs on the logic model along the copy's sequence
(`copy_nsw`), and those eight groups a corner changed (the datasheets' energies of those arcs with
them). Case c-07 of issue 52 (`tests/fixtures/c-07`) runs in the cases stage (`tests/case_c07.sh`):
its six changed copies (the inverters' sense, c2_1's edges, or2_1's `rise_power` doubled, inv_1's
leakage doubled, c2_1's pin A capacitance halved, two statetable rows) each fail `tests/libcheck.sh`
at every corner naming the cell, the arc or pin and the entry (inv_1's leakage at ff, every state
under 1 pW, stays within `leak_abs` and passes there), the unchanged Liberty passes, and its
independent values are this project's within the limits (c2_1 A→Q at tt, 0.12 ns, 5.5 fF: rise
0.3183 and fall 0.3594 ns against the case's 0.3175 and 0.3584; or2_1 A→X rise 0.0651 pJ against
0.0650; c2_1 pin B 9.58 fF, its greatest, against 9.43). Damaged copies (`liberty_entry`,
`tests/damage/entryset.py`): for every cell at one corner (the corners in turn), its first arc's
delay, transition and internal power, its first `when` group's delay and its first pin's capacitance
each just past the limit above and below (one unit of the Liberty's fourth digit) and just inside
(must pass); its sense turned, its type made one-edge, the two tables of its arc that differ most
exchanged, a `when` and an `sdf_cond` turned, the least state's table for the greatest, its timing
and its internal-power groups removed, `max_capacitance` halved, a function negated, a statetable
row's N made L; on the first cell `default_max_transition` one slew lower, `time_unit` 1 ps, a slew
threshold 90 %, the temperature 0, VPB's voltage map 0, `dont_use` added, an input pin's
`max_transition` added and the area 0.2 % larger; the check's inputs removed or cut (a
cell's sweep, a line of it, its capacitances, a line of them, the limits, the Liberty, the samples,
a sample); and the greatest of unequal values in either order: ao21_1's least state's table fails
with its events reversed, and its capacitances pass reversed, while copies of the check taking the
least (planted bugs) pass the one and fail the other.

### Against the kit, same bench (`make compare`)

Our cells and the kit's hvl counterparts (their GDS extracted by Magic exactly like ours, with
parasitic R and C, for measurement only), ngspice, same model file, input transition 0.1 ns, worst
arc (each arc's greatest over its side states, on both cells); ratios ours/kit at 10 fF from the
run of `make compare` on commit 708118c (the Liberty with every side state; it prints the 20 fF ratios too; they differ from these by at most 0.07, or2_1's output
transition):

| cell (kit) | area | delay tt / ss | output tran tt / ss | energy rise+fall tt / ss | input cap |
|---|---|---|---|---|---|
| inv_1 (inv_1) | 1.00 | 0.99 / 0.99 | 0.99 / 0.99 | 0.98 / 0.98 | 0.95 |
| inv_2 (inv_2) | 1.00 | 0.99 / 0.99 | 0.98 / 0.98 | 0.96 / 0.96 | 0.96 |
| inv_4 (inv_4) | 1.00 | 1.00 / 0.99 | 0.98 / 0.97 | 0.93 / 0.92 | 0.93 |
| buf_2 (buf_2) | 1.00 | 0.88 / 0.87 | 0.96 / 0.95 | 0.98 / 0.98 | 1.18 |
| buf_4 (buf_4) | 1.00 | 0.99 / 0.99 | 0.97 / 0.97 | 0.97 / 0.97 | 0.97 |
| or2_1 (or2_1) | 1.00 | 0.84 / 0.82 | 0.88 / 0.87 | 1.01 / 1.01 | 1.19 |
| ao21_1 (a21o_1) | 1.00 | 1.01 / 1.02 | 1.00 / 1.00 | 1.01 / 1.01 | 0.92 |
| ao22_1 (a22o_1) | 1.00 | 1.00 / 1.01 | 1.00 / 1.00 | 1.00 / 1.00 | 0.92 |

Where we lose (every row in `docs/unmet.md`): **ao21_1 is 1–2 % slower and uses 1 % more energy**
than a21o_1 and **ao22_1 0.5 % slower at ss** than a22o_1 (0.5889 against 0.5857 ns; at tt 0.2 %
faster, 0.4143 against 0.4153 ns) (their worst arc is the two-nfet stack; the kit's cells put the
stack input nearer the output node); **or2_1 uses 1 % more energy**; **inv_4 is 0.4 % slower at
tt** (0.08429 against 0.08399 ns); ao22_1's energy is 0.2 % over (0.3078 against 0.3071 pJ). Sizing the first stages (above) brought or2_1's input capacitance from 1.95× to 1.19×
and buf_2's from 1.63× to 1.18× the kit's, or2_1's energy from 1.12× to 1.01× (the earlier figures
on the C-only extraction), and they stay faster than the kit's (0.84× and 0.88×). Energy is the supply energy of a rise and a fall with the
load. Published kit figures are printed by `make compare`
beside the measurements; our bench on the kit's GDS reads slower than the kit's own Liberty, so
only the same-bench ratios are compared.