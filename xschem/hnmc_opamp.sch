v {xschem version=3.4.5 file_version=1.2
* hnmc_opamp    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {hnmc_opamp} -160 -140 0 0 0.6 0.6 {}
C {hnmc_input_pair.sym} 0 0 0 0 {name=xinput_pair}
C {hnmc_folding.sym} 200 0 0 0 {name=xfolding}
C {hnmc_cap_miller.sym} 380 0 0 0 {name=xcap_miller}
C {hnmc_stage2.sym} 560 0 0 0 {name=xstage2}
C {hnmc_cap_classab.sym} 720 0 0 0 {name=xcap_classab}
C {hnmc_stage3.sym} 860 0 0 0 {name=xstage3}
C {hnmc_cap_output.sym} 1040 0 0 0 {name=xcap_output}
C {hnmc_output_stage.sym} 1200 0 0 0 {name=xoutput_stage}
C {hnmc_bias.sym} 10 540 0 0 {name=xbias}
C {hnmc_trim.sym} 230 540 0 0 {name=xtrim}
C {hnmc_resistors.sym} 430 540 0 0 {name=xresistors}
C {hnmc_selector.sym} 590 540 0 0 {name=xselector}
C {hnmc_classab_mirror.sym} 830 540 0 0 {name=xclassab_mirror}
N 20 100 20 140 {lab=inp}
N 40 100 40 160 {lab=inn}
N 60 100 60 180 {lab=fa}
N 240 100 240 180 {lab=fa}
N 80 100 80 200 {lab=fb}
N 260 100 260 200 {lab=fb}
N 100 100 100 220 {lab=cs1}
N 30 520 30 220 {lab=cs1}
N 220 100 220 240 {lab=n1}
N 400 100 400 240 {lab=n1}
N 600 100 600 240 {lab=n1}
C {lab_pin.sym} 220 -20 3 0 {name=l1 lab=vcn}
C {lab_pin.sym} 50 640 1 0 {name=l2 lab=vcn}
C {lab_pin.sym} 240 -20 3 0 {name=l3 lab=nbs}
C {lab_pin.sym} 70 640 1 0 {name=l4 lab=nbs}
C {lab_pin.sym} 260 -20 3 0 {name=l5 lab=vdd}
C {lab_pin.sym} 600 -20 3 0 {name=l6 lab=vdd}
C {lab_pin.sym} 920 -20 3 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1220 -20 3 0 {name=l8 lab=vdd}
C {lab_pin.sym} 110 640 1 0 {name=l9 lab=vdd}
C {lab_pin.sym} 450 640 1 0 {name=l10 lab=vdd}
C {lab_pin.sym} 850 640 1 0 {name=l11 lab=vdd}
C {lab_pin.sym} 280 -20 3 0 {name=l12 lab=vss}
C {lab_pin.sym} 620 -20 3 0 {name=l13 lab=vss}
C {lab_pin.sym} 940 -20 3 0 {name=l14 lab=vss}
C {lab_pin.sym} 1240 -20 3 0 {name=l15 lab=vss}
C {lab_pin.sym} 130 640 1 0 {name=l16 lab=vss}
C {lab_pin.sym} 330 640 1 0 {name=l17 lab=vss}
C {lab_pin.sym} 470 640 1 0 {name=l18 lab=vss}
C {lab_pin.sym} 610 640 1 0 {name=l19 lab=vss}
N 420 100 420 260 {lab=n2a}
N 580 100 580 260 {lab=n2a}
N 740 100 740 260 {lab=n2a}
N 940 100 940 260 {lab=n2a}
N 890 520 890 260 {lab=n2a}
N 440 100 440 280 {lab=out}
N 1080 100 1080 280 {lab=out}
N 1220 100 1220 280 {lab=out}
N 460 100 460 300 {lab=n2b}
N 620 100 620 300 {lab=n2b}
N 760 100 760 300 {lab=n2b}
N 900 100 900 300 {lab=n2b}
N 910 520 910 300 {lab=n2b}
C {lab_pin.sym} 580 -20 3 0 {name=l20 lab=pb}
C {lab_pin.sym} 880 -20 3 0 {name=l21 lab=pb}
C {lab_pin.sym} 30 640 1 0 {name=l22 lab=pb}
N 880 100 880 320 {lab=gn}
N 1100 100 1100 320 {lab=gn}
N 1260 100 1260 320 {lab=gn}
N 930 520 930 320 {lab=gn}
N 920 100 920 340 {lab=gp}
N 1060 100 1060 340 {lab=gp}
N 1240 100 1240 340 {lab=gp}
N 950 520 950 340 {lab=gp}
C {lab_pin.sym} 900 -20 3 0 {name=l23 lab=ibias}
C {lab_pin.sym} 90 640 1 0 {name=l24 lab=ibias}
C {lab_pin.sym} 250 640 1 0 {name=l25 lab=ibias}
N 1280 100 1280 360 {lab=isp}
N 730 520 730 360 {lab=isp}
N 1300 100 1300 380 {lab=vsn}
N 470 520 470 380 {lab=vsn}
N 670 520 670 380 {lab=vsn}
N 50 520 50 400 {lab=cs5}
N 650 520 650 400 {lab=cs5}
N 250 520 250 420 {lab=vref}
N 490 520 490 420 {lab=vref}
N 710 520 710 420 {lab=vref}
C {lab_pin.sym} 270 640 1 0 {name=l26 lab=trim0}
C {lab_pin.sym} 290 640 1 0 {name=l27 lab=trim1}
C {lab_pin.sym} 310 640 1 0 {name=l28 lab=trim2}
N 450 520 450 440 {lab=vsp}
N 630 520 630 440 {lab=vsp}
N 610 520 610 460 {lab=ds}
N 850 520 850 460 {lab=ds}
N 690 520 690 480 {lab=dr}
N 870 520 870 480 {lab=dr}
C {iopin.sym} -160 140 0 1 {name=p3 lab=inp}
N -160 140 20 140 {lab=inp}
C {iopin.sym} -160 160 0 1 {name=p4 lab=inn}
N -160 160 40 160 {lab=inn}
C {lab_wire.sym} 60 180 0 0 {name=l29 lab=fa}
N 60 180 240 180 {lab=fa}
C {lab_wire.sym} 80 200 0 0 {name=l30 lab=fb}
N 80 200 260 200 {lab=fb}
C {lab_wire.sym} 30 220 0 0 {name=l31 lab=cs1}
N 30 220 100 220 {lab=cs1}
C {lab_wire.sym} 220 240 0 0 {name=l32 lab=n1}
N 220 240 600 240 {lab=n1}
C {lab_wire.sym} 420 260 0 0 {name=l33 lab=n2a}
N 420 260 940 260 {lab=n2a}
C {iopin.sym} 1380 280 0 0 {name=p5 lab=out}
N 440 280 1380 280 {lab=out}
C {lab_wire.sym} 460 300 0 0 {name=l34 lab=n2b}
N 460 300 910 300 {lab=n2b}
C {lab_wire.sym} 880 320 0 0 {name=l35 lab=gn}
N 880 320 1260 320 {lab=gn}
C {lab_wire.sym} 920 340 0 0 {name=l36 lab=gp}
N 920 340 1240 340 {lab=gp}
C {lab_wire.sym} 730 360 0 0 {name=l37 lab=isp}
N 730 360 1280 360 {lab=isp}
C {lab_wire.sym} 470 380 0 0 {name=l38 lab=vsn}
N 470 380 1300 380 {lab=vsn}
C {lab_wire.sym} 50 400 0 0 {name=l39 lab=cs5}
N 50 400 650 400 {lab=cs5}
C {lab_wire.sym} 250 420 0 0 {name=l40 lab=vref}
N 250 420 710 420 {lab=vref}
C {lab_wire.sym} 450 440 0 0 {name=l41 lab=vsp}
N 450 440 630 440 {lab=vsp}
C {lab_wire.sym} 610 460 0 0 {name=l42 lab=ds}
N 610 460 850 460 {lab=ds}
C {lab_wire.sym} 690 480 0 0 {name=l43 lab=dr}
N 690 480 870 480 {lab=dr}
C {iopin.sym} -160 -100 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 -120 0 1 {name=p2 lab=vss}
C {iopin.sym} -160 -140 0 1 {name=p6 lab=ibias}
C {iopin.sym} -160 -160 0 1 {name=p7 lab=trim0}
C {iopin.sym} -160 -180 0 1 {name=p8 lab=trim1}
C {iopin.sym} -160 -200 0 1 {name=p9 lab=trim2}
