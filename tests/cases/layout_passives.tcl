# ---------------------------------------------------------------------------
# layout_passives.tcl    rppd row and MIM array case for the layout tests
# ---------------------------------------------------------------------------
# Two rppd units in series with a dummy at each end, the second turned so
# that its shared end meets the first's, and a MIM array of a one-unit and
# a two-unit capacitor on one top plate.

design layout_test
area_budget {transistors 1000 capacitors 1000 resistors 100 routing 500}
cells {
    layout_test_row {
        ports {a c vss}
        devices {
            RA {model rppd p a m b body vss w 1 l 10.00 bends 0 r 2.6e3}
            RB {model rppd p b m c body vss w 1 l 10.00 bends 0 r 2.6e3}
        }
        rows {
            row {resistors {RA RB} dummies 1 dummy_net vss ring ptap ring_net vss}
        }
    }
    layout_test_caps {
        ports {top left right}
        devices {
            CA {model cap_cmim c0 top c1 left units 1 w 8.0 l 8.0 c 1.0e-13}
            CB {model cap_cmim c0 top c1 right units 2 w 8.0 l 8.0 c 2.0e-13}
        }
        arrays {
            pair {capacitors {CA CB} rows 1}
        }
    }
}
