# Demonstration block on the reed-slice cells
# It uses every row cell of the library, so that signoff's routed check sees each as drawn.

export DESIGN_NAME = reed_slice_demo
export DESIGN_NICKNAME = demo
export PLATFORM = reed_slice
DEMO_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export PLATFORM_DIR = $(abspath $(DEMO_DIR)/../../platform/reed_slice)

export VERILOG_FILES = $(DEMO_DIR)/demo.v
export SDC_FILE ?= $(DEMO_DIR)/constraint.sdc

# Size, utilisation and seed
export DIE_AREA = 0 0 120 100
export CORE_AREA = 5.52 10.88 114.54 87.04
export PLACE_DENSITY = 0.50
export OR_SEED = 7
