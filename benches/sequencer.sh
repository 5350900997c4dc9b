#!/bin/sh
# Runs from the project's root after `make build/sequencer/sequencer.spice`, which also
# writes the gate netlist.
set -eu

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=build/sequencer/sequencer.v
out=${SIGNOFF_DIR:-build/sequencer/bench}
mkdir -p "$out"

fail() {
    echo "sequencer bench: $*" >&2
    exit 1
}

[ -f "$netlist" ] || fail "$netlist is missing; run make build/sequencer/sequencer.spice first"
[ -f "$cells/sky130_fd_sc_hd.v" ] || fail "no cell models in $cells"

# Functional cell models with a 100 ps clock-to-output, so that the clock gate's
# zero-delay output never races the flip-flops behind it.
models="-DFUNCTIONAL -DUNIT_DELAY=#0.1 $cells/primitives.v $cells/sky130_fd_sc_hd.v"

# COMPILE
iverilog -g2012 $models -DRTL_INTERNALS -s sequencer_tb -o "$out/rtl.vvp" \
    rtl/sequencer.sv benches/sequencer_tb.sv > "$out/compile_rtl.log" 2>&1 \
    || { cat "$out/compile_rtl.log"; fail "the RTL bench did not compile"; }
iverilog -g2012 $models -s sequencer_tb -o "$out/gate.vvp" \
    "$netlist" benches/sequencer_tb.sv > "$out/compile_gate.log" 2>&1 \
    || { cat "$out/compile_gate.log"; fail "the gate-level bench did not compile"; }

# The reset test needs the kit's power pins, which Yosys does not write.
instances=$(grep -c '^  sky130_fd_sc_hd__[a-z0-9_]* [^ ]* ($' "$netlist" || true)
sed -E -e 's/^(  sky130_fd_sc_hd__[a-z0-9_]+ [^ ]+ \()$/\1\n    .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND),/' \
    -e 's/^(module sequencer\(.*\);)$/\1\n  wire VPWR, VGND;/' "$netlist" > "$out/sequencer_power.v"
powered=$(grep -c '\.VPWR(VPWR)' "$out/sequencer_power.v" || true)
[ "$instances" -gt 0 ] && [ "$instances" -eq "$powered" ] \
    || fail "power pins added to $powered of $instances cells"
grep -q '^  wire VPWR, VGND;$' "$out/sequencer_power.v" || fail "no supply nets added"
iverilog -g2012 $models -DUSE_POWER_PINS -s sequencer_reset_tb -o "$out/reset.vvp" \
    "$out/sequencer_power.v" benches/sequencer_reset_tb.sv > "$out/compile_reset.log" 2>&1 \
    || { cat "$out/compile_reset.log"; fail "the reset test did not compile"; }

# SIMULATE
run() {
    vvp -n "$out/$1.vvp" $2 > "$out/$1$3.log" 2>&1 \
        || { cat "$out/$1$3.log"; fail "$1 simulation stopped with an error"; }
}
run rtl "" ""
run gate "" ""
run reset "" ""
run reset +pd_low_ramp _pd_low

# FIGURES
figure() {
    value=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$out/$1.log")
    [ "$(printf '%s\n' "$value" | grep -c .)" -eq 1 ] || fail "no single $2 in $1.log"
    printf '%s\n' "$value"
}

rtl_failures=$(figure rtl failures)
gate_failures=$(figure gate failures)
unknown=$(figure reset unknown_outputs)
grep -q '^PD low during the ramp: ' "$out/reset_pd_low.log" || fail "the PD-low ramp printed no result"

for log in rtl gate; do
    echo "== $log"
    grep -v -e '^case: ' -e '^failures = ' -e 'finish called' "$out/$log.log" || true
done
echo "== reset"
grep -h -v -e '^unknown_outputs = ' -e 'finish called' "$out/reset.log" "$out/reset_pd_low.log" || true

echo "failures on the RTL: $rtl_failures, on the gate netlist: $gate_failures"
echo "failures = $((rtl_failures + gate_failures))"
echo "unknown_outputs = $unknown"
