#!/usr/bin/env bash
# Usage: scripts/tap_pitch.sh PITCH...
# For each tap contact pitch (um), draws and extracts dco in a copy of the
# project under build/pitch/PITCH and runs the cost deck at tt, code 0, on it.
set -euo pipefail
cd "$(dirname "$0")/.."
[ $# -ge 1 ] || { echo "usage: tap_pitch.sh PITCH..." >&2; exit 2; }

for pitch in "$@"; do
    copy=build/pitch/$pitch
    rm -rf "$copy"
    mkdir -p "$copy"
    git ls-files -z | xargs -0 tar -cf - | tar -xf - -C "$copy"
    if ! grep -q '^\.param tap_pitch = ' "$copy/cells/dco.param"; then
        echo "tap_pitch.sh: cells/dco.param sets no tap_pitch" >&2
        exit 1
    fi
    sed -i "s/^\.param tap_pitch = [^ ]*/.param tap_pitch = $pitch/" "$copy/cells/dco.param"
    (
        cd "$copy"
        make -s netlist layout > build.log 2>&1 || { tail -20 build.log; exit 1; }
        signoff extract signoff/dco.toml dco > extract.log 2>&1 || { tail -20 extract.log; exit 1; }
        tclsh scripts/wiring.tcl build/extracted/dco.spice n0 n1 n2 n3 n4 | sed "s/^/pitch $pitch: /"
        scripts/run_deck.sh benches/study/cost.sp pitch tt 27 STEP=50p STOP=30n \
            NETLIST="$PWD/build/extracted/dco.spice" | sed "s/^/pitch $pitch: /"
    )
done
