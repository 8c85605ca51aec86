#!/bin/bash
# two inputs of an asymmetric cell swapped: AO21 with A1 and B1 exchanged; LVS and function must fail
source "$(dirname "$0")/common.sh"
fault_case "$(pickc ao21 "${ALL[@]}")" 'string map {"g A1" "g B1" "g B1" "g A1"} $col'
