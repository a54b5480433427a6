# ---------------------------------------------------------------------------
# size_cuts.tcl    small amplifier and its layout cells for the sizer
# ---------------------------------------------------------------------------
# MA and MB form a cascode whose middle node x stays inside the cut. The
# input in is a port of the amplifier that only MA uses.

design small_amp
amplifier {
    ports {vdd vss in out}
    devices {
        MA {model sg13_lv_nmos d x    g in   s vss b vss units 2 w 1.0 l 0.5}
        MB {model sg13_lv_nmos d out  g bias s x   b vss units 2 w 1.0 l 0.5}
        MC {model sg13_lv_pmos d out  g pb   s vdd b vdd units 2 w 1.0 l 0.5}
        MD {model sg13_lv_nmos d bias g bias s vss b vss units 1 w 1.0 l 0.5}
        R1 {model rppd p vdd m pb body vss w 1 l 5.0}
    }
}
cuts {
    good {
        devices {MA MB}
        groups {
            sinks {devices {MA MB} order interdigitated dummies 1 dummy_net vss ring ptap ring_net vss}
        }
    }
    unknown {
        devices {MA MZ}
        groups {
            sinks {devices {MA MZ} order interdigitated dummies 1 dummy_net vss ring ptap ring_net vss}
        }
    }
    garbled {devices {MA MB} groups}
    group_key {
        devices {MA MB}
        groups {
            sinks {devices {MA MB} order interdigitated dummies 1 dummy_net vss ring ptap ring_net vss rows 2}
        }
    }
    resistor {
        devices {MD R1}
        groups {
            bias {devices {MD R1} order interdigitated dummies 0 dummy_net vss ring ptap ring_net vss}
        }
    }
}
