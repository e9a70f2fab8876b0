export PLATFORM = sky130hd
export DESIGN_NAME = reg8
export SDC_FILE = $(KIT_FLOW)/reg8.sdc
export CORE_UTILIZATION = 20
