# ---------------------------------------------------------------------------
# trim_standin_size.tcl    sizing of the trim stand-in amplifier
# ---------------------------------------------------------------------------

design trim_standin
cells {
    trim_standin {
        devices {
            M400 {model sg13_lv_pmos d out g gp s vdd b vdd id 20e-6}
        }
    }
}
benches {
    load_r      10e3
    load_c      10e-12
    ibias       5e-6
    iq_device   M400
}
