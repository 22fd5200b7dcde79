C2C_DESIGN := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
C2C_ROOT := $(abspath $(C2C_DESIGN)/../..)

# the converter's views; a run may point these elsewhere
C2C_LEF ?= $(C2C_ROOT)/views/lef/cml2cmos.lef
C2C_LIB ?= $(C2C_ROOT)/views/lib/cml2cmos_typ.lib
C2C_GDS ?= $(C2C_ROOT)/build/gds/cml2cmos.gds

export DESIGN_NAME = c2c_block
export DESIGN_NICKNAME = c2c_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(C2C_DESIGN)/c2c_block.v
export SDC_FILE = $(C2C_DESIGN)/constraint.sdc

export ADDITIONAL_LEFS = $(C2C_LEF)
export ADDITIONAL_GDS = $(C2C_GDS)

# this platform reads a macro's Liberty only from the corner list
export ADDITIONAL_LIBS = $(C2C_LIB)
export ADDITIONAL_TYP_LIBS = $(C2C_LIB)

# the converter is placed only where the Verilog names it
export DONT_USE_CELLS += cml2cmos

export PRE_FLOORPLAN_TCL = $(C2C_DESIGN)/mcml_inputs.tcl

# die and core
export DIE_AREA = 0 0 93.12 94.5
export CORE_AREA = 18.24 18.9 74.88 75.6
export PLACE_DENSITY = 0.50
