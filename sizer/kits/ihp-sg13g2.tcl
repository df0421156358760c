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
    nfet_lvt        sg13_lv_nmos \
    pfet_lvt        sg13_lv_pmos \
    nfet_lvt_symbol sg13g2_pr/sg13_lv_nmos.sym \
    pfet_lvt_symbol sg13g2_pr/sg13_lv_pmos.sym \
    nfet_lvt_model  sg13_lv_nmos \
    pfet_lvt_model  sg13_lv_pmos \
    pfet_lvt_lmin   0.13 \
    reference       rhigh \
    reference_width 0.50 \
    reference_lmin  0.96 \
    reference_symbol sg13g2_pr/rhigh.sym \
    reference_model rhigh \
    mim             cap_cmim \
    mim_symbol      sg13g2_pr/cap_cmim.sym \
    mim_model       cap_cmim \
    mim_min         1.14 \
]

# ----------------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------------

# sign-off configuration whose [[spec]] rows the sizer reads, from the root
dict set kit configuration    signoff/pulsegen_sg13g2.toml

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
# times the load in parallel with the divider, at ss, from make derating on
# the committed stage's schematic (Sizer, section 3.1). Sized with them, the
# stage comes out as the one they were measured on.
dict set kit driver_finger    {n 2.1 p 2.5}
dict set kit driver_step      0.1
dict set kit lobe_derating    {n 0.9310 p 0.7883}

# Lobe peak at tt over the peak at ss, from the monocycle bench at mid-span
# on the schematic of the generator with p 16.1 um and n 7.2 um drivers (123.3
# and -128.3 mV at tt, 100.5 and -101.3 mV at ss).
dict set kit lobe_gain        {n 1.266 p 1.227}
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

# ----------------------------------------------------------------------------
# Delay cells and bias
# ----------------------------------------------------------------------------

# Span and the driver and load tails of each corner, the latter taken from
# SKY130 until an SG13G2 monocycle bench exists.
dict set kit span             {0.4 0.8}
dict set kit tails_ns         {tt 0.16 ss 0.20 ff 0.14}

# VTUNE divider. The tap sits this far from VTUNE towards VDD, and the pin
# draws at most pin_current_ua at any corner through the user's source.
dict set kit tap_fraction     0.3
dict set kit pin_current_ua   0.7
dict set kit source_ohm       10000
dict set kit tap_pf           1.5

# Currents at tt. The devices run at low density, because the whole span
# sits within 0.8 V of ground here.
dict set kit reference_ua     20
dict set kit reference_fet    {w 12 l 1}
dict set kit source_fet       {w 12 l 1}
dict set kit pedestal_l       1
dict set kit tail_ua          60
dict set kit ramp_ua          80
dict set kit sink_ua          6

dict set kit pair_fet         {l 0.5 density 4}
dict set kit load_swing       1.0
dict set kit restore_fet      {w 3 l 0.13}
dict set kit switch_fet       {w 2 l 0.13}
dict set kit reset_fet        {w 0.5 l 0.13}
dict set kit input_fet        {wn 0.5 wp 1.0}
dict set kit analog_finger    4.0
dict set kit segment_max      30.0

dict set kit crossing_ratio   2.4
dict set kit headroom_v       0.1
dict set kit pedestal_margin  0.1

# rhigh at w 0.5 um per um and ends at tt, and both corners with the
# resistor's temperature coefficient, from operating points at 1 V on
# segments of 10 and 100 um at tt, ss and ff.
dict set kit reference_ohm_um {3238 321}
dict set kit load_ohm_um      {3238 321}
dict set kit resistor_scale   {reference {tt 1.0 ss 1.092 ff 0.873}
                               load      {tt 1.0 ss 1.092 ff 0.873}}

# cap_cmim per um2 and edge growth, from 10 and 20 um squares at 1 MHz.
dict set kit mim_ff_um2       {tt 1.5 ss 1.65 ff 1.35}
dict set kit mim_dw           {tt 0.05 ss 0.05 ff 0.058}

# Taken from SKY130, where no kept run gives it either. make ramp-share gives
# 0.285 here from the crossing and 0.064 from the slope (Tunable delay cells
# and bias, section 2).
dict set kit ramp_gate_share  0.74

return $kit
