* selector_stack.sp    minimum-selector stack at ss_cold, diodes against resistors
* ---------------------------------------------------------------------------
* Run from a folder holding the kit's .spiceinit, with PDK=ihp-sg13g2:
*     ngspice -b selector_stack.sp
* The sense voltage of each stack feeds one side of an NMOS decision pair at
* idle (both sides equal), whose tail is a mirror of 15 uA. The study source
* and resistor are ideal; no block built from it is signed off with them.
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_ss
.option seed=1
.temp -40

vdd vdd 0 1.08

* sense diode sized for matching
xdiode  a1 a1 vdd vdd sg13_lv_pmos w=10u l=2u ng=2 m=1
isense1 a1 0 15u
xpair1a vdd a1 t1 0 sg13_lv_nmos w=10u l=1u ng=2 m=1
xpair1b vdd a1 t1 0 sg13_lv_nmos w=10u l=1u ng=2 m=1
xtail1  t1 bias 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=1

* sense resistor dropping about 0.2 V at idle
rsense  vdd a2 13.3k
isense2 a2 0 15u
xpair2a vdd a2 t2 0 sg13_lv_nmos w=10u l=1u ng=2 m=1
xpair2b vdd a2 t2 0 sg13_lv_nmos w=10u l=1u ng=2 m=1
xtail2  t2 bias 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=1

* tail bias
xbias   bias bias 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=1
ibias   vdd bias 15u

.control
op
let diode_drop = v(vdd) - v(a1)
let diode_tail_v = v(t1)
let diode_tail_ua = @n.xtail1.nsg13_lv_nmos[ids] * 1e6
let resistor_drop = v(vdd) - v(a2)
let resistor_tail_v = v(t2)
let resistor_tail_ua = @n.xtail2.nsg13_lv_nmos[ids] * 1e6
let tail_vdsat = @n.xtail1.nsg13_lv_nmos[vdss]
print diode_drop diode_tail_v diode_tail_ua
print resistor_drop resistor_tail_v resistor_tail_ua tail_vdsat
.endc
.end
