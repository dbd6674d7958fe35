# ---------------------------------------------------------------------------
# config.mk        Stock ORFS settings for bausyn_logic on ASAP7
# ---------------------------------------------------------------------------

export PLATFORM           = asap7
export DESIGN_NAME        = bausyn_logic
export DESIGN_NICKNAME    = bausyn_logic

export VERILOG_FILES      = $(addprefix $(BAUSYN_ROOT)/rtl/,sync_bit.sv reset_sync.sv cdc_bundle.sv \
                              div_count.sv mash.sv requant.sv dac_word.sv lms.sv ssc.sv band_search.sv \
                              lock_detect.sv sequencer.sv regs.sv bausyn_logic.sv)
export SDC_FILE           = $(BAUSYN_ROOT)/flow/bausyn_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis at the slow corner, repair and timing at both
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# Adders from Yosys's own parallel-prefix mapping: the kit's full-adder
# cells make ripple chains that miss the divider cycle at the slow corner.
export ADDER_MAP_FILE     =

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20
export OR_SEED            = 1
