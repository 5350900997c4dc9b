#!/bin/sh
# Usage: sh scripts/sequencer_fault.sh tests/faults/NAME.patch, from the project's root.
# The exit status is 0 only when the sequencer bench reports failures on the patched copy,
# 1 when it reports none, and 2 when the copy, the build or the bench could not run.
set -u

fail() {
    echo "sequencer_fault: $*" >&2
    exit 2
}

[ $# -eq 1 ] || fail "give one patch"
patch_file=$(realpath "$1") || fail "no patch $1"
[ -f "$patch_file" ] || fail "no patch $1"
head -n 1 "$patch_file" | grep -qi 'deliberate test bug' || fail "$1 does not begin by saying it is a deliberate test bug"

copy=$(mktemp -d "${TMPDIR:-/tmp}/sequencer_fault.XXXXXX") || fail "no temporary folder"
trap 'rm -rf "$copy"' EXIT

# COPY AND PLANT
cp -r Makefile rtl scripts benches "$copy"/ || fail "could not copy the project"
(cd "$copy" && patch -p1 --no-backup-if-mismatch < "$patch_file") || fail "the patch did not apply"

# BUILD AND RUN
(cd "$copy" && make -B build/sequencer/sequencer.spice) > "$copy/build.log" 2>&1 \
    || { cat "$copy/build.log"; fail "the sequencer netlist was not remade"; }
(cd "$copy" && sh benches/sequencer.sh) > "$copy/bench.log" 2>&1
bench_status=$?

# Every property and figure line is kept, the failure lines only up to ten per log.
awk '/^== / { shown = 0 }
     /^FAIL / { shown++; if (shown > 10) { left++; next } }
     /^    the model allows/ { if (shown > 10) next }
     { print }
     END { if (left) printf "(%d more failure lines left out)\n", left }' "$copy/bench.log"

[ "$bench_status" -eq 0 ] || fail "the bench stopped with status $bench_status"
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$copy/bench.log")
[ "$(printf '%s\n' "$failures" | grep -c .)" -eq 1 ] || fail "no single failures figure"
if [ "$failures" -gt 0 ]; then
    echo "caught: $failures failures with $(basename "$1") planted"
    exit 0
fi
echo "missed: no failure with $(basename "$1") planted"
exit 1
