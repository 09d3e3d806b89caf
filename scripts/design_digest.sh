#!/usr/bin/env bash
# Digest of the OTA's design inputs
set -euo pipefail
cd "$(dirname "$0")/.."

# The sources that the OTA's layout and bench figures are made from, and its schematic as the
# writer makes it, so that a change in the shared device writer that leaves the OTA's netlist alone
# keeps the results. Build output is left out, since Magic stamps every .mag file with the time it
# was written, and so is signoff/ota.toml, whose views and faults do not move a figure. "model"
# digests the behavioural model's own sources instead, which its fitted parameters follow besides
# the design.
netlist=""
case "${1:-design}" in
    design)
        files=(hyaprim/*.tcl ota/layout.tcl common/block.tcl scripts/build_block.tcl benches/ota_*.sp benches/servo.sp
               benches/window.ctl benches/ota.toml signoff/ota.limits.toml)
        netlist=$(mktemp)
        trap 'rm -f "$netlist"' EXIT
        tclsh ota/schematic.tcl ota/sizes.tcl "$netlist" > /dev/null || { echo "design_digest: the OTA's schematic could not be written" >&2; exit 1; } ;;
    model)
        files=(views/hp_ota.va views/fit.py views/fit_bench.sp views/step_bench.sp views/follower_bench.sp
               views/fit.toml views/model.toml) ;;
    *)
        echo "design_digest: unknown set '$1' (design or model)" >&2
        exit 2 ;;
esac
for f in "${files[@]}"; do
    [ -f "$f" ] || { echo "design_digest: missing $f" >&2; exit 1; }
done
{ sha256sum "${files[@]}"; [ -z "$netlist" ] || sha256sum < "$netlist"; } | sha256sum | cut -c1-16
