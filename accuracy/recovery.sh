#!/bin/bash
# The recovery bench at one corner as CI runs it, then the same deck at reltol 1e-4 and
# the kit's default charge tolerance, for the accuracy of its figure
cd "$(dirname "$0")/.."
corner=${1:-ff_hot}
out=build/accuracy/recovery_$corner
log=$out.log
mkdir -p build/accuracy
{ date -u; git rev-parse --short HEAD; } > $log
/usr/bin/time -f "cpu_s=%U+%S wall_s=%e" -a -o $log signoff sim signoff/onarampstretch.toml recovery --corner $corner -j 1 --out $out >> $log 2>&1
run=$out/spec/recovery/$corner
[ -f $run/run.sp ] || { echo "no $run/run.sp" >> $log; exit 1; }
mkdir -p $out/reference
cp $run/cells.spice $out/reference/
ln -sf "$(readlink -f $run/cosim*)" $out/reference/$(basename $run/cosim*)
cp $out/spice/.spiceinit $out/reference/
sed 's/^\.option chgtol=3e-13 reltol=1e-3 klu$/.option reltol=1e-4/' $run/run.sp > $out/reference/run.sp
grep -q '^\.option reltol=1e-4$' $out/reference/run.sp || { echo "the recovery deck's option line has changed" >> $log; exit 1; }
(cd $out/reference && /usr/bin/time -f "cpu_s=%U+%S wall_s=%e" -a -o ../../recovery_${corner}_reference.log ngspice -b run.sp > run.log 2>&1)
grep -h "rundown_move_lsb\|^rundown\|move" $run/run.log $out/reference/run.log >> $log
