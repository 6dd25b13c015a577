#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# corners.sh : gain error and noise plots at tt, ss and ff
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/../.."

for command in signoff tclsh gnuplot git; do
  command -v "$command" >/dev/null || { echo "corners.sh: $command not found"; exit 1; }
done

tool=tools/plot
out=build/plots
plots=doc/plots
# Commit of the circuits and benches; plots and documents do not count
design=$(git rev-parse --short HEAD)
git diff --quiet HEAD -- . ':(exclude)doc' || design="$design with local changes"

# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------
# Two queues of one core each. The gain bench also runs the at values of the
# project's review rows, five whole-channel transients a corner, so the
# first queue takes two corners of it.
simulate() {
  local bench=$1 corner=$2
  echo "signoff sim signoff/linosa.toml $bench --corner $corner --samples 0 -j 1"
  signoff sim signoff/linosa.toml "$bench" --corner "$corner" --samples 0 -j 1 \
    --out "$out/${bench}_$corner" >"$out/${bench}_$corner.log" 2>&1 \
    || { echo "corners.sh: $bench at $corner failed, see $out/${bench}_$corner.log"; return 1; }
}

mkdir -p "$out" "$plots"
( simulate gain tt && simulate gain ff ) &
first=$!
( simulate gain ss && simulate noise tt && simulate noise ss && simulate noise ff ) &
second=$!
status=0
wait $first || status=1
wait $second || status=1
[ $status -eq 0 ] || exit 1

# ----------------------------------------------------------------------------
# Plot data and plots
# ----------------------------------------------------------------------------
tclsh "$tool/corners.tcl" "$out" "$out"

gnuplot -e "data='$out/gain_corners.dat'; output='$plots/gain_corners.png'; design='$design'" \
  "$tool/gain_corners.gp"
gnuplot -e "data='$out/noise_terms.dat'; output='$plots/noise_terms.png'; design='$design'" \
  "$tool/noise_terms.gp"

ls -l "$plots/gain_corners.png" "$plots/noise_terms.png"
