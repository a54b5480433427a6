# ---------------------------------------------------------------------------
# layout_small.tcl    small two-group sizing case for the layout tests
# ---------------------------------------------------------------------------
# Unequal interdigitated NMOS units and a common-centroid PMOS pair, each
# with one dummy at each end and its own ring.

design layout_test
cells {
    layout_test_pair {
        ports {n1 n2 ga gb gc vdd vss}
        devices {
            MA {model sg13_lv_nmos d n1 g gc s vss b vss units 2 w 1.0 l 0.13}
            MB {model sg13_lv_nmos d n2 g gc s vss b vss units 1 w 1.0 l 0.13}
            MC {model sg13_lv_pmos d n1 g ga s vdd b vdd units 2 w 1.0 l 0.2}
            MD {model sg13_lv_pmos d n2 g gb s vdd b vdd units 2 w 1.0 l 0.2}
        }
        groups {
            sinks   {devices {MA MB} order interdigitated dummies 1 dummy_net vss ring ptap ring_net vss}
            sources {devices {MC MD} order common_centroid dummies 1 dummy_net vdd ring ntap ring_net vdd}
        }
    }
}
