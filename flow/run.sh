#!/usr/bin/env bash
# Trim search through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
run=$(mkdir -p "$run" && cd "$run" && pwd)
export HUACOL_ROOT=$root
export RESULTS=$run/results/sky130hd/trim_search/base
cd "$run"

flow_make() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
        NUM_CORES="${NUM_CORES:-2}" "$@"
}

# Run the flow to the routed and extracted design
echo "flow: $root/rtl/trim_search.sv in $run"
flow_make > "$run/flow.log" 2>&1 || {
    tail -n 30 "$run/flow.log"
    echo "flow: failed, see $run/flow.log" >&2
    exit 1
}
echo "flow: routed"

# Time each corner with its own Liberty alone
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$(flow_make -s "print-$variable" | sed -n "s/^$variable: //p")
    if [ -z "$liberty" ]; then
        echo "flow: the configuration gives no $variable" >&2
        exit 1
    fi
    echo "flow: timing at the $corner corner"
    LIBERTY=$liberty openroad -no_init -no_splash -exit "$root/flow/slack.tcl" \
        > "$run/slack_$corner.log" 2>&1 || {
        tail -n 30 "$run/slack_$corner.log"
        echo "flow: timing failed at the $corner corner" >&2
        exit 1
    }
done

# Print the figures
python3 "$root/flow/figures.py" "$run"
