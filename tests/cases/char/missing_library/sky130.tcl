# ----------------------------------------------------------------------------
# sky130.tcl  kit case whose model library does not exist
# ----------------------------------------------------------------------------

return [dict create \
    name      sky130 \
    vdd       1.8 \
    library   {$PDK_ROOT/sky130A/libs.tech/combined/missing.lib.spice} \
    behaviour hsa \
    osdi      {} \
    corners   {tt {section tt temp 27}} \
]
