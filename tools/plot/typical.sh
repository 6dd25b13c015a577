#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# typical.sh : README plots from the typical bench at tt
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/../.."

for command in signoff ngspice tclsh gnuplot git; do
  command -v "$command" >/dev/null || { echo "typical.sh: $command not found"; exit 1; }
done

tool=tools/plot
out=build/plots/typical
run=$out/spec/typical/tt
plots=doc/plots
# Commit of the circuits and benches; plots and documents do not count
design=$(git rev-parse --short HEAD)
git diff --quiet HEAD -- . ':(exclude)doc' || design="$design with local changes"

# ----------------------------------------------------------------------------
# Bench through signoff
# ----------------------------------------------------------------------------
mkdir -p build/plots "$plots"
signoff sim signoff/linosa.toml typical --corner tt --out "$out" | tee build/plots/typical.log \
  || { echo "typical.sh: the typical bench failed, see build/plots/typical.log"; exit 1; }
test -f "$run/run.sp" || { echo "typical.sh: signoff left no $run/run.sp"; exit 1; }

# The plot titles say extracted core, so no drawn cell may have run from its
# schematic.
schematics=$(sed -n 's/^Not a sign-off\. Schematic of \(.*\); runs in .*/\1/p' build/plots/typical.log)
[ -n "$schematics" ] || { echo "typical.sh: build/plots/typical.log names no schematic cells"; exit 1; }
for cell in ota cmfb osa; do
  case ", $schematics," in
    *", $cell,"*) echo "typical.sh: $cell ran from its schematic"; exit 1 ;;
  esac
done

# ----------------------------------------------------------------------------
# Waveforms from a copy of the run deck
# ----------------------------------------------------------------------------
# The bench deck writes no waveforms. Its copy saves the phases as well and
# stops after the transient with a wrdata, so the frame record of the signoff
# run in the same folder stays as it was.
awk '
  /^\.control/            { control = 1 }
  control && /^save /     { print; print "save xlinosa.ph1n xlinosa.ph2"; next }
  control && /^tran /     { print
                            print "set wr_singlescale"
                            print "set wr_vecnames"
                            print "wrdata waves.txt v(outp) v(outn) v(valid) v(xlinosa.ph1n) v(xlinosa.ph2) v(dcp)"
                            skip = 1; next }
  skip && /^\.endc/       { skip = 0; control = 0 }
  !skip                   { print }
' "$run/run.sp" >"$run/wave.sp"
grep -q '^wrdata ' "$run/wave.sp" || { echo "typical.sh: no transient found in $run/run.sp"; exit 1; }

rm -f "$run/waves.txt"
(
  cd "$run"
  SPICE_USERINIT_DIR="$(cd ../../../spice && pwd)" PDK=ihp-sg13g2 \
    ngspice -b wave.sp >wave.log 2>&1
) || { tail -n 20 "$run/wave.log"; echo "typical.sh: waveform run failed"; exit 1; }
test -s "$run/waves.txt" || { echo "typical.sh: waveform run wrote no $run/waves.txt"; exit 1; }

# ----------------------------------------------------------------------------
# Step values of the +1 g frame and the plots
# ----------------------------------------------------------------------------
tclsh "$tool/steps.tcl" "$run/waves.txt" "$run/cells.spice" 1.2 \
  build/plots/steps.dat build/plots/steps.gp

gnuplot -e "waves='$run/waves.txt'; steps='build/plots/steps'; output='$plots/typical.png'; design='$design'" \
  "$tool/typical.gp"
gnuplot -e "steps='build/plots/steps'; output='$plots/gain_steps.png'; design='$design'" \
  "$tool/gain_steps.gp"

ls -l "$plots/typical.png" "$plots/gain_steps.png"
