#!/bin/bash
# One setting of accuracy/settings: the five cases of the one-conversion deck at each corner
cd "$(dirname "$0")/.."
setting=$1
corners=${2:-tt,ss_cold}
jobs=${JOBS:-3}
[ -f accuracy/settings/$setting.sp ] || { echo "no setting accuracy/settings/$setting.sp" >&2; exit 1; }
mkdir -p build/accuracy
log=build/accuracy/$setting.log
command="signoff sim accuracy/accuracy.toml conversion -D setting=$setting --corner $corners --at case=0,1,2,3,4 -j $jobs --out build/accuracy/$setting"
{ date -u; git rev-parse --short HEAD; echo "$command"; } > $log
/usr/bin/time -f "cpu_s=%U+%S wall_s=%e" -a -o $log $command >> $log 2>&1
echo "exit=$?" >> $log
