#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------------
# run.sh
# Stock ORFS flow of one design, judged corner by corner
# ------------------------------------------------------------------------------------------------
set -euo pipefail

if [ $# -ne 2 ] || [[ "$2" != logic && "$2" != ncmash ]]; then
    echo "usage: flow/run.sh FOLDER logic|ncmash" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"

flow_dir=$(cd "$(dirname "$0")" && pwd)
folder=$(mkdir -p "$1" && cd "$1" && pwd)
platform="$FLOW_HOME/platforms/asap7"

case $2 in
    logic)  config="$flow_dir/config.mk"; design=adpll_logic; sdc="$flow_dir/adpll_logic.sdc"
            corners="slow fast" ;;
    ncmash) config="$flow_dir/ncmash.mk"; design=ncmash;      sdc="$flow_dir/ncmash.sdc"
            corners="slow" ;;
esac

# Flow
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$config" WORK_HOME="$folder/orfs")
rm -rf "$folder/orfs" "$folder"/judge_*
"${orfs[@]}" finish > "$folder/flow.log" 2>&1 || { echo "flow failed, see $folder/flow.log" >&2; exit 1; }

# Liberty of each corner, one corner a session
libraries() { "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"; }
slow_libs=$(libraries WC_NLDM_LIB_FILES)
fast_libs=$(libraries BC_NLDM_LIB_FILES)
test -n "$slow_libs" && test -n "$fast_libs" || { echo "no Liberty lists from the flow" >&2; exit 1; }

for corner in $corners; do
    libs=$slow_libs; antenna=1
    if [ "$corner" = fast ]; then libs=$fast_libs; antenna=0; fi
    JUDGE_ODB="$folder/orfs/results/asap7/$design/base/6_final.odb" JUDGE_SDC="$sdc" \
    JUDGE_LIBS="$libs" JUDGE_CORNER=$corner JUDGE_REPORT="$folder/judge_$corner.txt" \
    JUDGE_RCX="$platform/rcx_patterns.rules" JUDGE_SETRC="$platform/setRC.tcl" \
    JUDGE_ANTENNA=$antenna \
        openroad -no_init -exit "$flow_dir/judge.tcl" > "$folder/judge_$corner.log" 2>&1 || \
        { echo "judge at $corner failed, see $folder/judge_$corner.log" >&2; exit 1; }
done
