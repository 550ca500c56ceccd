#!/bin/bash
# Short benches at every crossing, three ngspice jobs at once
cd "$(dirname "$0")/.."

crossings="${CROSSINGS:-ssx_cold ffx_hot_low ffx_cold ssx_passive_high ffx_passive_low}"
benches="${BENCHES:-mirror charge loop noise gate comp reset}"
tag="${TAG:-}"

for crossing in $crossings; do
  for bench in $benches; do
    echo "$crossing $bench"
  done
done | TAG="$tag" xargs -P 3 -n 2 sh -c '
  folder=build/crossed/$0$TAG
  out=$folder/$1
  log=$folder/$1.log
  mkdir -p $folder
  echo "signoff sim crossed/crossed.toml $1 --corner $0 --schematic --samples 0 --out $out -j 1" > $log
  /usr/bin/time -f "cpu_s=%U+%S wall_s=%e" -a -o $log \
    signoff sim crossed/crossed.toml $1 --corner $0 --schematic --samples 0 --out $out -j 1 >> $log 2>&1
  echo "exit=$?" >> $log
'
