# ----------------------------------------------------------------------------
# ihp-sg13g2.tcl  IHP SG13G2 kit file for the sizer
# ----------------------------------------------------------------------------

# The divider is rhigh at the width and shortest length of the kit's cell.
set kit [dict create \
    name            ihp-sg13g2 \
    pdk             ihp-sg13g2 \
    vdd             1.2 \
    grid            0.005 \
    lmin            0.13 \
    wmin            0.15 \
    nfet            sg13_lv_nmos \
    pfet            sg13_lv_pmos \
    divider         rhigh \
    divider_width   0.50 \
    divider_lmin    0.96 \
    nfet_symbol     sg13g2_pr/sg13_lv_nmos.sym \
    pfet_symbol     sg13g2_pr/sg13_lv_pmos.sym \
    divider_symbol  sg13g2_pr/rhigh.sym \
    nfet_model      sg13_lv_nmos \
    pfet_model      sg13_lv_pmos \
    divider_model   rhigh \
]

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

# Chain and gate inverters. The layout's source and drain bars need fingers
# of 0.8 um or more, and a row height set by fingers of up to 2.55 um.
dict set kit stage_ratio      2
dict set kit stage_step       0.05
dict set kit finger_min       0.8
dict set kit finger_max       2.55
dict set kit taper_first      {wn 1.0 wp 2.0}
dict set kit inverter_fanout  2.0
dict set kit gate_fanout      1.5

# Output drivers. The derating is the lobe peak over the saturation current
# times the load in parallel with the divider, from the outstage and divider
# benches at ss on the schematic of a stage of p 20 um and n 8.4 um (123.4 mV,
# 120.1 mV, divider 5.94 kOhm), as no SG13G2 layout exists yet.
dict set kit driver_finger    {n 2.1 p 2.5}
dict set kit driver_step      0.1
dict set kit lobe_derating    {n 0.9235 p 0.7719}
dict set kit load_ohm         50
dict set kit divider_ohm      5938

# Floorplan of the SKY130 layout, as no SG13G2 layout exists yet. On SKY130,
# from the extracted chains and output stage: A gate column is
# 3.51 um wide plus 0.48 um a finger. A net between neighbours carries
# 3.36 fF, plus 0.57 fF for each finger of the driving stage and 0.47 fF for
# each of the driven one, and a track along the row 0.24 fF/um.
dict set kit column_um        {3.51 0.48}
dict set kit wire_ff          {3.36 0.57 0.47}
dict set kit track_ff_um      0.24

# Wire resistance adds about the same delay to every stage, whatever its
# load: the chains cell at tt, extracted with and without it.
dict set kit wire_ps          {rise 6.0 fall 4.5}
dict set kit divider_um       10.5

# Each divider leg is segments of one length in series, drawn long for
# matching.
dict set kit divider_leg      {1.6 2}

# Stand-ins for the delay cells until they are sized: fixed delay of each
# cell with its restore stage, the restore stage's output transition and the
# input capacitance that cell 1 puts on AB.
dict set kit cell_fixed_ps    175
dict set kit cell_tout_ps     60
dict set kit cell_input_ff    5

# Window of the lobe stand-in: a lobe grows from the pedestal over the span,
# with the ramp time and the driver and load tails of each corner.
dict set kit span             {0.4 0.8}
dict set kit pedestal         0.1333
dict set kit ramp_scale       {tt 1.0 ss 1.3 ff 0.75}
dict set kit tails_ns         {tt 0.16 ss 0.20 ff 0.14}

return $kit
