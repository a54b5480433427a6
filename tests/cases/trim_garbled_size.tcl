# ---------------------------------------------------------------------------
# trim_garbled_size.tcl    stand-in sizing cut off inside its cell
# ---------------------------------------------------------------------------

design trim_standin
cells {
    trim_standin {
        devices {
            M400 {model sg13_lv_pmos d out g gp s vdd b vdd id 20e-6}
