#!/bin/bash
# an inner node cut: the C-element's feedback (Q back to its own gates) left unconnected;
# LVS and the function check (hold vectors) must fail
source "$(dirname "$0")/common.sh"
fault_case "$(pickc c2 "${ALL[@]}")" 'expr {$col eq "g Q" ? "g Qcut" : $col}'
