#!/bin/bash
# signoff/block_judge.sh <report.txt> [<least utilisation %>] — the one judge of a block's report
# (blocks/block.sh writes it: make block, make macro, make test's blocks). Prints one line
# "<term>|PASS|<why>" or "<term>|FAIL|<why>" per term, from the report's values only (counts,
# numbers, PASS/FAIL fields); a line the report lacks, or a value that is not a number, is a FAIL.
#   route        route_violations 0
#   util         utilisation at least <least utilisation %> (only when given)
#   taps         the tap check's PASS (signoff/tap_check.py)
#   warnings     openroad_warnings 0
#   drc_magic, drc_kit, drc_lydrc, drc_hv   0 errors / markers in each of the four DRC runs
#   lvs          netgen's PASS (match uniquely, no property errors)
#   spef         OpenRCX wrote nets for both corners
#   spef_magic   the SPEF STA reads (Magic's flat R+C extraction, blocks/spef_magic.py) has nets
#   sta:<corner> a numeric worst slack
#   met:<corner> that slack not negative
#   annotation:<corner>  no unannotated signal driver and no OpenSTA warning at that corner
# for every corner blocks/block.sh times: the platform's LIB_FILES and LIB_FILES_SS
# (blocks/platform_vars.sh), named as block.sh names them; a corner without its sta line fails all
# three, and an sta line of another corner fails its sta term.
# Exit 1 when the report is missing.
rep=$1; umin=$2
[ -s "$rep" ] || { echo "report|FAIL|no block report $rep"; exit 1; }
pv=$(bash "$(dirname "$0")/../blocks/platform_vars.sh") && eval "$pv" \
  || { echo "sta|FAIL|cannot read the platform's config.mk (blocks/platform_vars.sh)"; exit 1; }
ks=""; for lib in $LIB_FILES $LIB_FILES_SS; do k=$(basename $lib .lib); ks+="${k#*__} "; done
[ -n "$ks" ] || { echo "sta|FAIL|no corner in the platform's LIB_FILES/LIB_FILES_SS"; exit 1; }
awk -v umin="$umin" -v ks="$ks" '
function num(x) { return x ~ /^-?[0-9]+(\.[0-9]+)?$/ }
function line(k,   i) { return (k in L) ? L[k] : "no " k " line in the report" }
function judge(t, ok, why) { printf "%s|%s|%s\n", t, ok ? "PASS" : "FAIL", why }
{ k = $1; if (!(k in L)) { L[k] = $0; F[k] = $2 } }
$1 == "openroad_warnings" { wn = $2 }
$1 == "spef" { s1 = $2; s2 = $3 }
$1 == "spef_magic" { sm = $2 }
$1 == "sta" && !($2 in S) { n++; C[n] = $2; S[$2] = $0
  for (i = 3; i < NF; i += 2) V[$2, $i] = $(i + 1) }
END {
  judge("route", ("route_violations" in F) && F["route_violations"] == "0", line("route_violations"))
  if (umin != "")
    judge("util", num(F["utilisation"]) && F["utilisation"] + 0 >= umin + 0, line("utilisation") ", need >= " umin " %")
  judge("taps", F["taps"] == "PASS", line("taps"))
  judge("warnings", num(wn) && wn == 0, line("openroad_warnings"))
  split("drc_magic drc_kit drc_lydrc drc_hv", D, " ")
  for (i = 1; i <= 4; i++) judge(D[i], (D[i] in F) && F[D[i]] == "0", line(D[i]))
  judge("lvs", F["lvs"] == "PASS", line("lvs"))
  judge("spef", num(s1) && num(s2) && s1 > 0 && s2 > 0, line("spef"))
  judge("spef_magic", num(sm) && sm > 0, line("spef_magic"))
  nk = split(ks, K, " ")
  for (i = 1; i <= nk; i++) {
    c = K[i]; E[c] = 1
    if (!(c in S)) S[c] = "no sta line for " c " in the report"
    judge("sta:" c, num(V[c, "worst_slack_ns"]), S[c])
    neg = num(V[c, "worst_slack_ns"]) && V[c, "worst_slack_ns"] + 0 < 0
    judge("met:" c, num(V[c, "worst_slack_ns"]) && !neg,
          (neg ? "worst slack " V[c, "worst_slack_ns"] " ns at " c " is negative, the block misses its constraints: " : "") S[c])
    judge("annotation:" c, V[c, "unannotated"] == "0" && V[c, "warnings"] == "0", S[c])
  }
  for (i = 1; i <= n; i++) if (!(C[i] in E)) judge("sta:" C[i], 0, S[C[i]] " (not a corner the platform times: " ks ")")
}' "$rep"
