# miller_equality_miller.tcl    sizing figures of the Miller stand-in at gm10/(2 cl)
design miller_equality_miller
topology miller
dimensioning {gm10 0.924e-3 cl 10.5e-12}
predicted {tt {ugf_hz 7.003e6}}
benches {load_r 10e3 load_c 10e-12}
