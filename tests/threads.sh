#!/bin/bash
# tests/threads.sh <build> <outdir> — every ngspice bench of the project runs its decks on one thread
# (issue 21: ngspice 45 evaluates devices on two OpenMP threads whatever OMP_NUM_THREADS says; the
# line "set num_threads=1" in the deck's .control gives one). Per bench — cellchar, func, eofa, tie,
# drive, c2perf, rt_margin, resim, leaksim — the bench itself runs on a small cell in <outdir>/<bench>/, then
# every deck it wrote runs again, without OMP_NUM_THREADS, in ngspice under
#   strace -f -qq -e trace=clone,clone3,execve
# and each clone with CLONE_THREAD is a thread the ngspice process created: none may be.
# rt_margin needs the macro's R+C extraction <build>/macro/rca4.rc.spice (make macro). Its bench
# (macro/rt_margin.tcl, one code at tt) writes its deck with an ngspice stub first on PATH (the full
# transient takes minutes); that deck then runs with the stop time of its tran line cut to 1 ns,
# its text otherwise as written, and its leakage deck (a DC operating point) as written.
# Prints one line per bench: "threads|<bench>|PASS|<decks>: ngspice used 1 thread" or
# "threads|<bench>|FAIL|<why>". A bench whose deck was not written, or did not run (ngspice or strace
# exit status not 0, no result line), fails; so does a missing strace.
# tests/threads.sh --check <deck> <trace> : the check of one deck only (tests/threads_damage.sh);
# prints "PASS|<detail>" or "FAIL|<detail>".
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# check_deck <deck> <trace>: run <deck> (in its folder) under strace; one line "PASS|..." or "FAIL|..."
check_deck() {
  local deck=$1 tr=$2 rc n ex res
  command -v strace >/dev/null || { echo "FAIL|strace not on PATH (the thread check needs it)"; return; }
  command -v ngspice >/dev/null || { echo "FAIL|ngspice not on PATH"; return; }
  [ -s "$deck" ] || { echo "FAIL|no deck $deck"; return; }
  rm -f "$tr" "$tr.log"
  (cd "$(dirname "$deck")" && env -u OMP_NUM_THREADS strace -f -qq -e trace=clone,clone3,execve -o "$tr" ngspice -b "$deck" > "$tr.log" 2>&1)
  rc=$?
  [ $rc = 0 ] || { echo "FAIL|$(basename "$deck"): strace/ngspice exit status $rc: $(grep -m2 -i 'error\|strace' "$tr.log" | tr '\n' ' ') (see $tr.log)"; return; }
  # the trace shows ngspice started (strace traced the process), and the deck ran to a result
  ex=$(grep -c 'execve(".*ngspice", .*) = 0' "$tr" 2>/dev/null)
  [ "${ex:-0}" -ge 1 ] || { echo "FAIL|$(basename "$deck"): strace recorded no start of ngspice (see $tr)"; return; }
  res=$(grep -cE '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.]|^(MEAS|I|ENERGY) ' "$tr.log")
  [ "$res" -ge 1 ] || { echo "FAIL|$(basename "$deck"): ngspice ran but printed no result (see $tr.log)"; return; }
  n=$(grep -c 'clone3\?(.*CLONE_THREAD' "$tr")
  if [ "$n" = 0 ]; then echo "PASS|$(basename "$deck"): ngspice used 1 thread"
  else echo "FAIL|$(basename "$deck"): ngspice created $n thread(s) besides its main one ($((n + 1)) in all; CLONE_THREAD in $tr)"; fi
}

if [ "$1" = --check ]; then check_deck "$(realpath -m "$2")" "$(realpath -m "$3")"; exit 0; fi

BENCHES="cellchar func eofa tie drive c2perf rt_margin resim leaksim"
K=tt_025C_3v30

# the benches' own runs (their stdout and stderr in <outdir>/<bench>.log); C-only extractions of
# the small cells into <outdir>/ext (gen/extract.sh pex, as make test does)
bench() {
  case $1 in
    cellchar) tclsh char/cellchar.tcl "$B/ext" "$O/cellchar" $K ovtac_hv__inv_1 ;;
    func) tclsh tests/func.tcl "$O/ext" "$O/func" tt ovtac_hv__inv_1 ;;
    eofa) tclsh tests/eofa.tcl "$O/ext" "$O/eofa" tt ovtac_hv__eofa_1 ;;
    tie) bash tests/tie.sh "$O/ext" "$O/tie" ;;
    drive) tclsh tests/drive.tcl "$O/ext" "$O/drive" ovtac_hv__inv_1 ;;
    c2perf) tclsh tests/c2perf.tcl "$B/ext" "$O/c2perf" ovtac_hv__c2_1 ;;
    rt_margin)
      [ -s "$B/macro/rca4.rc.spice" ] || { echo "no macro extraction $B/macro/rca4.rc.spice (make macro)"; return 1; }
      mkdir -p "$O/stub"; printf '#!/bin/sh\n# ngspice stub (tests/threads.sh): the deck is run by the check\nexit 0\n' > "$O/stub/ngspice"
      chmod +x "$O/stub/ngspice"
      PATH="$O/stub:$PATH" tclsh macro/rt_margin.tcl "$B/macro/rca4.rc.spice" 4 "$O/rt_margin" $K "15 0 1" ;;
    resim) tclsh tests/resim.tcl plan lib 1 1 1 $K "$O/resim_plan_sta" ovtac_hv__inv_1 > "$O/resim_plan.txt" \
             && tclsh tests/resim.tcl sim "$O/resim_plan.txt" "$B/ext" "$O/resim" ovtac_hv__inv_1 $K ;;
    leaksim) "$B/venv/bin/python" tests/libleak.py lib/ovtac_hv__$K.lib > "$O/leaksim_dump.txt" \
               && tclsh tests/leaksim.tcl sim "$O/leaksim_dump.txt" "$B/ext" "$O/leaksim" $K ovtac_hv__inv_1 ;;
  esac
}
# the decks each bench writes (each must exist)
decks() {
  case $1 in
    cellchar) echo "$O"/cellchar/ovtac_hv__inv_1.$K/*.sp ;;
    func) echo "$O"/func/tt/func_tt.sp ;;
    eofa) echo "$O"/eofa/tt/ovtac_hv__eofa_1.tt.sp ;;
    tie) echo "$O"/tie/tie_tt.sp "$O"/tie/tie_ss.sp ;;
    drive) echo "$O"/drive/drive.sp ;;
    c2perf) echo "$O"/c2perf/ovtac_hv__c2_1/c2perf_ovtac_hv__c2_1_tt.sp "$O"/c2perf/ovtac_hv__c2_1/c2perf_ovtac_hv__c2_1_ss.sp ;;
    rt_margin) echo "$O"/rt_margin/$K/rt_rca4_flat.$K.sp "$O"/rt_margin/$K/leak_rca4_flat.$K.sp ;;
    resim) echo "$O"/resim/ovtac_hv__inv_1.$K/A/ovtac_hv__inv_1.$K.A/deck.sp ;;
    leaksim) echo "$O"/leaksim/ovtac_hv__inv_1.$K/tr0.sp "$O"/leaksim/ovtac_hv__inv_1.$K/op0_1d.sp ;;
  esac
}
# tests/threads.sh --decks <outdir> <bench>: the decks the check ran for <bench> in a run into <outdir>
# (tests/damage/threads.sh damages a copy of the first)
if [ "$1" = --decks ]; then O=$(realpath -m "$2"); ds=$(decks $3); [ $3 = rt_margin ] && { set -- $ds; ds="${1%.sp}.cut.sp $2"; }; echo $ds; exit 0; fi
[ $# = 2 ] || { echo "ERROR: usage: tests/threads.sh <build> <outdir>" >&2; exit 2; }
B=$(realpath -m "$1"); O=$(realpath -m "$2")
rm -rf "$O"; mkdir -p "$O"
bash gen/extract.sh "$B/mag" "$O/ext" pex ovtac_hv__inv_1 ovtac_hv__eofa_1 ovtac_hv__tiehi_1 ovtac_hv__tielo_1 > "$O/extract.log" 2>&1
mkdir -p "$O/trace"
for b in $BENCHES; do
  if ! command -v strace >/dev/null; then echo "threads|$b|FAIL|strace not on PATH (the thread check needs it)"; continue; fi
  bench $b > "$O/$b.log" 2>&1
  ds=$(decks $b); miss=""
  for d in $ds; do [ -s "$d" ] || miss="$miss $d"; done
  if [ -n "$miss" ]; then echo "threads|$b|FAIL|the bench wrote no deck${miss}: $(tail -2 "$O/$b.log" | tr '\n' ' ')(see $O/$b.log)"; continue; fi
  if [ $b = rt_margin ]; then
    # the margin deck as written, its transient's stop time cut to 1 ns (the leakage deck as written)
    set -- $ds; r=$1; d=${r%.sp}.cut.sp
    sed -E 's/^tran (\S+) \S+ 0 (\S+)$/tran \1 1n 0 \2/' "$r" > "$d"
    if [ "$(diff "$r" "$d" | grep -c '^[<>] tran ')" != 2 ]; then echo "threads|$b|FAIL|no tran line to cut in $r"; continue; fi
    ds="$d $2"
  fi
  ok=1; msg=""
  for d in $ds; do
    r=$(check_deck "$d" "$O/trace/$b.$(basename "$d" .sp).trace")
    if [ "${r%%|*}" = PASS ]; then msg="$msg$(basename "$d"), "; else ok=0; msg="${r#*|}"; break; fi
  done
  [ $ok = 1 ] && echo "threads|$b|PASS|${msg%, }: ngspice used 1 thread" || echo "threads|$b|FAIL|$msg"
done
