# ------------------------------------------------------------------------------
# models.mk    Verilog-A models and loop bring-up runs
# ------------------------------------------------------------------------------

MODEL_SOURCES   := $(wildcard model/*.va)
MODEL_LIBRARIES := $(patsubst model/%.va,build/models/%.osdi,$(MODEL_SOURCES))
SWAP_HEADER     ?= $(SIGNOFF_HEADER)

.PHONY: models loop-model

models: $(MODEL_LIBRARIES)

build/models/%.osdi: model/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Bring-up runs
# ------------------------------------------------------------------------------

loop-model: models
	@mkdir -p build/loop_model
	cd build/loop_model && ngspice -b ../../model/loop_behav.sp
	cd build/loop_model && ngspice -b ../../model/loop_behav_hold.sp

# make swap-core,cmos SWAP_HEADER=path/to/models.spice
swap-%: models
	python3 model/swap.py --header $(SWAP_HEADER) --swap $*
