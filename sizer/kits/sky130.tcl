# ----------------------------------------------------------------------------
# sky130.tcl  SKY130 kit file for the sizer
# ----------------------------------------------------------------------------

set kit [dict create \
    name            sky130 \
    pdk             sky130A \
    vdd             1.8 \
    grid            0.005 \
    lmin            0.15 \
    wmin            0.42 \
    nfet            sky130_fd_pr__nfet_01v8 \
    pfet            sky130_fd_pr__pfet_01v8 \
    divider         sky130_fd_pr__res_high_po_0p35 \
    divider_width   0.35 \
    divider_lmin    0.50 \
    nfet_symbol     sky130_fd_pr/nfet_01v8.sym \
    pfet_symbol     sky130_fd_pr/pfet_01v8.sym \
    divider_symbol  sky130_fd_pr/res_high_po_0p35.sym \
    nfet_model      nfet_01v8 \
    pfet_model      pfet_01v8 \
    divider_model   res_high_po_0p35 \
    nfet_lvt        sky130_fd_pr__nfet_01v8_lvt \
    pfet_lvt        sky130_fd_pr__pfet_01v8_lvt \
    nfet_lvt_symbol sky130_fd_pr/nfet_01v8_lvt.sym \
    pfet_lvt_symbol sky130_fd_pr/pfet_01v8_lvt.sym \
    nfet_lvt_model  nfet_01v8_lvt \
    pfet_lvt_model  pfet_01v8_lvt \
    pfet_lvt_lmin   0.35 \
    reference       sky130_fd_pr__res_xhigh_po_0p35 \
    reference_width 0.35 \
    reference_lmin  0.50 \
    reference_symbol sky130_fd_pr/res_xhigh_po_0p35.sym \
    reference_model res_xhigh_po_0p35 \
    mim             sky130_fd_pr__cap_mim_m3_1 \
    mim_symbol      sky130_fd_pr/cap_mim_m3_1.sym \
    mim_model       cap_mim_m3_1 \
    mim_min         2.0 \
]

# ----------------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------------

# sign-off configuration whose [[spec]] rows the sizer reads, from the root
dict set kit configuration    signoff/pulsegen.toml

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
# times the load in parallel with the divider, at ss. These figures came from
# the outstage and divider benches on a hand-sized stage extracted with wire
# resistance (p 17.5 um, 98.6 mV, n 6.3 um, 101.5 mV, divider 6.60 kOhm),
# which the tree no longer holds. make derating gives p 0.6509 and n 0.8345
# on the committed stage (Sizer, section 3.1).
dict set kit driver_finger    {n 2.1 p 2.5}
dict set kit driver_step      0.1
dict set kit lobe_derating    {n 0.8334 p 0.6699}

# Lobe peak at tt over the peak at ss, from the outstage bench on the stage of
# p 17.5 um and n 6.3 um extracted with wire resistance (103.7 and -120.7 mV
# at tt, 97.6 and -101.2 mV at ss).
dict set kit lobe_gain        {n 1.193 p 1.063}
dict set kit load_ohm         50
dict set kit divider_ohm      6600

# Floorplan from the extracted chains and output stage. A gate column is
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
dict set kit divider_leg      {4.85 2}

# ----------------------------------------------------------------------------
# Delay cells and bias
# ----------------------------------------------------------------------------

# Span and the driver and load tails of each corner.
dict set kit span             {0.6 1.2}
dict set kit tails_ns         {tt 0.16 ss 0.20 ff 0.14}

# VTUNE divider. The tap sits this far from VTUNE towards VDD, and the pin
# draws at most pin_current_ua at any corner through the user's source.
dict set kit tap_fraction     0.35
dict set kit pin_current_ua   0.7
dict set kit source_ohm       10000
dict set kit tap_pf           1.5

# Currents at tt. Every mirror copies the reference diode (nfet) or the
# source diode (pfet_lvt) at its length.
dict set kit reference_ua     20
dict set kit reference_fet    {w 6 l 1}
dict set kit source_fet       {w 8 l 1}
dict set kit pedestal_l       0.5
dict set kit tail_ua          140
dict set kit ramp_ua          120
dict set kit sink_ua          8.75

# Pair, load and switches. The load takes more than the tail current times
# load_swing, so the drain falls well past the restore device's threshold.
dict set kit pair_fet         {l 0.5 density 8.75}
dict set kit load_swing       1.5
dict set kit restore_fet      {w 3 l 0.35}
dict set kit switch_fet       {w 2 l 0.35}
dict set kit reset_fet        {w 0.42 l 0.15}
dict set kit input_fet        {wn 0.42 wp 0.84}
dict set kit analog_finger    4.0
dict set kit segment_max      30.0

# Ramp crossing ratio between the span ends, which sets the pedestal, and
# the margins of the common-mode check.
dict set kit crossing_ratio   2.4
dict set kit headroom_v       0.1
dict set kit pedestal_margin  0.1

# Resistors per um and ends at tt, from an operating point at 1 V on
# segments of 8 and 80 um (res_xhigh_po) and 4 and 40 um (res_high_po), and
# their corners from the kit's sheet resistance, 2000 +- 300 and
# 325 +- 45 ohm per square.
dict set kit reference_ohm_um {7376 0}
dict set kit load_ohm_um      {995 963}
dict set kit resistor_scale   {reference {tt 1.0 ss 1.15 ff 0.85}
                               load      {tt 1.0 ss 1.138 ff 0.862}}

# MIM per um2 and edge growth from the kit's capacitor corners.
dict set kit mim_ff_um2       {tt 2.0 ss 2.23 ff 1.78}
dict set kit mim_dw           {tt 0.15 ss 0.245 ff 0.055}

# Share of the pair device's gate that the ramp charges, with the switch
# drains taken apart. No kept run gives 0.74. make ramp-share (cell 1 at tt
# over MIM sides of 3, 4.3, 6 and 8 um) gives 0.553 from the crossing and
# 0.110 from the slope, and 0.74 is kept until the ramp current is modelled
# (Tunable delay cells and bias, section 2).
dict set kit ramp_gate_share  0.74

return $kit
