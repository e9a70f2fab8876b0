KIT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
include $(KIT_FLOW)/reg8.mk

export DESIGN_NICKNAME = reg8_enable_flop
export SYNTH_NETLIST_FILES = $(abspath $(KIT_FLOW)/../../tests/fixtures/reg8_enable_flop.v)
