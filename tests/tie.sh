#!/bin/bash
# tests/tie.sh <pex-dir> <outdir> : DC and load test of TIEHI/TIELO on their extracted netlists
# (parasitic C), at tt 27 C 3.3 V and ss 125 C 3.0 V (libs.tech/combined/sky130.lib.spice, its fet models: spice_lib in char/corners.tcl).
# Pass: output within 50 mV of its rail while sourcing 10 uA and while sinking 10 uA (DC),
# and, driving 20 fF, within 50 mV of its rail 200 ns after the supply ramps up in 10 ns.
# One worker: the two corners run one after the other (tie_tt.sp, tie_ss.sp in <outdir>); ngspice on
# one thread (set num_threads=1 in the deck's .control).
ext=$1; out=$2; mkdir -p "$out"
fail=0
# inst <name> <cell> <output node> <supply node> : an instance line, connected by port name in the
# order of the cell's extracted .subckt line (gen/env.tcl ov_subckt_ports)
inst() {
  local p conn="" ports
  ports=$(tclsh /dev/stdin <<< "source gen/env.tcl; puts [ov_subckt_ports {$ext/$2.pex.spice} $2]" 2>&1) || { echo "* ERROR $(echo $ports | head -c 200)"; return 1; }
  for p in $ports; do
    case $p in HI|LO) conn+=" $3";; VGND|VNB) conn+=" 0";; VPWR|VPB) conn+=" $4";;
      *) echo "* ERROR unknown port $p of $2"; return 1;; esac
  done
  echo "$1$conn $2"
}
for corner in "tt 27 3.3" "ss 125 3.0"; do
  set -- $corner; c=$1; T=$2; V=$3
  deck=$out/tie_$c.sp
  models=$(tclsh <<<"proc ov_die {m} { puts stderr \"tie: \$m\"; exit 1 }; source char/corners.tcl; puts [spice_lib $c]") || exit 1
  cat > $deck.tmp <<SP
* tie cells, corner $c $T C $V V
$models
.include $ext/ovtac_hv__tiehi_1.pex.spice
.include $ext/ovtac_hv__tielo_1.pex.spice
.temp $T
.option noinit
VDD vdd 0 DC $V
* DC: 4 copies, each with its own load current
$(inst Xh1 ovtac_hv__tiehi_1 hi1 vdd)
Ih1 hi1 0 DC 10u
$(inst Xh2 ovtac_hv__tiehi_1 hi2 vdd)
Ih2 0 hi2 DC 10u
$(inst Xl1 ovtac_hv__tielo_1 lo1 vdd)
Il1 vdd lo1 DC 10u
$(inst Xl2 ovtac_hv__tielo_1 lo2 vdd)
Il2 lo2 0 DC 10u
* transient: supply ramp, 20 fF loads
VR vr 0 PWL(0 0 10n $V)
$(inst Xh3 ovtac_hv__tiehi_1 hi3 vr)
Ch3 hi3 0 20f
$(inst Xl3 ovtac_hv__tielo_1 lo3 vr)
Cl3 lo3 0 20f
.control
set num_threads=1
op
echo RESULT dc_hi_source $V-v(hi1)
print $V-v(hi1) $V-v(hi2) v(lo1) v(lo2)
let e1 = $V - v(hi1)
let e2 = $V - v(hi2)
let e3 = v(lo1)
let e4 = v(lo2)
echo "MEAS hi_source10u \$&e1"
echo "MEAS hi_sink10u \$&e2"
echo "MEAS lo_sink10u \$&e3"
echo "MEAS lo_source10u \$&e4"
tran 0.1n 210n
meas tran vh FIND v(hi3) AT=210n
meas tran vl FIND v(lo3) AT=210n
let e5 = $V - vh
let e6 = vl
echo "MEAS hi_20fF \$&e5"
echo "MEAS lo_20fF \$&e6"
quit
.endc
.end
SP
  if [ "$(grep -c '^X[hl][123] ' $deck.tmp)" != 6 ]; then
    echo "tie $c: cannot connect the tie cells by port name: $(grep -m1 '^\* ERROR' $deck.tmp)"; fail=1; continue
  fi
  mv $deck.tmp $deck
  ngspice -b $deck > $out/tie_$c.log 2>&1
  n=$(grep -c '^MEAS ' $out/tie_$c.log)
  if [ "$n" != 6 ]; then echo "tie $c: simulation did not give 6 results (see $out/tie_$c.log)"; fail=1; continue; fi
  while read -r _ name val; do
    ok=$(awk -v v="$val" 'BEGIN{print (v<0.05 && v>-0.05)?1:0}')
    printf 'tie %s %-14s %.4f V from rail %s\n' $c $name $val $([ $ok = 1 ] && echo ok || echo FAIL)
    [ $ok = 1 ] || fail=1
  done < <(grep '^MEAS ' $out/tie_$c.log)
done
exit $fail
