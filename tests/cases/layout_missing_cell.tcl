# ---------------------------------------------------------------------------
# layout_missing_cell.tcl    sizing case with a drawn cell left out
# ---------------------------------------------------------------------------

design      hnmc_opamp
drawn_cells {hnmc_input_pair hnmc_output_stage}
cells {
    hnmc_input_pair {
        ports {inp inn d1 d2 s}
        devices {
            M110 {model sg13_lv_pmos d d1 g inp s s b s units 8 w 5.0 l 0.5}
            M120 {model sg13_lv_pmos d d2 g inn s s b s units 8 w 5.0 l 0.5}
        }
        groups {
            pair {devices {M110 M120} order common_centroid dummies 1 dummy_net s ring ntap ring_net s}
        }
    }
}
