KIT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
include $(KIT_FLOW)/reg8.mk

export DESIGN_NICKNAME = reg8_flop_mux
export SYNTH_NETLIST_FILES = $(abspath $(KIT_FLOW)/../../tests/cases/area/reg8_flop_mux.v)
