#!/usr/bin/env bash
set -euo pipefail
export LC_ALL=C

root=$(cd "$(dirname "$0")/.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=${SWEEP_DIR:-$root/build/latch_sweep}
points=20

fail() {
    echo "latch_sweep: $*" >&2
    exit 1
}

usage() {
    echo "usage: [SWEEP_DIR=DIR] $0 FACTOR..." >&2
    echo "       [ALYTUNE=PROGRAM] $0 --widths FACTOR" >&2
    exit 2
}

# SCALED LATCH WIDTHS
# Widths are rounded to 0.01 um in integer hundredths, which keeps them on the
# layout's 0.005 um grid and keeps nand_data_x and nand_reset_x equal. A product
# that lands halfway between two steps rounds up.
scale_latch() {
    local factor=$1 design=$2 widths=$3
    : > "$widths"
    awk -v f="$factor" -v names="${latch[*]}" -v widths="$widths" '
        BEGIN { n = split(names, list, " "); for (i = 1; i <= n; i++) wanted["[device." list[i] "]"] = list[i] }
        /^\[/ { section = $1 }
        section in wanted && /^w *=/ {
            hundredths = int(int($3 * 100 + 0.5) * f + 0.5)
            printf "w = %.2f\n", hundredths / 100
            printf "%s %.2f\n", wanted[section], hundredths / 100 > widths
            next
        }
        { print }
    ' "$root/designs/vcro.toml" > "$design" || fail "scaling the latch widths failed"
    [ "$(wc -l < "$widths")" -eq ${#latch[@]} ] ||
        fail "found $(wc -l < "$widths") of ${#latch[@]} latch widths in designs/vcro.toml"
    for name in "${latch[@]}"; do
        grep -q "^$name " "$widths" || fail "no width for $name"
    done
}

# arguments
# --widths prints the scaled widths of one factor and runs no simulation, so
# that the rounding can be tested on its own.
widths_only=false
if [ "${1:-}" = --widths ]; then
    widths_only=true
    shift
    [ $# -eq 1 ] || usage
fi
[ $# -gt 0 ] || usage

for factor in "$@"; do
    [[ $factor =~ ^[0-9]+(\.[0-9]+)?$ ]] && awk -v f="$factor" 'BEGIN { exit !(f > 0) }' ||
        fail "factor '$factor' is not a positive number"
done

# tools
alytune=$root/target/release/alytune
build=true
tools="cargo make signoff ngspice rsync awk sed"
if $widths_only; then
    tools="cargo awk sed"
    if [ -n "${ALYTUNE:-}" ]; then
        alytune=$ALYTUNE
        build=false
        tools="awk sed"
    fi
fi
for tool in $tools; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
$widths_only || [ -d "$PDK_ROOT/sky130A" ] || fail "no sky130A under PDK_ROOT=$PDK_ROOT"

# alytune, once for every copy
# With --widths, ALYTUNE can name a program that is already built (a test passes the
# one cargo test built), and then nothing is built here.
if $build; then
    (cd "$root" && cargo build --release --locked) > /dev/null 2>&1 ||
        fail "cargo build --release --locked failed in $root"
fi
[ -x "$alytune" ] || fail "$alytune is not a program"

if $widths_only; then
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi
mkdir -p "$work"

# latch devices, as the design reader lists them
"$alytune" params "$root/designs/vcro.toml" --out "$work/params.tcl" > /dev/null ||
    fail "alytune params failed on $root/designs/vcro.toml"
read -r -a latch < <(sed -n 's/^set latch_devices {\(.*\)}$/\1/p' "$work/params.tcl")
[ ${#latch[@]} -gt 0 ] || fail "no latch_devices in $work/params.tcl"

if $widths_only; then
    scale_latch "$1" "$work/vcro.toml" "$work/widths.txt"
    cat "$work/widths.txt"
    exit 0
fi

printf '%-8s %-6s %-8s %s\n' factor w_um started worst
for factor in "$@"; do
    copy=$work/x$factor
    rm -rf "$copy"
    mkdir -p "$copy"

    # copy of the working tree
    # The copy links to the project's target, so make finds alytune up to date
    # and builds it there only if a source has changed since.
    rsync -a --exclude /build --exclude /target --exclude /.git "$root/" "$copy/"
    ln -s "$root/target" "$copy/target"

    # scaled latch widths
    scale_latch "$factor" "$copy/designs/vcro.toml" "$copy/widths.txt"
    widths=$(awk '{ print $2 }' "$copy/widths.txt" | sort -u | paste -sd/)

    # netlists
    (cd "$copy" && make netlist) > "$copy/netlist.log" 2>&1 ||
        fail "make netlist failed at factor $factor, see $copy/netlist.log"

    # startup bench
    # signoff sim also exits 1 when a row is missed, which is an answer here. The
    # sweep stops on any other status, an unmeasured row or a run that did not end.
    status=0
    (cd "$copy" && signoff sim signoff/vcro.toml startup --schematic --samples 0) > "$copy/startup.log" 2>&1 ||
        status=$?
    if [ $status -gt 1 ] || grep -q '^row .*not measured' "$copy/startup.log" ||
        ! grep -q '^Not a sign-off' "$copy/startup.log"; then
        fail "signoff sim failed at factor $factor (status $status), see $copy/startup.log"
    fi

    # start_ok at every point
    runs=$copy/build/signoff/vcro.sim.startup/spec
    [ -f "$runs/values.csv" ] || fail "no values.csv at factor $factor"
    awk -F, '$1 == "startup" { print $2 "," $3 }' "$runs/values.csv" > "$copy/start_ok.csv"
    count=$(wc -l < "$copy/start_ok.csv")
    distinct=$(cut -d, -f1 "$copy/start_ok.csv" | sort -u | wc -l)
    [ "$count" -eq $points ] && [ "$distinct" -eq $points ] ||
        fail "$count start_ok values at $distinct points at factor $factor, not $points"

    # first edge of each run, for the worst point
    # A run that reports no first edge or an unreadable start_ok stops the sweep,
    # since a missing value must never count as a start.
    : > "$copy/points.txt"
    while IFS=, read -r where value; do
        [[ $value =~ ^[01](\.0+)?$ ]] || fail "start_ok '$value' at $where, factor $factor"
        folder=${where// /_}
        log=$runs/startup/${folder//=/_}/run.log
        edge=$(awk '$1 == "first_edge_ps" && $2 == "=" { print $3 }' "$log" 2> /dev/null | tail -1 || true)
        [ -n "$edge" ] || fail "no first_edge_ps in $log"
        printf '%s %s %s\n' "${value%%.*}" "$edge" "$where" >> "$copy/points.txt"
    done < "$copy/start_ok.csv"

    started=$(awk '$1 == 1' "$copy/points.txt" | wc -l)
    worst=$(sort -k1,1n -k2,2gr "$copy/points.txt" | head -1 |
        awk '{ where = $3; for (i = 4; i <= NF; i++) where = where " " $i
               edge = $2 < 1e9 ? sprintf("first edge %.0f ps", $2) : "PH0 never rose"
               printf "%s, start_ok %d, %s", where, $1, edge }')
    printf '%-8s %-6s %-8s %s\n' "$factor" "$widths" "$started/$points" "$worst"
done
