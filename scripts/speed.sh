#!/usr/bin/env bash
set -euo pipefail

base=${1:-b6031db}     # commit whose circuit is the base side
clocks=${2:-40}        # clocks counted after its warm-up
maxstep=${3:-}         # maximum step added to the work side's .tran line, to try that change first
root=$(pwd)
out=$root/build/speed
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice

# BASE CIRCUIT FROM GIT
rm -rf "$out"
mkdir -p "$out/base"
git archive "$base" | tar -x -C "$out/base"
make -s -C "$out/base" netlists
# A base with drawn cells has no netlist of them in build/sim, so it needs its own extraction.
if grep -q '^extracted:' "$out/base/Makefile"; then
  make -s -C "$out/base" extracted
fi
make -s netlists extracted

# DECKS
# Both sides get the header that signoff writes at tt, and everything else from their own tree.
write_deck() {
  local side=$1 source=$2 tmax=${3:-}
  local run=$out/$side
  mkdir -p "$run"
  cat > "$run/.spiceinit" <<EOF
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi $models/osdi/psp103.osdi
osdi $models/osdi/r3_cmc.osdi
EOF
  sed "s|\$ROOT|$source|g" "$source/benches/sdm_env.spice" > "$run/env.spice"
  {
    echo "reuna-trim modulator speed, sdm_dc at tt cut to $clocks clocks ($side)"
    echo ".lib $models/models/cornerMOSlv.lib mos_tt"
    echo ".lib $models/models/cornerRES.lib res_typ"
    echo ".lib $models/models/cornerCAP.lib cap_typ"
    echo ".option seed=1 reltol=1e-4 method=gear"
    echo ".temp 27"
    echo ".param vdd=1.2 vddd=1.2"
    # a drawn cell is simulated from its folded extraction, as in the sign-off runs
    for cell in bias trimdac clkgen ota1 ota2 comp bootsw; do
      if [ -f "$source/build/extracted/${cell}_folded.spice" ]; then
        echo ".include $source/build/extracted/${cell}_folded.spice"
      else
        echo ".include $source/build/sim/$cell.spice"
      fi
    done
    sed -n '2,/^\.tran/p' "$source/benches/sdm_dc.sp" \
      | sed -e "s|^\.include \$ROOT/benches/sdm_env.spice|.include $run/env.spice|" \
            -e "s|first=[0-9]*|first=$first|" \
            -e "s|counted=[0-9]*|counted=$clocks|" \
            -e '/^\.save/d' \
      | if [ -n "$tmax" ]; then sed "s|^\(\.tran .*\)$|\1 0 $tmax|"; else cat; fi
    echo ".save v(d) v(xdut.y1p) v(xdut.y1n)"
    echo ".control"
    echo "stop when time = $start"
    echo "run"
    echo "rusage trantime traniter accept rejected"
    echo "resume"
    echo "rusage trantime traniter accept rejected"
    echo "wrdata wave.txt v(d) v(xdut.y1p)-v(xdut.y1n)"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$run/speed.sp"
}

# WINDOW, after the 1.5 us ramp and the deck's warm-up
period=195.3125e-9
first=$(sed -n 's/^\.param first=\([0-9]*\).*/\1/p' benches/sdm_dc.sp)
[ -n "$first" ] || { echo "speed: no warm-up (.param first=) in benches/sdm_dc.sp" >&2; exit 1; }
start=$(python3 -c "print(f'{1.5e-6 + $first * $period:.6e}')")
write_deck base "$out/base"
write_deck work "$root" "$maxstep"

# RUN BOTH AT ONCE
for side in base work; do
  (cd "$out/$side" && ngspice -b speed.sp > run.log 2>&1) &
done
status=0
wait -n || status=1
wait -n || status=1
[ $status -eq 0 ] || { echo "speed: an ngspice run failed, see $out/*/run.log" >&2; exit 1; }
if grep -l -i -e "too small" -e "aborted" -e "error" "$out"/{base,work}/run.log; then
  echo "speed: a transient run stopped early, see the log named above" >&2
  exit 1
fi

# TABLE
python3 - "$out" "$clocks" "$start" "$period" "$maxstep" <<'EOF'
import re
import sys

import numpy as np

out, clocks, start, period = sys.argv[1], int(sys.argv[2]), float(sys.argv[3]), float(sys.argv[4])
keys = {
    "cpu": "Transient analysis time",
    "iterations": "Transient iterations",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
}


def window(side):
    log = open(f"{out}/{side}/run.log").read()
    figures = {}
    for key, label in keys.items():
        values = [float(v) for v in re.findall(rf"^{label}\s*=\s*(\S+)", log, re.M)]
        if len(values) != 2:
            sys.exit(f"speed: {side} printed {len(values)} values of '{label}', expected 2")
        figures[key] = (values[1] - values[0]) / clocks
    return figures


def samples(side):
    data = np.loadtxt(f"{out}/{side}/wave.txt")
    time, bit, y1 = data[:, 0], data[:, 1], data[:, 3]
    edges = start + period * np.arange(1, clocks + 1)
    bits = np.interp(edges - period / 2, time, bit) > 0.6
    return bits, np.interp(edges, time, y1)


base, work = window("base"), window("work")
print(f"sdm_dc at tt, {clocks} clocks after its warm-up, figures a clock"
      + (f", work side with a {sys.argv[5]} maximum step" if sys.argv[5] else ""))
print("| side | CPU (s) | accepted points | rejected points | Newton iterations |")
print("|---|---|---|---|---|")
for side, f in (("base", base), ("work", work)):
    print(f"| {side} | {f['cpu']:.2f} | {f['accepted']:.0f} | {f['rejected']:.0f} | {f['iterations']:.0f} |")
print(f"| work / base | {work['cpu'] / base['cpu']:.2f} | {work['accepted'] / base['accepted']:.2f} | "
      f"{work['rejected'] / max(base['rejected'], 1):.2f} | {work['iterations'] / base['iterations']:.2f} |")

bits_base, y1_base = samples("base")
bits_work, y1_work = samples("work")
differ = np.flatnonzero(bits_base != bits_work)
print(f"bits that differ: {len(differ)} of {clocks}" + (f", first at clock {differ[0] + 1}" if len(differ) else ""))
print(f"largest y1 difference at the end of phase 2: {1e3 * np.max(np.abs(y1_base - y1_work)):.3f} mV")
EOF
