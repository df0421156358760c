# ----------------------------------------------------------------------------
# sky130.tcl  SKY130 kit whose span is too low at ss
# ----------------------------------------------------------------------------

# The tail headroom at the bottom of the span is least at ss, and a span from
# 0.49 V leaves it just under the margin there while tt and ff keep it.
set kit [source [file join [file dirname [file normalize [info script]]] .. .. .. .. sizer kits sky130.tcl]]
dict set kit span {0.49 1.2}
return $kit
