# Ovela views for OpenROAD-flow-scripts

# abstracts, Liberty at each corner and layouts
export ADDITIONAL_LEFS += $(OVELA_ROOT)/lef/ovela_saff_1.lef $(OVELA_ROOT)/lef/ovela_ddsaff_1.lef
export ADDITIONAL_LIBS += $(OVELA_ROOT)/lib/ovela_tt_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS += $(OVELA_ROOT)/lib/ovela_tt_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(OVELA_ROOT)/lib/ovela_ss_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(OVELA_ROOT)/lib/ovela_ff_1p32V_m40C.lib
export ADDITIONAL_GDS += $(OVELA_ROOT)/build/gds/ovela_saff_1.gds $(OVELA_ROOT)/build/gds/ovela_ddsaff_1.gds

# keep synthesis and the resizer from using the flip-flops anywhere they are not instantiated
export DONT_USE_CELLS += ovela_saff_1 ovela_ddsaff_1
