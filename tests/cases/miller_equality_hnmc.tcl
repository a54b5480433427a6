# miller_equality_hnmc.tcl    sizing figures of the equality-sized HNMC stand-in
design miller_equality_hnmc
dimensioning {gm10 0.924e-3 cl 10.5e-12}
predicted {tt {ugf_hz 3.501e6}}
benches {load_r 10e3 load_c 10e-12}
