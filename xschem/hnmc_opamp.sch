v {xschem version=3.4.5 file_version=1.2
* hnmc_opamp    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=inp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=out}
C {iopin.sym} -200 200 0 0 {name=p6 lab=ibias}
C {iopin.sym} -200 240 0 0 {name=p7 lab=trim0}
C {iopin.sym} -200 280 0 0 {name=p8 lab=trim1}
C {iopin.sym} -200 320 0 0 {name=p9 lab=trim2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M110 l=0.5u w=76.48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=fa}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=cs1}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=M120 l=0.5u w=76.48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 1 {name=l5 sig_type=std_logic lab=fb}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 180 -30 0 1 {name=l7 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 180 0 0 1 {name=l8 sig_type=std_logic lab=cs1}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M400 l=0.5u w=38.88u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=gp}
C {lab_pin.sym} 340 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M560 l=0.5u w=9.72u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l13 sig_type=std_logic lab=isp}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=gp}
C {lab_pin.sym} 500 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M410 l=0.5u w=14.36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=gn}
C {lab_pin.sym} 660 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M590 l=0.5u w=3.59u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=gn}
C {lab_pin.sym} 820 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M3 l=4u w=9.12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l25 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 940 0 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 980 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=M4 l=4u w=4.56u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l29 sig_type=std_logic lab=pbt}
C {lab_pin.sym} 1100 0 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1140 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M5 l=2u w=45.3u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l33 sig_type=std_logic lab=pbt}
C {lab_pin.sym} 1260 0 0 0 {name=l34 sig_type=std_logic lab=pbt}
C {lab_pin.sym} 1300 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M6 l=4u w=9.12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l37 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1420 0 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1460 30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M7 l=2u w=8.96u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l41 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1580 0 0 0 {name=l42 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1620 -30 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=M8 l=2u w=4.48u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l45 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1740 0 0 0 {name=l46 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1780 -30 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=M9 l=1u w=0.41u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l49 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1900 0 0 0 {name=l50 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1940 30 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=M171 l=2u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=l53 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 2060 0 0 0 {name=l54 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2100 -30 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 0 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=M172 l=2u w=1.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l57 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 2220 0 0 0 {name=l58 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 2260 30 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 0 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M100 l=2u w=58.89u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l61 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 2380 0 0 0 {name=l62 sig_type=std_logic lab=pbt}
C {lab_pin.sym} 2420 -30 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 0 0 0 {name=M170 l=2u w=5.85u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 1 {name=l65 sig_type=std_logic lab=fa}
C {lab_pin.sym} 2540 0 0 0 {name=l66 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 2580 30 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 0 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 0 0 0 {name=M190 l=2u w=5.85u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -30 0 1 {name=l69 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2700 0 0 0 {name=l70 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 2740 30 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 0 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 0 0 0 {name=M130 l=2u w=18.65u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l73 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2860 0 0 0 {name=l74 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2900 30 0 1 {name=l75 sig_type=std_logic lab=fa}
C {lab_pin.sym} 2900 0 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 0 0 0 {name=M150 l=2u w=18.65u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3060 -30 0 1 {name=l77 sig_type=std_logic lab=dm}
C {lab_pin.sym} 3020 0 0 0 {name=l78 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3060 30 0 1 {name=l79 sig_type=std_logic lab=fb}
C {lab_pin.sym} 3060 0 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=M160 l=1u w=4.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l81 sig_type=std_logic lab=dm}
C {lab_pin.sym} 3180 0 0 0 {name=l82 sig_type=std_logic lab=dm}
C {lab_pin.sym} 3220 -30 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 0 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 0 0 0 {name=M180 l=1u w=4.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 30 0 1 {name=l85 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3340 0 0 0 {name=l86 sig_type=std_logic lab=dm}
C {lab_pin.sym} 3380 -30 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 0 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 0 0 0 {name=M240 l=1u w=6.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 -30 0 1 {name=l89 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 3500 0 0 0 {name=l90 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3540 30 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 0 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 0 0 0 {name=M250 l=1u w=6.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 -30 0 1 {name=l93 sig_type=std_logic lab=n2b}
C {lab_pin.sym} 3660 0 0 0 {name=l94 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3700 30 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3700 0 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 0 0 0 {name=M570 l=1u w=10.83u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 -30 0 1 {name=l97 sig_type=std_logic lab=isp}
C {lab_pin.sym} 3820 0 0 0 {name=l98 sig_type=std_logic lab=isp}
C {lab_pin.sym} 3860 30 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 0 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=M580 l=1u w=3.61u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l101 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 3980 0 0 0 {name=l102 sig_type=std_logic lab=isp}
C {lab_pin.sym} 4020 30 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 0 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 4160 0 0 0 {name=R560 w=1u l=56.52u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 4160 -30 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4160 30 0 0 {name=l106 sig_type=std_logic lab=rp}
C {sg13g2_pr/rppd.sym} 4320 0 0 0 {name=R561 w=1u l=56.52u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 4320 -30 0 0 {name=l107 sig_type=std_logic lab=rp}
C {lab_pin.sym} 4320 30 0 0 {name=l108 sig_type=std_logic lab=vsp}
C {sg13g2_pr/rppd.sym} 4480 0 0 0 {name=R590 w=1u l=56.52u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 4480 -30 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4480 30 0 0 {name=l110 sig_type=std_logic lab=vsn}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 0 0 0 {name=M530 l=4u w=27.36u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4660 -30 0 1 {name=l111 sig_type=std_logic lab=cs5}
C {lab_pin.sym} 4620 0 0 0 {name=l112 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4660 30 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4660 0 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=M510 l=1u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l115 sig_type=std_logic lab=ds}
C {lab_pin.sym} 4780 0 0 0 {name=l116 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 4820 30 0 1 {name=l117 sig_type=std_logic lab=cs5}
C {lab_pin.sym} 4820 0 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 0 0 0 {name=M520 l=1u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4980 -30 0 1 {name=l119 sig_type=std_logic lab=ds}
C {lab_pin.sym} 4940 0 0 0 {name=l120 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 4980 30 0 1 {name=l121 sig_type=std_logic lab=cs5}
C {lab_pin.sym} 4980 0 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 0 0 0 {name=M500 l=1u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5140 -30 0 1 {name=l123 sig_type=std_logic lab=dr}
C {lab_pin.sym} 5100 0 0 0 {name=l124 sig_type=std_logic lab=vref}
C {lab_pin.sym} 5140 30 0 1 {name=l125 sig_type=std_logic lab=cs5}
C {lab_pin.sym} 5140 0 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 0 0 0 {name=M501 l=1u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5300 -30 0 1 {name=l127 sig_type=std_logic lab=dr}
C {lab_pin.sym} 5260 0 0 0 {name=l128 sig_type=std_logic lab=vref}
C {lab_pin.sym} 5300 30 0 1 {name=l129 sig_type=std_logic lab=cs5}
C {lab_pin.sym} 5300 0 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5440 0 0 0 {name=M503 l=0.3u w=21.24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5460 30 0 1 {name=l131 sig_type=std_logic lab=ds}
C {lab_pin.sym} 5420 0 0 0 {name=l132 sig_type=std_logic lab=ds}
C {lab_pin.sym} 5460 -30 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5460 0 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=M513 l=0.3u w=21.24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 30 0 1 {name=l135 sig_type=std_logic lab=dr}
C {lab_pin.sym} 5580 0 0 0 {name=l136 sig_type=std_logic lab=dr}
C {lab_pin.sym} 5620 -30 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5620 0 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5760 0 0 0 {name=M504 l=0.3u w=38.94u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5780 30 0 1 {name=l139 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 5740 0 0 0 {name=l140 sig_type=std_logic lab=ds}
C {lab_pin.sym} 5780 -30 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5780 0 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5920 0 0 0 {name=M514 l=0.3u w=38.94u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5940 30 0 1 {name=l143 sig_type=std_logic lab=n2b}
C {lab_pin.sym} 5900 0 0 0 {name=l144 sig_type=std_logic lab=dr}
C {lab_pin.sym} 5940 -30 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5940 0 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6080 0 0 0 {name=M502 l=0.3u w=7.08u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6100 30 0 1 {name=l147 sig_type=std_logic lab=gn}
C {lab_pin.sym} 6060 0 0 0 {name=l148 sig_type=std_logic lab=ds}
C {lab_pin.sym} 6100 -30 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6100 0 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6240 0 0 0 {name=M512 l=0.3u w=7.08u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6260 30 0 1 {name=l151 sig_type=std_logic lab=gp}
C {lab_pin.sym} 6220 0 0 0 {name=l152 sig_type=std_logic lab=dr}
C {lab_pin.sym} 6260 -30 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6260 0 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 0 0 0 {name=M260 l=2u w=80.41u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 30 0 1 {name=l155 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 6380 0 0 0 {name=l156 sig_type=std_logic lab=pb}
C {lab_pin.sym} 6420 -30 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6420 0 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6560 0 0 0 {name=M270 l=2u w=89.11u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6580 30 0 1 {name=l159 sig_type=std_logic lab=n2b}
C {lab_pin.sym} 6540 0 0 0 {name=l160 sig_type=std_logic lab=pb}
C {lab_pin.sym} 6580 -30 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6580 0 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6720 0 0 0 {name=M601 l=4u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6740 -30 0 1 {name=l163 sig_type=std_logic lab=t1}
C {lab_pin.sym} 6700 0 0 0 {name=l164 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 6740 30 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6740 0 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6880 0 0 0 {name=M602 l=4u w=3.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6900 -30 0 1 {name=l167 sig_type=std_logic lab=t2}
C {lab_pin.sym} 6860 0 0 0 {name=l168 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 6900 30 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6900 0 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7040 0 0 0 {name=M603 l=4u w=6.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7060 -30 0 1 {name=l171 sig_type=std_logic lab=t3}
C {lab_pin.sym} 7020 0 0 0 {name=l172 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 7060 30 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7060 0 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 0 0 0 {name=M600 l=4u w=8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 -30 0 1 {name=l175 sig_type=std_logic lab=vref}
C {lab_pin.sym} 7180 0 0 0 {name=l176 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 7220 30 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7220 0 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7360 0 0 0 {name=M611 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7380 -30 0 1 {name=l179 sig_type=std_logic lab=vref}
C {lab_pin.sym} 7340 0 0 0 {name=l180 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 7380 30 0 1 {name=l181 sig_type=std_logic lab=t1}
C {lab_pin.sym} 7380 0 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7520 0 0 0 {name=M612 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7540 -30 0 1 {name=l183 sig_type=std_logic lab=vref}
C {lab_pin.sym} 7500 0 0 0 {name=l184 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 7540 30 0 1 {name=l185 sig_type=std_logic lab=t2}
C {lab_pin.sym} 7540 0 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7680 0 0 0 {name=M613 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7700 -30 0 1 {name=l187 sig_type=std_logic lab=vref}
C {lab_pin.sym} 7660 0 0 0 {name=l188 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 7700 30 0 1 {name=l189 sig_type=std_logic lab=t3}
C {lab_pin.sym} 7700 0 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 7840 0 0 0 {name=R500 w=1u l=56.52u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 7840 -30 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7840 30 0 0 {name=l192 sig_type=std_logic lab=rr}
C {sg13g2_pr/rppd.sym} 8000 0 0 0 {name=R501 w=1u l=56.52u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 8000 -30 0 0 {name=l193 sig_type=std_logic lab=rr}
C {lab_pin.sym} 8000 30 0 0 {name=l194 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_pmos.sym} 8160 0 0 0 {name=M320 l=2u w=10.11u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8180 30 0 1 {name=l195 sig_type=std_logic lab=gp}
C {lab_pin.sym} 8140 0 0 0 {name=l196 sig_type=std_logic lab=pb}
C {lab_pin.sym} 8180 -30 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8180 0 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 8320 0 0 0 {name=M300 l=0.3u w=0.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8340 -30 0 1 {name=l199 sig_type=std_logic lab=gp}
C {lab_pin.sym} 8300 0 0 0 {name=l200 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 8340 30 0 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8340 0 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8480 0 0 0 {name=M310 l=0.3u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8500 30 0 1 {name=l203 sig_type=std_logic lab=gn}
C {lab_pin.sym} 8460 0 0 0 {name=l204 sig_type=std_logic lab=n2b}
C {lab_pin.sym} 8500 -30 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8500 0 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 8640 0 0 0 {name=M330 l=4u w=20.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8660 -30 0 1 {name=l207 sig_type=std_logic lab=gn}
C {lab_pin.sym} 8620 0 0 0 {name=l208 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 8660 30 0 1 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8660 0 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 8800 0 0 0 {name=CM3_1 w=17.5u l=17.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 8800 -30 0 0 {name=l211 sig_type=std_logic lab=n1}
C {lab_pin.sym} 8800 30 0 0 {name=l212 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 8960 0 0 0 {name=CM3_2 w=17.5u l=17.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 8960 -30 0 0 {name=l213 sig_type=std_logic lab=n1}
C {lab_pin.sym} 8960 30 0 0 {name=l214 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 9120 0 0 0 {name=CM3_3 w=17.5u l=17.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 9120 -30 0 0 {name=l215 sig_type=std_logic lab=n1}
C {lab_pin.sym} 9120 30 0 0 {name=l216 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 9280 0 0 0 {name=CM3_4 w=17.5u l=17.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 9280 -30 0 0 {name=l217 sig_type=std_logic lab=n1}
C {lab_pin.sym} 9280 30 0 0 {name=l218 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 9440 0 0 0 {name=CM2A w=17.5u l=17.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 9440 -30 0 0 {name=l219 sig_type=std_logic lab=n1}
C {lab_pin.sym} 9440 30 0 0 {name=l220 sig_type=std_logic lab=n2a}
C {sg13g2_pr/cap_cmim.sym} 9600 0 0 0 {name=CM2B w=17.5u l=17.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 9600 -30 0 0 {name=l221 sig_type=std_logic lab=n1}
C {lab_pin.sym} 9600 30 0 0 {name=l222 sig_type=std_logic lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 9760 0 0 0 {name=CM1A_1 w=18.2u l=18.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 9760 -30 0 0 {name=l223 sig_type=std_logic lab=gp}
C {lab_pin.sym} 9760 30 0 0 {name=l224 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 9920 0 0 0 {name=CM1A_2 w=18.2u l=18.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 9920 -30 0 0 {name=l225 sig_type=std_logic lab=gp}
C {lab_pin.sym} 9920 30 0 0 {name=l226 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 10080 0 0 0 {name=CM1B_1 w=18.2u l=18.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 10080 -30 0 0 {name=l227 sig_type=std_logic lab=gn}
C {lab_pin.sym} 10080 30 0 0 {name=l228 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 10240 0 0 0 {name=CM1B_2 w=18.2u l=18.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 10240 -30 0 0 {name=l229 sig_type=std_logic lab=gn}
C {lab_pin.sym} 10240 30 0 0 {name=l230 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 10400 0 0 0 {name=CAB_1 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 10400 -30 0 0 {name=l231 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 10400 30 0 0 {name=l232 sig_type=std_logic lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 10560 0 0 0 {name=CAB_2 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 10560 -30 0 0 {name=l233 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 10560 30 0 0 {name=l234 sig_type=std_logic lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 10720 0 0 0 {name=CAB_3 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 10720 -30 0 0 {name=l235 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 10720 30 0 0 {name=l236 sig_type=std_logic lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 10880 0 0 0 {name=CAB_4 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 10880 -30 0 0 {name=l237 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 10880 30 0 0 {name=l238 sig_type=std_logic lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 11040 0 0 0 {name=CAB_5 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 11040 -30 0 0 {name=l239 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 11040 30 0 0 {name=l240 sig_type=std_logic lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 11200 0 0 0 {name=CAB2_1 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 11200 -30 0 0 {name=l241 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 11200 30 0 0 {name=l242 sig_type=std_logic lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 11360 0 0 0 {name=CAB2_2 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 11360 -30 0 0 {name=l243 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 11360 30 0 0 {name=l244 sig_type=std_logic lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 11520 0 0 0 {name=CAB2_3 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 11520 -30 0 0 {name=l245 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 11520 30 0 0 {name=l246 sig_type=std_logic lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 11680 0 0 0 {name=CAB2_4 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 11680 -30 0 0 {name=l247 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 11680 30 0 0 {name=l248 sig_type=std_logic lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 11840 0 0 0 {name=CAB2_5 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 11840 -30 0 0 {name=l249 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 11840 30 0 0 {name=l250 sig_type=std_logic lab=n2b}
