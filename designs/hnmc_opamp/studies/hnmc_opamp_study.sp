* hnmc_opamp_study.sp    hand-sized four-stage HNMC op-amp
* ---------------------------------------------------------------------------
* Hand sizing of the amplifier of "A Programmable 1.5 V CMOS Class-AB
* Operational Amplifier with Hybrid Nested Miller Compensation" (Sections II.A
* and III) on sg13_lv devices. The sizing reasons are in the study notes.
* ---------------------------------------------------------------------------
.subckt hnmc_opamp vdd vss inp inn out ibias trim0 trim1 trim2
* bias
xm3    ibias ibias vss   vss sg13_lv_nmos w=8u   l=2u ng=4
xm4    pbt   ibias vss   vss sg13_lv_nmos w=4u   l=2u ng=2
xm5    pbt   pbt   vdd   vdd sg13_lv_pmos w=50u  l=2u ng=10
xm6    pb    ibias vss   vss sg13_lv_nmos w=8u   l=2u ng=4
xm7    pb    pb    vdd   vdd sg13_lv_pmos w=10u  l=2u ng=2
xm8    vcn   pb    vdd   vdd sg13_lv_pmos w=2.5u l=2u ng=1
xm9    vcn   vcn   vss   vss sg13_lv_nmos w=0.5u l=4u ng=1

* stage 1
* The pair runs near 2.5e-8 A/um, which keeps its source-gate voltage at
* about 0.40 V at ss_cold and leaves the tail about 0.1 V.
xm100  cs1   pbt   vdd   vdd sg13_lv_pmos w=60u  l=2u ng=12
xm110  fa    inp   cs1   cs1 sg13_lv_pmos w=80u  l=0.5u ng=16
xm120  fb    inn   cs1   cs1 sg13_lv_pmos w=80u  l=0.5u ng=16
xm170  fa    ibias vss   vss sg13_lv_nmos w=8u   l=2u ng=4
xm190  fb    ibias vss   vss sg13_lv_nmos w=8u   l=2u ng=4
xm130  n1    vcn   fa    vss sg13_lv_nmos w=6u   l=1u ng=2
xm150  dm    vcn   fb    vss sg13_lv_nmos w=6u   l=1u ng=2
xm160  dm    dm    vdd   vdd sg13_lv_pmos w=10u  l=2u ng=2
xm180  n1    dm    vdd   vdd sg13_lv_pmos w=10u  l=2u ng=2

* stage 2
xm240  n2a   n1    vss   vss sg13_lv_nmos w=8u   l=1u ng=2
xm250  n2b   n1    vss   vss sg13_lv_nmos w=8u   l=1u ng=2
xm260  n2a   pb    vdd   vdd sg13_lv_pmos w=60u  l=2u ng=12
xm270  n2b   pb    vdd   vdd sg13_lv_pmos w=60u  l=2u ng=12

* stage 3
xm300  gp    n2a   vss   vss sg13_lv_nmos w=2u   l=2u ng=1
xm320  gp    pb    vdd   vdd sg13_lv_pmos w=2u   l=2u ng=1
xm310  gn    n2b   vdd   vdd sg13_lv_pmos w=4u   l=2u ng=1
xm330  gn    ibias vss   vss sg13_lv_nmos w=12u  l=2u ng=6

* stage 4
xm400  out   gp    vdd   vdd sg13_lv_pmos w=28u  l=0.3u ng=8
xm410  out   gn    vss   vss sg13_lv_nmos w=7u   l=0.3u ng=4

* compensation
xcm3   out   n1    cap_cmim w=40.8u l=40.8u
xcm2a  n2a   n1    cap_cmim w=20.4u l=20.4u
xcm2b  n2b   n1    cap_cmim w=20.4u l=20.4u
xcm1a  out   gp    cap_cmim w=25.8u l=25.8u
xcm1b  out   gn    cap_cmim w=25.8u l=25.8u

* class-AB sense
xm560  isp   gp    vdd   vdd sg13_lv_pmos w=7u    l=0.3u ng=2
xm570  isp   isp   vss   vss sg13_lv_nmos w=8u    l=1u ng=2
xm580  vsp   isp   vss   vss sg13_lv_nmos w=4u    l=1u ng=1
xm590  vsn   gn    vss   vss sg13_lv_nmos w=1.75u l=0.3u ng=1
xr560  vdd   rp    vss rppd w=1u l=65u b=0
xr561  rp    vsp   vss rppd w=1u l=65u b=0
xr590  vdd   vsn   vss rppd w=1u l=65u b=0

* minimum selector
* M500 and M501 together match M510 plus M520, so both sense voltages equal
* vref at idle.
xm510  ds    vsp   cs5   vss sg13_lv_nmos w=1u   l=1u ng=1
xm520  ds    vsn   cs5   vss sg13_lv_nmos w=1u   l=1u ng=1
xm500  dr    vref  cs5   vss sg13_lv_nmos w=1u   l=1u ng=1
xm501  dr    vref  cs5   vss sg13_lv_nmos w=1u   l=1u ng=1
xm530  cs5   ibias vss   vss sg13_lv_nmos w=10u  l=2u ng=5
xm503  ds    ds    vdd   vdd sg13_lv_pmos w=10u  l=0.3u ng=4
xm513  dr    dr    vdd   vdd sg13_lv_pmos w=10u  l=0.3u ng=4

* class-AB correction
xm504  n2a   ds    vdd   vdd sg13_lv_pmos w=10u  l=0.3u ng=4
xm514  n2b   dr    vdd   vdd sg13_lv_pmos w=10u  l=0.3u ng=4
xm502  gn    ds    vdd   vdd sg13_lv_pmos w=20u l=0.3u ng=8
xm512  gp    dr    vdd   vdd sg13_lv_pmos w=15u  l=0.3u ng=6

* trim reference
* Legs of 5, 1, 2 and 4 units of 1.2 um. Code 3 gives 8 units.
xr500  vdd   rr    vss rppd w=1u l=65u b=0
xr501  rr    vref  vss rppd w=1u l=65u b=0
xm600  vref  ibias vss   vss sg13_lv_nmos w=6u   l=2u ng=5
xm611  vref  trim0 t1    vss sg13_lv_nmos w=2u   l=0.13u ng=1
xm601  t1    ibias vss   vss sg13_lv_nmos w=1.2u l=2u ng=1
xm612  vref  trim1 t2    vss sg13_lv_nmos w=2u   l=0.13u ng=1
xm602  t2    ibias vss   vss sg13_lv_nmos w=2.4u l=2u ng=2
xm613  vref  trim2 t3    vss sg13_lv_nmos w=2u   l=0.13u ng=1
xm603  t3    ibias vss   vss sg13_lv_nmos w=4.8u l=2u ng=4

.ends hnmc_opamp
