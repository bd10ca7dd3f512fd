#!/usr/bin/env bash
# Trim-search logic through the stock ORFS flow, then timing and violation figures
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$flow_dir")
run=${SIGNOFF_DIR:-$root/build/flow/run}
platform=${FLOW_HOME:-/opt/orfs/flow}/platforms/ihp-sg13g2
kit_drc=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
results=$run/results/ihp-sg13g2/ptk_trim_search/base

fail() {
    echo "logic_flow: $1" >&2
    [ -n "${2:-}" ] && tail -n 30 "$2" >&2
    exit 1
}

[ -f "$root/rtl/ptk_trim_search.sv" ] || fail "rtl/ptk_trim_search.sv is missing"

# run folder
# Every tool keeps its home, cache and temporary files in the run folder.
mkdir -p "$run"
rm -rf "$run"/{results,logs,reports,objects,home,tmp,drc}
mkdir -p "$run/home" "$run/tmp"
export HOME=$run/home TMPDIR=$run/tmp XDG_RUNTIME_DIR=$run/tmp
cd "$run"

# synthesis to routed GDS
# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is as long as a sign-off run folder's.
TERM=xterm make -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$run" NUM_CORES=2 finish > flow.log 2>&1 \
    || fail "the flow stopped" flow.log

# each corner alone, with the derate
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    FLOW_RESULTS=$results STA_CORNER=$corner STA_LIBERTY=$liberty STA_FIGURES=$run/sta_$corner.txt \
        sta -no_init -no_splash -exit "$flow_dir/sta.tcl" > "sta_$corner.log" 2>&1 \
        || fail "timing at the $corner corner stopped" "sta_$corner.log"
done

# kit DRC on the final GDS, one thread
# Global density is left out because it is judged on the whole chip after its fill, not on
# this block. The deck exits 1 when it finds violations, so figures.py reads its database instead.
python3 "$kit_drc" --path="$results/6_final.gds" --topcell=ptk_trim_search --run_dir="$run/drc" \
    --mp=1 --no_density > drc.log 2>&1 || [ $? -eq 1 ] || fail "the kit's DRC stopped" drc.log

python3 "$flow_dir/figures.py" "$run"
