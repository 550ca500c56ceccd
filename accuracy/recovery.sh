#!/bin/bash
# The recovery bench at one corner as CI runs it (reltol 1e-4), then the same deck at the
# channel's tolerances without forced time points, for what those tolerances would miss
cd "$(dirname "$0")/.."
corner=${1:-ff_hot}
out=build/accuracy/recovery_$corner
log=$out.log
mkdir -p build/accuracy
{ date -u; git rev-parse --short HEAD; } > $log
/usr/bin/time -f "cpu_s=%U+%S wall_s=%e" -a -o $log signoff sim signoff/onarampstretch.toml recovery --corner $corner -j 1 --out $out >> $log 2>&1
run=$out/spec/recovery/$corner
[ -f $run/run.sp ] || { echo "no $run/run.sp" >> $log; exit 1; }
mkdir -p $out/channel_tolerances
cp $run/cells.spice $out/channel_tolerances/
ln -sf "$(readlink -f $run/cosim*)" $out/channel_tolerances/$(basename $run/cosim*)
cp $out/spice/.spiceinit $out/channel_tolerances/
sed 's/^\.option reltol=1e-4$/.option chgtol=3e-13 reltol=1e-3 klu/' $run/run.sp > $out/channel_tolerances/run.sp
grep -q '^\.option chgtol=3e-13 reltol=1e-3 klu$' $out/channel_tolerances/run.sp || { echo "the recovery deck's option line has changed" >> $log; exit 1; }
(cd $out/channel_tolerances && /usr/bin/time -f "cpu_s=%U+%S wall_s=%e" -a -o ../../recovery_${corner}_channel_tolerances.log ngspice -b run.sp > run.log 2>&1)
grep -h "rundown_after\|rundown_move_lsb" $run/run.log $out/channel_tolerances/run.log >> $log
