#!/usr/bin/env bash
set -euo pipefail
export LC_ALL=C

root=$(cd "$(dirname "$0")/.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=${CANDIDATE_DIR:-$root/build/candidates}
benches=${BENCHES:-"fmax tune startup"}

fail() {
    echo "candidate: $*" >&2
    exit 1
}

[ $# -gt 0 ] || { echo "usage: [CANDIDATE_DIR=DIR] [BENCHES='fmax tune'] $0 DESIGN..." >&2; exit 2; }

# TOOLS
for tool in cargo make signoff ngspice rsync; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
(cd "$root" && cargo build --release --locked) > /dev/null 2>&1 ||
    fail "cargo build --release --locked failed in $root"

mkdir -p "$work"
for design in "$@"; do
    [ -f "$design" ] || fail "no design file $design"
    name=$(basename "$design" .toml)
    copy=$work/$name
    rm -rf "$copy"
    mkdir -p "$copy"

    # COPY WITH THE CANDIDATE'S SIZES
    # The copy links to the project's target, so make finds alytune up to date.
    rsync -a --exclude /build --exclude /target --exclude /.git "$root/" "$copy/"
    ln -s "$root/target" "$copy/target"
    cp "$design" "$copy/designs/vcro.toml"
    (cd "$copy" && make netlist) > "$copy/netlist.log" 2>&1 ||
        fail "make netlist failed for $design, see $copy/netlist.log"

    # BENCHES ON THE SCHEMATIC
    # signoff sim exits 1 when a row is missed, which is an answer here. Any
    # other status or an unmeasured row stops the script.
    for bench in $benches; do
        status=0
        (cd "$copy" && signoff sim signoff/vcro.toml "$bench" --schematic --samples 0) \
            > "$copy/$bench.log" 2>&1 || status=$?
        if [ $status -gt 1 ] || grep -q '^row .*not measured' "$copy/$bench.log" ||
            ! grep -q '^Not a sign-off' "$copy/$bench.log"; then
            fail "signoff sim $bench failed for $design (status $status), see $copy/$bench.log"
        fi
    done

    # WORST OF EACH ROW
    echo "$name"
    for bench in $benches; do
        grep -h '^row ' "$copy/$bench.log" | sed 's/^/  /'
    done
done
