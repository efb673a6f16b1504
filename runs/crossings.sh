#!/bin/sh
# Ellna bench at each crossing
set -u
bench=$1
shift
run=build/signoff/crossings.sim.$bench/spec
failed=0

for corner in "$@"; do
  out=build/crossings/$bench/$corner
  mkdir -p "$out"
  echo "crossings: $bench at $corner"

  # Clear the last corner's values, since every corner of a bench shares one run folder
  rm -f "$run/values.csv"
  signoff sim runs/crossings.toml "$bench" --corner "$corner" --samples 0 > "$out/run.log" 2>&1
  status=$?
  echo "$status" > "$out/exit"
  if [ "$status" -ne 0 ]; then
    echo "crossings: $bench at $corner exited $status (a missed row or a failed run), see $out/run.log"
    failed=1
  fi
  if [ -f "$run/values.csv" ]; then
    cp "$run/values.csv" "$out/values.csv"
  fi
  head -n 1 "$out/run.log"
done
exit $failed
