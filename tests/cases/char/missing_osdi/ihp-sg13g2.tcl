# ----------------------------------------------------------------------------
# ihp-sg13g2.tcl  kit case whose compiled model does not exist
# ----------------------------------------------------------------------------

return [dict create \
    name      ihp-sg13g2 \
    vdd       1.2 \
    library   {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib} \
    behaviour {} \
    osdi      {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/missing.osdi} \
    corners   {tt {section mos_tt temp 27}} \
]
