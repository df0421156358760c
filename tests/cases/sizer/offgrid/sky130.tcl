# ----------------------------------------------------------------------------
# sky130.tcl  SKY130 kit whose stage step is off the grid
# ----------------------------------------------------------------------------

set kit [source [file join [file dirname [file normalize [info script]]] .. .. .. .. sizer kits sky130.tcl]]
dict set kit stage_step 0.003
return $kit
