#!/usr/bin/env bash
# usage: benches/replay.sh SPEC_FOLDER OUT BENCH [BENCH ...]
set -euo pipefail
cd "$(dirname "$0")/.."

[ $# -ge 3 ] || { echo "usage: benches/replay.sh SPEC_FOLDER OUT BENCH [BENCH ...]" >&2; exit 2; }
spec=$1 out=$2
shift 2
init=$(dirname "$spec")/spice
corners=$(python3 -c "import tomllib; print(' '.join(c['name'] for c in tomllib.load(open('signoff/puddle.limits.toml', 'rb'))['corner']))")
[ -f "$init/.spiceinit" ] || { echo "replay: $init/.spiceinit is missing" >&2; exit 1; }

# EACH RUN ON ITS OWN EXTRACTION
# A run keeps signoff's header and trailer, with its corner and parameters, and its cells.spice, and takes the
# deck as it is now.
for bench in "$@"; do
    deck=benches/$bench.sp
    [ -f "$deck" ] || { echo "replay: $deck is missing" >&2; exit 1; }
    post=$(python3 -c "import sys, tomllib; print(next(b.get('post', '') for b in tomllib.load(open('signoff/puddle.toml', 'rb'))['bench'] if b['name'] == sys.argv[1]))" "$bench")
    found=0
    for run in "$spec/$bench"/*/; do
        [ -f "$run/run.sp" ] || continue
        found=1
        name=$(basename "$run")
        corner=""
        for each in $corners; do
            case "$name" in "$each" | "$each"_*) corner=$each ;; esac
        done
        [ -n "$corner" ] || { echo "replay: $run names no corner of the limits" >&2; exit 1; }
        folder=$out/$bench/$name
        rm -rf "$folder"
        mkdir -p "$folder"
        cp "$run/cells.spice" "$folder/"
        sed -n '1,/^\.include cells\.spice$/p' "$run/run.sp" > "$folder/run.sp"
        tail -n +2 "$deck" | sed '/^\.end$/d' >> "$folder/run.sp"
        sed -n '/^\.endc$/,$p' "$run/run.sp" | tail -n +2 >> "$folder/run.sp"
        (cd "$folder" && SPICE_USERINIT_DIR=$(realpath "$init") PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) \
            || { echo "replay: ngspice failed in $folder" >&2; exit 1; }
        if [ -n "$post" ]; then
            SIGNOFF_DIR=$folder SIGNOFF_CORNER=$corner bash -e -o pipefail -c "$post" > "$folder/post.log" 2>&1 \
                || { echo "replay: the post failed in $folder" >&2; exit 1; }
        fi
    done
    [ "$found" = 1 ] || { echo "replay: $spec/$bench holds no runs" >&2; exit 1; }
done
