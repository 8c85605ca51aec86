#!/bin/bash
# tests/threads_damage.sh <build> <outdir> — a deliberate test fault, applied to a copy: the thread
# check of tests/threads.sh must catch a deck without its "set num_threads=1" line.
# The characterization bench (char/cellchar.tcl, ovtac_hv__inv_1 at tt) writes its decks in
# <outdir>/cellchar/; its leakage deck (one operating point: the shortest run on two threads) is
# copied to <outdir>/damaged.sp with that one line removed. Neither the bench nor its deck is changed.
# The check must pass the deck as written and fail the copy, for its threads.
# Prints "damage_threads|cellchar|PASS|caught: <why>" or "damage_threads|cellchar|FAIL|<why>".
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[ $# = 2 ] || { echo "ERROR: usage: tests/threads_damage.sh <build> <outdir>" >&2; exit 2; }
B=$(realpath -m "$1"); O=$(realpath -m "$2")
rm -rf "$O"; mkdir -p "$O"
K=tt_025C_3v30; c=ovtac_hv__inv_1
fail() { echo "damage_threads|cellchar|FAIL|$1"; exit 0; }
tclsh char/cellchar.tcl "$B/ext" "$O/cellchar" $K $c > "$O/cellchar.log" 2>&1
deck=$O/cellchar/$c.$K/$c.$K.leak.sp
[ -s "$deck" ] || fail "the bench wrote no deck $deck: $(tail -2 "$O/cellchar.log" | tr '\n' ' ')"
grep -v '^set num_threads=1$' "$deck" > "$O/damaged.sp"
[ "$(diff "$deck" "$O/damaged.sp" | grep -c '^<')" = 1 ] && [ "$(diff "$deck" "$O/damaged.sp" | grep -c '^>')" = 0 ] \
  || fail "the copy does not differ from $deck by the one line 'set num_threads=1'"
good=$(bash tests/threads.sh --check "$deck" "$O/deck.trace")
bad=$(bash tests/threads.sh --check "$O/damaged.sp" "$O/damaged.trace")
if [ "${good%%|*}" != PASS ]; then fail "the deck as written does not pass the check: ${good#*|}"
elif [ "${bad%%|*}" = FAIL ] && [[ "$bad" == *"thread(s) besides its main one"* ]]; then
  echo "damage_threads|cellchar|PASS|caught: $(basename "$deck") without 'set num_threads=1': ${bad#FAIL|}"
else fail "the copy without 'set num_threads=1' was not caught for its threads: $bad"; fi
