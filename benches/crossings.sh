#!/usr/bin/env bash
# Each block's shortest bench once at every crossed corner; benches run side by side, corners in turn.
# Extra arguments go to signoff sim (for example --schematic).
set -u
cd "$(dirname "$0")/.."
config=benches/crossings.toml
out=build/crossings
corners="ss_hot_1v62_rclow ff_cold_1v98_rchigh ff_hot_1v62_rclow ss_cold_1v98_rclow"
benches="bias startup a1 switch_drive dac opamp biquad stability comparator ac"
mkdir -p "$out"

for bench in $benches; do
  (
    : > "$out/$bench.log"
    for corner in $corners; do
      signoff sim "$config" "$bench" --corner "$corner" --samples 0 "$@" >> "$out/$bench.log" 2>&1 \
        || echo "error: $bench at $corner exited non-zero" >> "$out/$bench.log"
    done
  ) &
done
wait

status=0
for bench in $benches; do
  grep -E "^($bench [a-z0-9_]+:|row |error)" "$out/$bench.log"
  grep -qE "not measured|missed|error" "$out/$bench.log" && status=1
done
exit $status
