# miller_reference_size.tcl    figures of an hnmc_opamp sizing that the Miller sizer reads
design hnmc_opamp
cells {
    hnmc_opamp {
        devices {
            M400 {model sg13_lv_pmos gm 0.0007874}
            M410 {model sg13_lv_nmos gm 0.0008793}
        }
    }
}
dimensioning {gm10 0.001667 cl 1.268e-11}
predicted {tt {ugf_hz 3.986e+06}}
benches {load_r 10e3 load_c 10e-12}
