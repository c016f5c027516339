# ---------------------------------------------------------------------------
# search_rtl.sh   Icarus testbench and reset test of the search
# ---------------------------------------------------------------------------

set -euo pipefail

make -s build/rtl/el_search_tb.vvp >&2
vvp -n build/rtl/el_search_tb.vvp > "$SIGNOFF_DIR/testbench.log"
grep -E '^(failures|cases|unknown_outputs) = [0-9]+$' "$SIGNOFF_DIR/testbench.log"
