#!/bin/bash
# stage: C-element and adder figures
# The C-element figures (tests/c2perf.tcl: reported, compared with the targets in the README); the adder
# cell against the same adder composed of Release 1 cells, both routed (make block), OpenSTA with
# the SPEF blocks/spef.sh chooses at tt and ss (blocks/eofa_cmp/run.sh). A figure that misses its target must have its row
# in docs/unmet.md, and a row whose figure now meets its target must leave the list
# (tests/unmet_check.sh).
source "$(dirname "$0")/common.sh"
printf '%s\n' $FUNCCELLS | grep '__c2' \
  | xargs -P $NP -I{} tclsh tests/c2perf.tcl $B/ext $T/c2perf {} > $T/c2perf.tmp 2>&1
sort $T/c2perf.tmp > $T/c2perf.txt
bash blocks/eofa_cmp/run.sh $T/eofa_delays.txt > $T/log/eofa_cmp.log 2>&1 \
  || echo "eofa_cmp failed: $(tail -2 $T/log/eofa_cmp.log)" > $T/eofa_delays.txt
bash tests/unmet_check.sh docs/unmet.md $T/c2perf.txt $B/lef $T/eofa_delays.txt \
  | while IFS='|' read -r k r m; do rec unmet_list "$k" "$r" "$m"; done
exit 0
