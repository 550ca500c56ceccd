#!/bin/bash
# Whole channel at one crossing, on the schematic
cd "$(dirname "$0")/.."
crossing=$1
mkdir -p build/crossed/$crossing
log=build/crossed/$crossing/channel.log
command="signoff sim crossed/crossed.toml channel --corner $crossing --schematic --samples 0 --out build/crossed/$crossing/channel -j 1"
{ date -u; echo "$command"; } > $log
/usr/bin/time -f "cpu_s=%U+%S wall_s=%e" -a -o $log $command >> $log 2>&1
echo "exit=$?" >> $log
date -u >> $log
