# ----------------------------------------------------------------------------
# sky130.tcl  SKY130 kit file for the sizer
# ----------------------------------------------------------------------------

return [dict create \
    name            sky130 \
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
]
