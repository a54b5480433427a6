# ---------------------------------------------------------------------------
# layout_garbled.tcl    sizing case cut off in the middle of a cell
# ---------------------------------------------------------------------------

design hnmc_opamp
cells {
    hnmc_input_pair {
        ports {inp inn d1 d2 s}
        devices {
            M110 {model sg13_lv_pmos d d1 g inp s s b s units 8
