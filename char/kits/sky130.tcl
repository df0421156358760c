# ----------------------------------------------------------------------------
# sky130.tcl  SKY130 settings of the characterisation benches
# ----------------------------------------------------------------------------

# Sizes are in microns. Junction areas follow the kit's xschem symbols, because
# an instance without ad, as, pd and ps gets no drain capacitance at all.
return [dict create \
    name            sky130 \
    vdd             1.8 \
    library         {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice} \
    osdi            {} \
    behaviour       hsa \
    corners         {
        tt {section tt temp 27}
        ss {section ss temp 85}
        ff {section ff temp -40}
    } \
    units           {} \
    diffusion       0.29 \
    nfet            sky130_fd_pr__nfet_01v8 \
    pfet            sky130_fd_pr__pfet_01v8 \
    length          0.15 \
    unit_wn         1 \
    unit_ratio      2 \
    scales          {1 5} \
    loads_ff        {4 8 16 32} \
    ratios          {1.5 2 2.5 3} \
    fanouts         {1 2 4 8} \
    transitions_ps  {30 60 125 250 500 1000 2000 3000 5000} \
    pair_devices    {
        sky130_fd_pr__nfet_01v8     n
        sky130_fd_pr__nfet_01v8_lvt n
        sky130_fd_pr__pfet_01v8     p
        sky130_fd_pr__pfet_01v8_lvt p
    } \
    pair_width      4 \
    pair_lengths    {0.5 1} \
    pair_vsb        {0 0.2 0.4} \
    pair_densities  {0.5 1 2 5 10} \
]
