#!/bin/bash
# batch
# a deck without its "set num_threads=1" line (item: the bench): a copy of the first deck the thread
# test ran for that bench (tests/threads.sh, this run's $T/threads) with that one line removed; the
# thread check on the copy must fail for its threads (ngspice then starts a second one)
source "$(dirname "$0")/common.sh"
for it in "${ITEMS[@]}"; do
  item "$it"; b=$DES
  deck=$(bash tests/threads.sh --decks $T/threads $b | awk '{print $1}')
  [ -s "$deck" ] || { fail $b "no deck of the thread test's run for $b ($deck)"; continue; }
  awk -v m="* deliberate test bug (tests/damage/threads.sh): this copy of $(basename $deck) lacks set num_threads=1" \
    'NR == 1 {print; print m; next} $0 != "set num_threads=1" {print}' "$deck" > $D/damaged.sp
  # (the deck's relative paths: run the copy beside the deck)
  cp $D/damaged.sp $(dirname $deck)/damaged_threads.sp
  if [ "$(diff "$deck" $D/damaged.sp | grep -c '^< set num_threads=1$')" != 1 ]; then fail $b "the copy does not lack exactly one line 'set num_threads=1'"; continue; fi
  bad=$(bash tests/threads.sh --check $(dirname $deck)/damaged_threads.sp $D/damaged.trace)
  rm -f $(dirname $deck)/damaged_threads.sp
  if [ "${bad%%|*}" = FAIL ] && [[ "$bad" == *"thread(s) besides its main one"* ]]; then
    pass $b "$(basename $deck) without 'set num_threads=1': caught by the thread check: ${bad#FAIL|}"
  else fail $b "$(basename $deck) without 'set num_threads=1' was not caught for its threads: $bad"; fi
done
