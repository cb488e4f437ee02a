# ------------------------------------------------------------------------------
# models.mk    Verilog-A models and loop bring-up runs
# ------------------------------------------------------------------------------

MODEL_SOURCES   := $(wildcard models/*.va)
MODEL_LIBRARIES := $(patsubst models/%.va,build/models/%.osdi,$(MODEL_SOURCES))
SWAP_HEADER     ?= $(SIGNOFF_HEADER)

.PHONY: models loop-model

models: $(MODEL_LIBRARIES)

build/models/%.osdi: models/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Bring-up runs
# ------------------------------------------------------------------------------

loop-model: models
	@mkdir -p build/loop_model
	cd build/loop_model && ngspice -b ../../models/loop_behav.sp
	cd build/loop_model && ngspice -b ../../models/loop_behav_hold.sp

# make swap-core,cmos SWAP_HEADER=path/to/models.spice
swap-%: models
	python3 models/swap.py --header $(SWAP_HEADER) --swap $*
