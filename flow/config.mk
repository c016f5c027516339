# ---------------------------------------------------------------------------
# config.mk   stock OpenROAD flow settings for the band search
# ---------------------------------------------------------------------------

export DESIGN_NAME     = el_search
export DESIGN_NICKNAME = el_search
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(PROJECT)/rtl/el_search.sv
export SDC_FILE        = $(PROJECT)/flow/el_search.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS         = slow fast
export PLACE_DENSITY   = 0.65
export DIE_AREA        = 0 0 140 140
export CORE_AREA       = 20 20 120 120
export HOLD_SLACK_MARGIN = 0.1
export CTS_CLUSTER_SIZE  = 8
export USE_FILL        = 0
