# ----------------------------------------------------------------------------
# ihp-sg13g2.tcl  SG13G2 settings of the characterisation benches
# ----------------------------------------------------------------------------

# The PSP models take sizes in metres and work the junctions out from w and ng,
# so the deck writes each size with a u suffix and no junction areas. No
# ngspice behaviour is set, as sign-off sets none for this kit.
return [dict create \
    name            ihp-sg13g2 \
    vdd             1.2 \
    library         {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib} \
    behaviour       {} \
    osdi            {
        $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
        $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
    } \
    corners         {
        tt {section mos_tt temp 27}
        ss {section mos_ss temp 85}
        ff {section mos_ff temp -40}
    } \
    units           u \
    diffusion       {} \
    nfet            sg13_lv_nmos \
    pfet            sg13_lv_pmos \
    length          0.13 \
    unit_wn         1 \
    unit_ratio      2 \
    scales          {1 5} \
    loads_ff        {4 8 16 32} \
    ratios          {1.5 2 2.5 3} \
    fanouts         {1 2 4 8} \
    transitions_ps  {30 60 125 250 500 1000 2000 3000 5000} \
    pair_devices    {
        sg13_lv_nmos n
        sg13_lv_pmos p
    } \
    pair_width      4 \
    pair_lengths    {0.5 1} \
    pair_vsb        {0 0.15 0.3} \
    pair_densities  {0.5 1 2 5 10} \
]
