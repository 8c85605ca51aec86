#!/bin/bash
# tests/wirecap/rt_outputs.sh <rt deck> <bits> <out deck> [<netlist>]: (docs/wirecap.md) macro/rt_margin.tcl's deck cut to its first two codes, measuring the 50 %
# rise of every sum/cout output and of done after each code's operands rise (t_up = k*P + 2 ns), and in the
# second code the rise of the carry path's nets (e1_0, c0_i, the completion tree); <netlist>: another netlist
# (tests/wirecap/hier.py) in place of the deck's R+C extraction. Summary: tests/wirecap/rt_outputs.py.
src=$1; n=$2; out=$3; net=$4
P=$(( 2 + 4 + n + 3 + 3 ))
awk -v net="$net" '/^\.control/{exit} net != "" && /^\.include .*rc\.spice/{print ".include " net; next} {print}' $src > $out
v=$(awk '/^VDD/{print $5}' $src); vh=$(python3 -c "print($v/2)")
{ echo ".control"; echo "set num_threads=1"; echo "option reltol=1e-3"; echo "tran 0.01n $((2*P)).0n 0 0.02n"
  for k in 0 1; do tu=$((k*P + 2))
    for o in $(for i in $(seq 0 $((n-1))); do echo sum0_$i sum1_$i; done) cout0 cout1 done; do
      echo "meas tran r${k}_$o WHEN v($o)=$vh RISE=1 TD=${tu}.0n"; done; done
  tu=$((P + 2))
  for o in x1.e1_0 $(for i in $(seq 1 $((n-1))); do echo x1.c0_$i; done) $(for i in 0 1 2 3 4; do echo x1.d$i; done) x1.t0 x1.t1; do
    if grep -q " ${o#x1.}[ .]" $(awk '/^\.include .*rc\.spice/{print $2}' $src) ; then echo "meas tran p_${o#x1.} WHEN v($o)=$vh RISE=1 TD=${tu}.0n"; fi; done
  echo quit; echo .endc; echo .end; } >> $out
