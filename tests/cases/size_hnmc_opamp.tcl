# ---------------------------------------------------------------------------
# size_hnmc_opamp.tcl    sizing dict case for the writers' tests
# ---------------------------------------------------------------------------
# Same layout as build/size/hnmc_opamp.tcl. Each device has units unit
# fingers of width w (um) and length l (um), so its total width is units * w.

design hnmc_opamp
cells {
    hnmc_input_pair {
        ports {inp inn d1 d2 s}
        devices {
            M110 {model sg13_lv_pmos d d1 g inp s s b s units 8 w 5.0 l 0.5 id 2.5e-6 gmid 24.0 role input}
            M120 {model sg13_lv_pmos d d2 g inn s s b s units 8 w 5.0 l 0.5 id 2.5e-6 gmid 24.0 role input}
        }
        groups {
            pair {devices {M110 M120} order common_centroid dummies 1 dummy_net s ring ntap ring_net s}
        }
    }
    hnmc_output_stage {
        ports {out gp gn sp sn vdd vss}
        devices {
            M400 {model sg13_lv_pmos d out g gp s vdd b vdd units 8 w 5.0 l 0.3 id 60e-6 gmid 12.5 role output}
            M560 {model sg13_lv_pmos d sp g gp s vdd b vdd units 2 w 5.0 l 0.3 id 15e-6 gmid 12.5 role sense}
            M410 {model sg13_lv_nmos d out g gn s vss b vss units 8 w 2.0 l 0.3 id 60e-6 gmid 12.5 role output}
            M590 {model sg13_lv_nmos d sn g gn s vss b vss units 2 w 2.0 l 0.3 id 15e-6 gmid 12.5 role sense}
        }
        groups {
            pmos {devices {M400 M560} order interdigitated dummies 1 dummy_net vdd ring ntap ring_net vdd}
            nmos {devices {M410 M590} order interdigitated dummies 1 dummy_net vss ring ptap ring_net vss}
        }
    }
}
