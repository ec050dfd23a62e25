#==============================================================================
# macro_shape.tcl    Shape of the macro shared by its generators
#==============================================================================

# sae in groups of two columns: qs_ctrl drives the first (sae), the macro
# the others (sae1 to sae7)
set sae_group 2
