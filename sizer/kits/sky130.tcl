# ----------------------------------------------------------------------------
# sky130.tcl  SKY130 kit file for the sizer
# ----------------------------------------------------------------------------

return [dict create \
    name          sky130 \
    vdd           1.8 \
    grid          0.005 \
    lmin          0.15 \
    wmin          0.42 \
    nfet          sky130_fd_pr__nfet_01v8 \
    pfet          sky130_fd_pr__pfet_01v8 \
    resistor      sky130_fd_pr__res_xhigh_po_0p35 \
    rwidth        0.35 \
    rlmin         0.50 \
    nfet_symbol   sky130_fd_pr/nfet_01v8.sym \
    pfet_symbol   sky130_fd_pr/pfet_01v8.sym \
    res_symbol    sky130_fd_pr/res_xhigh_po_0p35.sym \
    nfet_model    nfet_01v8 \
    pfet_model    pfet_01v8 \
    res_model     res_xhigh_po_0p35 \
]
