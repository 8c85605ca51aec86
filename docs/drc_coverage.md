# DRC coverage of the thick-oxide and latch-up rules

Which of the three DRC runs of `make test` checks each SKY130 periphery rule that concerns these
cells, and the check of our own where none does. The three runs, each on every cell alone between
two taps (`TAP|cell|TAP`, and the same mirrored about the x axis; every cell whatever its width),
on the three-row abutment array and on every block's merged GDS:

- **M** — Magic `drc(full)` with the kit's `sky130A.tech` (`signoff/drc.tcl`, `signoff/gds_check.tcl`);
- **K1** — `libs.tech/klayout/drc/sky130A_mr.drc` with feol, beol and offgrid on (`signoff/klayout_drc.sh`);
- **K2** — `libs.tech/klayout/drc/sky130A.lydrc` with its documented `FEOL` flag switched on, read
  from the PDK at run time (`signoff/lydrc.sh`; the script is the macro's `<text>` element);
- **ours** — `signoff/hv_rules.drc` (`signoff/hv_rules.sh`): hvntm.3, hvntm.5, hvntm.6a, hvntm.10 and
  hvi.5, the rules that apply and that none of M, K1, K2 checks at the foundry value. Its damage
  case `tests/damage/hv_rules.sh` breaks each of the five in its own copy and must see each named.

Every run must report 0 markers, but for one miss that is listed, not waived: M on eofa_1 and eofa_2 alone between two taps (LU.2/LU.3, `docs/unmet.md`). A lone cell, without neighbours, shows `hvdifftap.17` in K2 at
its left and right edges (the n-well encloses the p-diffusion by `margin_x` 0.15 there, the rule
asks 0.33): in any row a cell's neighbour is a cell, filler or tap whose n-well runs edge to edge,
and rows start and end with a tap, so this is judged on `TAP|cell|TAP`, the array and the blocks —
all 0 — and never waived or filtered.

What the checks found: the template's n-diffusion sat 0.35 from the n-well (hvdifftap.18/.24 ask
0.43; only K2 sees it) — the n-well and p-diffusion edges moved up 0.08 (`nwell_y0` 1.48,
`pdiff_y1` 3.31, finger widths kept, no width or height change); and `fill_1`'s HVNTM, widened to
0.7 past its edges, came 0.11 from a neighbouring tap's p-tap (hvntm.6a asks 0.185; no kit deck
sees it, ours did, in `TAP|fill_1|TAP` and 4 times in the routed allcells block) — the tap's p-tap
was made 0.30 wide, 0.33 from the tap's edges (now 1.05: tap_1 is 5 sites wide for the hvntm.1/.2
of Magic's generated HVNTM in an inner row, `tap_w` in `tech/template.tcl`), and the implant edge
`sdm_y` follows the n-well.

Damage cases: `tests/damage/ndiff_well.sh` (n-diffusion moved 0.1 towards the well, must be
reported by K2 as hvdifftap.18), `tests/damage/hv_rules.sh` (above), `spacing` (M, met1.2) and
`block_drc` (K1 on a merged block, m1.2).

The rest of this page is the rule-by-rule table.

## Sources and tools

**Rule text sources**
- SkyWater periphery rules, section G2b "Rules for HV devices": `google/skywater-pdk` `docs/rules/periphery/periphery.csv` (stored commit 0f7089f802e5bc44a2005ac2a115d9a64e6361ed). It is rendered at https://skywater-pdk.readthedocs.io/en/main/rules/periphery.html. The split tables `docs/rules/periphery/p047-hvi_dotdash.csv`, `p047-hvnwell_dotdash.csv`, `p048-hvdifftap_dotdash.csv`, `p049-hvntm_dotdash.csv` and `p049-hvpoly_dotdash.csv` hold the same rules; `hvntm.10` appears only in periphery.csv. The csv files write these rules as `(difftap.N)`, `(poly.13)` and `(nwell.8)`; the rst/readthedocs render writes them as `(hvdifftap.N)`, `(hvpoly.13)` and `(hvnwell.8)`.
- **LU.\***: the public skywater-pdk rules do **not** contain the LU table. I found no LU entry in periphery.csv, periphery-rules.rst or docs/rules/*. The only public statements are: (a) Magic's rule messages; (b) Tim Edwards (open_pdks/Magic maintainer) at https://web.open-source-silicon.dev/t/15633025/ : "the majority of SkyWater's latchup rules are handled within the padframe … the main latchup rules just require a maximum distance from any non-tap diffusion to some tap diffusion. This rule is 15 microns." (He adds that the deck is conservative because of a 15 µm / 6 µm split at 200 µm from the padframe.) The LU texts below are therefore Magic's messages, not foundry text.

**Tools examined** (PDK_ROOT=/opt/pdk)
- **M** = Magic `sky130A.tech`, drc style `drc(full)`. Every check cited is in a `variants (fast),(full)` or `variants (full)` block, so all are active in `drc(full)`. Generated layers come from `cifoutput style drc` (templayers `hvntm_generate`, `mvnwell`, `lvnwell`, `ptap_missing`, …).
- **K1** = `klayout/drc/sky130A_mr.drc` run with feol/beol/offgrid on. It contains only `hvi.1`, `hvi.2a`, `hvntm.1`, `hvntm.2` and `nwell.9` from these families, plus generic `difftap.3` 0.27 and `nwell.*`.
- **K2** = `klayout/drc/sky130A.lydrc` with `FEOL = true` (the default in the file is `FEOL = false`; line 46). Its HV block is lines 708-740. No part of these families is commented out, except that `nwell.4` (line 215) is commented, and that rule is outside these families.
- **No LU check exists in either KLayout deck.**

Legend: ✓ = checked at the foundry value; ≠ = checked, but at another value or on other layers; ~ = only indirectly or partly; — = not checked. "Applies" is about MV cells with mvndiff/mvpdiff, Magic-generated HVI/HVNTM, n-well, psdm/nsdm and separate mvpsd/mvnsd tap cells.

## hvi.*

| Rule | Foundry text | Value µm | Applies? | M (Magic drc(full)) | K1 (_mr.drc) | K2 (.lydrc) |
|---|---|---|---|---|---|---|
| hvi.1 | Min width of Hvi (P) | 0.600 | Yes | — no check on HVI. HVI is generated with `grow-min 840`, so it meets the rule by construction. | ✓ `hvi.1` (hvi not areaid_ce) | ✓ `hvi.1` |
| hvi.2a | Min spacing of Hvi to Hvi (P) | 0.700 | Yes | ~ generated HVI is `bridge 700 600` (construction). The only DRC is `(hvi.5)` on `nwell_or_hvi`, which sees drawn HVI (mask-hints) only. | ✓ `hvi.2a` | ✓ named `hvi.2` (isolated 0.7) |
| hvi.2b | Manual merge if space below minimum | – | Guideline | — | — | — |
| hvi.4 | Hvi must not overlap tunm | – | Yes, trivially (no tunm) | — | — | ✓ `hvi.4` |
| hvi.5 | Min space between hvi and nwell (exclude coincident edges) | 0.700 | Only where an LV n-well exists (chip integration). A pure MV library has none. | ≠ `"HVI to HVI or LV nwell spacing < %d (hvi.5)"` 0.70 acts on `nwell_or_hvi`, which contains drawn HVI from GDS mask-hints only; for Magic-native cells it reduces to nwell–nwell 0.70. `"MV diffusion to LV nwell spacing < %d (hvi.5 + nsd/psd.5)"` checks mvndiff/mvpsd to `lvnwell` at 0.825. Because Magic's HVI = MV diff + 0.185, this equals HVI-to-LV-nwell of only 0.64. | — | — |

## hvnwell.* (csv: nwell.8–11 in "High Voltage Nwell")

| Rule | Foundry text | Value | Applies? | M | K1 | K2 |
|---|---|---|---|---|---|---|
| hvnwell.8 | Min space between HV_nwell and any nwell on different nets | 2.000 | Yes | ✓ named `nwell.8`: `"Spacing of HV nwell to LV nwell < 2.0um (nwell.8)"` and `"Spacing of HV nwell to HV nwell < 2.0um (nwell.8)"` (mvnwell, touching_ok). Not net-aware, so it also flags separate wells on the same net. | — | ✓ `hvnwell.8` (hvi∧nwell separation nwell 2.0; not net-aware) |
| hvnwell.9 | (Nwell overlapping hvi) must be enclosed by hvi | – | Yes | — no check. Holds by construction: HVI `bloat-all alldiffmv nwell`. | ✓ named `nwell.9` ("HVnwell must be enclosed by hv marker") | ≠ output `hvnwel.9` checks `areaid_hl.not(hvi)`, which is the wrong geometry. Not a real check. |
| hvnwell.10 | LV nwell and HV nwell must not be on the same net (TC) | – | Only at chip integration (connectivity) | — | — | — |
| hvnwell.11 | Nwell on "Power_Net_Hv" nets must be enclosed by hvi; checked in the foundry latch-up run | – | Yes (5 V n-well), but it is a net-based latch-up-run rule | — (geometrically covered by the construction noted for .9) | ~ via `nwell.9` | — |

## hvdifftap.* / Magic `diff/tap.14–26` (csv: difftap.14–26)

| Rule | Foundry text | Value | Applies? | M (exact message) | K1 | K2 |
|---|---|---|---|---|---|---|
| hvdifftap.14 | Min width of diff inside Hvi, except HV Pdiff resistors | 0.290 | Yes | ✓ `"MV Diffusion width < %d (diff/tap.14)"` 0.29. MV taps are checked at 0.15 `"MV Tap width < %d (diff/tap.1)"`, which is correct because tap is a separate layer. | — (only `difftap.1_a` 0.15) | ✓ `hvdifftap.14` |
| hvdifftap.14a | Min width of diff inside Hvi, HV Pdiff resistors only | 0.150 | No (resistor) | ✓ `"MV P-Diffusion resistor width < %d (diff/tap.14a)"` | — | ✓ `hvdifftap.14a` |
| hvdifftap.15a | Min space of Hdiff to Hdiff | 0.300 | Yes | ✓ `"MV Diffusion spacing < %d (diff/tap.15a)"` | ≠ only `difftap.3` 0.27 | ✓ `hvdifftap.15a` |
| hvdifftap.15b | Min space of n+diff to non-abutting p+tap inside Hvi | 0.370 | Yes | ✓ 0.37, mvndiff to mvpsd; the message reads `"MV P-Diffusion to MV N-tap spacing < %d (diff/tap.15b)"` (mislabelled) | ≠ `difftap.3` 0.27 | ≠ `hvdifftap.15b` measures n+diff to p+**diff** (psdm∧diff), not p+tap |
| hvdifftap.16 | Min width of tap butting diff on one or two sides inside Hvi | 0.700 | Yes (only where a tap butts diff) | ✓ `"MV Butting tap length < %d (diff/tap.16)"` (extend 0.70) | — | ≠ `hvdifftap.16` uses `without_length(0.7)`, so it flags every butting edge ≠ 0.7 (false errors when longer) |
| hvdifftap.17 | P+ Hdiff in hvnwell enclosed by HV nwell by (DE, NE) | 0.330 | Yes | ✓ `"N-well overlap of P-Diffusion < %d (diff/tap.17)"` 0.33 | — (K1 has no difftap.8 either) | ✓ `hvdifftap.17` |
| hvdifftap.18 | Spacing of N+ diff to HV_nwell | 0.430 | Yes | ≠ **0.34**, named `diff/tap.9`: `"N-Diffusion spacing to N-well < %d (diff/tap.9)"` (mvndiff vs allnwell) | — | ✓ `hvdifftap.18` 0.43 |
| hvdifftap.19 | N+ Htap enclosed by HV nwell by | 0.330 | Yes (mvnsd in the tap cells) | ✓ `"N-well overlap of MV N-tap < %d (diff/tap.19)"` 0.33 | — | ✓ `hvdifftap.19` |
| hvdifftap.20 | Spacing of P+ tap to HV_nwell | 0.430 | Yes (mvpsd in the tap cells) | ≠ **0.13**, named `diff/tap.11`: `"P-tap spacing to N-well < %d (diff/tap.11)"`. The only indirect check is `"MV Diffusion in N-well to P-tap spacing < %d (diff/tap.20 + diff/tap.17,19)"`, 0.76 from mvpdiff/mvnsd to p-tap, which does not bound the nwell edge itself. | — | ✓ `hvdifftap.20` 0.43 |
| hvdifftap.21 | Diff or tap cannot straddle Hvi | – | Yes | ~ by construction (types are MV or LV; HVI is generated). The related check `"All HV nwell can contain only HV diffusion (diff/tap.21)"` is a different geometry. | — | ✓ `hvdifftap.21` (diff and tap) |
| hvdifftap.22 | Min enclosure of Hdiff or Htap by Hvi | 0.180 | Yes | ~ by construction (HVI = MV diff grow 0.185). The combined check `"LV P-diffusion to MV P-diffusion < %d (diff/tap.23 + diff/tap.22)"` (and its N and MV→LV variants) is 0.36. | — | ✓ `hvdifftap.22` |
| hvdifftap.23 | Space between diff or tap outside Hvi and Hvi | 0.180 | Only where LV diff exists (integration) | ~ the same combined 0.36 LV-to-MV diff check, same polarity only | — | ✓ `hvdifftap.23` |
| hvdifftap.24 | Spacing of nwell to N+ Hdiff | 0.430 | Yes | ≠ **0.34**, same `(diff/tap.9)` check as for .18 | — | ✓ `hvdifftap.24` 0.43 |
| hvdifftap.25 | Min space of N+ Hdiff inside HVI across non-abutting P+ tap (NC = guideline, not DRC) | 1.070 | Yes, as a guideline | ~ implied by the `hvntm.1`/`hvntm.2` checks on regenerated HVNTM; the explicit 1.07 check (`"MV N-diode spacing < %d (hvntm.2 + 2 * hvntm.3)"`) covers mvndiode only | — | ✓ `hvdifftap.25` (rough: isolated 1.07 ∧ tap) |
| hvdifftap.26 | Min spacing pwbm to difftap outside UHVI | N/A | No (pwbm/UHVI, 20 V) | — | — | — |

## hvpoly.* / poly.13

| Rule | Foundry text | Value | Applies? | M | K1 | K2 |
|---|---|---|---|---|---|---|
| hvpoly.13 (= poly.13) | Min width of poly over diff inside Hvi (MV gate L) | 0.500 | Yes | ✓ 0.50 `"MV NMOS minimum length < %d (poly.13)"`, `"MV PMOS minimum length < %d (poly.13)"` (and `"MV Varactor minimum length < %d (poly.13)"`) | — | ≠ `hvpoly.13` is coded `space(0.35)` although its message says 0.5um, so it checks **0.35** |
| hvpoly.14 | (poly and diff) cannot straddle Hvi | – | Yes | ~ by construction (mvnfet/mvpfet types; generated HVI) | — | ✓ `hvpoly.14` |

## hvntm.*

| Rule | Foundry text | Value | Applies? | M | K1 | K2 |
|---|---|---|---|---|---|---|
| hvntm.X.1 | Hvntm can be drawn inside HVI; OR-ed with CL | – | Info | — | — | — |
| hvntm.1 | Width of hvntm | 0.700 | Yes | ✓ `"Width of HVNTM < %d (hvntm.1)"` on regenerated `hvntm_generate` | ✓ `hvntm.1` | ✓ `hvntm.1` |
| hvntm.2 | Spacing of hvntm to hvntm | 0.700 | Yes | ✓ `"HVNTM spacing < %d (hvntm.2)"` (appears twice) | ✓ `hvntm.2` | ✓ `hvntm.2` |
| hvntm.3 | Min enclosure of (n+ diff inside Hvi, not in areaid.ce) by hvntm | 0.185 | Yes | — no check. Magic's GDS writer grows mvndiff by 0.185 (construction), but then cuts the result back within 0.185 of mvpsd. | — | ≠ `hvntm.3` is coded on `diff.and(nwell).and(hvi)`, i.e. **p+** diff. Wrong polarity, so n+ diff is never checked. |
| hvntm.4 | Space, no overlap, n+ diff outside Hvi to hvntm | 0.185 | Only with LV n+ diff (integration) | — | — | ✓ `hvntm.4` |
| hvntm.5 | Space, no overlap, p+ diff to hvntm (P, DE) | 0.185 | Yes (mvpdiff) | — (implied by mvndiff–nwell 0.34 + nwell–mvpdiff 0.33) | — | ≠ `hvntm.5` checks only p+ diff **outside** hvi; the overlap is not flagged |
| hvntm.6a | Space, no overlap, p+ tap to hvntm (except along diff-butting edge) | 0.185 | Yes (mvpsd tap cells) | — no check. Construction: `and-not hvntm_block` (mvpsd grow 0.185), evaluated where the tap is visible. | — | ≠ `hvntm.6a` checks only p+ tap **outside** hvi; the overlap is not flagged |
| hvntm.6b | Space, no overlap, p+ tap to hvntm along diff-butting edge | 0.000 | Yes, if a tap butts diff | — (construction) | — | — |
| hvntm.7 | hvntm must enclose ESD_nwell_tap inside hvi | 0.000 | No (ESD) | — | — | — |
| hvntm.9 | Hvntm must not overlap areaid.ce | – | Yes, trivially (no areaid.ce) | — | — | ✓ `hvntm.9` |
| hvntm.10 | Hvntm must overlap hvi | – | Yes | — (construction) | — | — |

## LU.* (latch-up). Foundry text is not public; see the sources note.

| Rule | Text (Magic message / maintainer) | Value | Applies? | M | K1 | K2 |
|---|---|---|---|---|---|---|
| LU.1 | Not public. Per the forum it is an ESD/padframe rule (guard rings around pad-connected diffusion). | ? | No for core cells (I/O / ESD) | — | — | — |
| LU.2 | "N-diff distance to P-tap must be < 15.0um (LU.2)" | 15 | Yes. Taps are in separate tap cells, so the rule is only meaningful on placed rows; a cell checked alone fails. Between two taps (`TAP|cell|TAP`) eofa_1 and eofa_2 fail it (and LU.3): wider than 30 µm with no tap of their own, listed in `docs/unmet.md` (issue 47); in a block's inner row they pass. | ✓ `ptap_missing`: psc/mvpsc (licon'd p-tap) grown 15 µm in 0.84 µm steps without crossing nwell/dnwell; *ndiff,*mvndiff outside that area are flagged | — | — |
| LU.2.1 | "N-diff distance to P-tap in deep nwell.must be < 15.0um (LU.2.1)" | 15 | No (no deep n-well) | ✓ `dptap_missing` | — | — |
| LU.3 | "P-diff distance to N-tap must be < 15.0um (LU.3)" | 15 | Yes (placed rows) | ✓ `ntap_missing`: nsc/mvnsc grown 15 µm in 1.27 µm steps, confined to nwell | — | — |
| LU.4 … | Not public (guard rings / ESD diffusion; the forum mentions 12 rules) | ? | No for core cells | — | — | — |

## Rules that apply and that no kit tool checks (at the foundry value): `signoff/hv_rules.drc` checks them

Firm (these apply inside the MV cells / rows):
1. **hvntm.3**: HVNTM must enclose n+ diff inside HVI by ≥ 0.185. No tool checks it; K2's `hvntm.3` is coded on p+ diff. Magic meets it only by construction, and deliberately cuts HVNTM back within 0.185 of mvpsd.
2. **hvntm.6a / 6b**: HVNTM to p+ tap ≥ 0.185 with no overlap (0.000 along a diff-butting edge). K2 checks only taps outside HVI. The risk is specific to separate tap cells: Magic's cut-back near mvpsd is only as good as the tap's visibility when the GDS is written.
3. **hvntm.10**: HVNTM must overlap HVI. No check anywhere.
4. **hvntm.5** (for p+ diff inside HVI): HVNTM to p+ diff ≥ 0.185, no overlap. K2 checks only p+ diff outside HVI. This is low risk, because Magic's well rules imply ≥ 0.485.

Checked somewhere, but not by the tool the project relies on (Magic) at the foundry value. These are caught only if K2 is run with FEOL=true:
- hvdifftap.18 / .24 (Magic 0.34, foundry 0.43), hvdifftap.20 (Magic 0.13, foundry 0.43), hvdifftap.22 / .23 / .21 (construction only in Magic), hvi.1 / hvi.2a (construction only in Magic).
- hvpoly.13 is the reverse case: only Magic is at 0.50, K2 checks 0.35.

Conditional (apply only when the MV cells sit next to LV/1.8 V layout or nets):
- **hvi.5** (HVI to LV nwell ≥ 0.70): Magic effectively checks 0.64 for generated HVI; K1 and K2 do not check it.
- **hvnwell.10** (LV and HV nwell on the same net): connectivity rule, not checked.
- hvnwell.11: a foundry latch-up-run rule (net based); geometrically covered by K1 `nwell.9`.
- LU.1 / LU.4+: text not public and ESD/padframe oriented; not checked.

How `signoff/hv_rules.drc` measures them (layers by GDS number): hvntm.3 — n+ diff in HVI outside
n-well (65/20 ∧ 93/44 ∧ 75/20 − 64/20) not covered by HVNTM, and HVNTM enclosure < 0.185;
hvntm.5 — HVNTM over or < 0.185 from p+ diff (65/20 ∧ 94/20 ∧ 75/20); hvntm.6a — HVNTM over or
< 0.185 from p+ tap (65/44 ∧ 94/20; no tap of ours butts diffusion, so hvntm.6b's 0.000 along a
butting edge has no case here and every tap edge is held to 0.185); hvntm.10 — HVNTM outside HVI;
hvi.5 — HVI < 0.70 from an n-well that touches no HVI. hvnwell.10 (LV and HV n-well on one net) is
a connectivity rule with no low-voltage n-well in this library: it concerns the user's top level,
and is noted in the README for integrators, not checked here.
