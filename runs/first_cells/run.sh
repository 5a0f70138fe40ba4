#!/usr/bin/env bash
# Short checks of the first cells on their signoff extract netlists, at tt, ss and ff.
set -euo pipefail
cd "$(dirname "$0")"
build=$(cd "${BUILD:-../../build}" 2>/dev/null && pwd) || { echo "no build folder ${BUILD:-../../build}" >&2; exit 1; }
out=$build/runs/first_cells
report=${REPORT:-report.txt}
for cell in enlat_bit enlat_pgen enlat_rport; do
    [ -f "$build/extracted/$cell.spice" ] || { echo "no $build/extracted/$cell.spice: run make extract" >&2; exit 1; }
done
echo "# made by runs/first_cells/run.sh on $(date -u +%F), ngspice $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1)" > "$report"
for corner in "tt 1.2 25" "ss 1.08 125" "ff 1.32 -40"; do
    set -- $corner
    for deck in bit_write bit_half_select pgen_pulse rport_read; do
        folder="$out/$1/$deck"
        rm -rf "$folder"
        mkdir -p "$folder"
        cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
        echo "set num_threads=1" >> "$folder/.spiceinit"
        printf '.lib cornerMOSlv.lib mos_%s\n.param vdd=%s\n.temp %s\n' "$1" "$2" "$3" > "$folder/corner.inc"
        ln -s "$build/extracted" "$folder/extracted"
        cp "$deck.sp" "$folder/deck.sp"
        (cd "$folder" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1) || {
            echo "ngspice failed on $deck at $1; see $folder/run.log" >&2; exit 1; }
        if grep -qiE "error|failed" "$folder/run.log"; then
            echo "$deck at $1 reported an error; see $folder/run.log" >&2
            exit 1
        fi
        grep -E "^[a-z_0-9]+ *= " "$folder/run.log" | grep -vE "^(p|pn)_(rise|fall) " \
            | sed 's/=/ = /' | awk -v corner="$1" '{ print corner, $1, $3 }' >> "$report"
    done
done
cat "$report"
