# ---------------------------------------------------------------------------
# benches.test    testbench writer on ideal stand-in amplifiers
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require nester
source [file join $root lib nester benches.tcl]

set out [file join $root build test-benches]
file delete -force $out

set settings {
    load_r      10e3
    load_c      10e-12
    ibias       5e-6
    trim        5
    n1          n1
    n2          n2a
    ugf         1e6
    pole        50e6
}

set figures {
    openloop {gain_db ugf_hz}
    loop     {phase_margin_deg crossover_hz gain_margin_db}
    supply   {idd_ua}
    swing    {low_v high_v}
    pole     {pole_hz midband_db}
    settle   {t_settle_ns}
    offset   {vos_mv}
    psrr     {vdd_db vss_db}
    cmrr     {cmrr_db}
}

# ---------------------------------------------------------------------------
# Netlist and run
# ---------------------------------------------------------------------------

# The stand-in's symbol is copied under the cell's name next to the bench.
proc write_bench {case cell bench changes} {
    global out settings
    set dir [file join $out $case]
    file delete -force $dir
    file mkdir $dir [file join $dir home .xschem]
    file copy [file join $::root tests cases bench_standin.sym] [file join $dir $cell.sym]
    set texts [nester::benches::texts $cell [dict merge $settings $changes]]
    nester::util::write_file [file join $dir tb_$bench.sch] [dict get $texts tb_$bench.sch]
    return $dir
}

proc netlist {dir bench} {
    set rc $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
    set saved [pwd]
    cd $dir
    try {
        exec env HOME=[file join $dir home] PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $rc \
            --tcl {set top_is_subckt 0; set undo_type memory} \
            -o $dir -N tb_$bench.spice tb_$bench.sch 2>@1
    } finally {
        cd $saved
    }
    return [nester::util::read_file [file join $dir tb_$bench.spice]]
}

proc kit_models {} {
    return ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
}

# As sign-off does, the deck's own empty copy of the cell is dropped, and the
# stand-in netlists, the supply parameter and the kit models are added.
proc deck {netlist cell standins} {
    set lines {}
    set inside 0
    foreach line [split $netlist \n] {
        if {[regexp "^\\.subckt $cell " $line]} { set inside 1 }
        if {!$inside} { lappend lines $line }
        if {$inside && [regexp {^\.ends} $line]} { set inside 0 }
    }
    set header [list ".param vdd=1.2" [kit_models]]
    foreach standin $standins {
        lappend header ".include [file join $::root tests cases $standin.sp]"
    }
    return [join [linsert $lines 1 {*}$header] \n]\n
}

# Runs one bench on one stand-in and returns its figures
proc bench {case cell standin bench {changes {}}} {
    global figures
    set dir [write_bench $case $cell $bench $changes]
    set text [deck [netlist $dir $bench] $cell $standin]
    return [nester::spice::run bench_$case $text -expect [dict get $figures $bench]]
}

proc log_text {case} {
    set dir [file join $::root build runs bench_$case]
    set text [nester::util::read_file [file join $dir run.log]]
    return "$text\n[nester::util::read_file [file join $dir console.log]]"
}

proc count {case name} {
    return [regexp -all -line "^\\s*$name\\s*=" [log_text $case]]
}

proc within {value target tolerance} {
    return [expr {abs($value - $target) <= $tolerance}]
}

proc relative {value target} {
    return [expr {abs($value / $target - 1)}]
}

# ---------------------------------------------------------------------------
# Hand calculations
# ---------------------------------------------------------------------------

set pi [expr {acos(-1)}]

# Loop gain of bench_poles in unity-gain feedback: gain 1e4, poles at 100 Hz,
# F2 and F3, ROUT into the 10 kOhm and 10 pF load in parallel with RIN.
# Returns magnitude and unwrapped phase in degrees.
proc poles_loop {f f2 f3 rout rin} {
    global pi
    set w [expr {2 * $pi * $f}]
    set gload [expr {1 / 10e3 + 1 / $rin}]
    set re [expr {1 + $rout * $gload}]
    set im [expr {$w * $rout * 10e-12}]
    set magnitude [expr {1e4 / (hypot(1, $f / 100) * hypot(1, $f / $f2) * hypot(1, $f / $f3) \
        * hypot($re, $im))}]
    set phase [expr {-(atan($f / 100) + atan($f / $f2) + atan($f / $f3) + atan2($im, $re))}]
    return [list $magnitude [expr {$phase * 180 / $pi}]]
}

# Bisection in log frequency for where COMMAND's value crosses TARGET falling
proc falling {command target} {
    set low 1.0
    set high 1e10
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$command $middle] > $target} { set low $middle } else { set high $middle }
    }
    return $middle
}

proc loop_hand {f2 f3 {rout 10} {rin 1e15}} {
    set arguments [list $f2 $f3 $rout $rin]
    set crossover [falling [list magnitude_at $arguments] 1]
    set phase [lindex [poles_loop $crossover {*}$arguments] 1]
    set f180 [falling [list phase_at $arguments] -180]
    set gain [lindex [poles_loop $f180 {*}$arguments] 0]
    return [list [expr {180 + $phase}] $crossover [expr {-20 * log10($gain)}]]
}

proc magnitude_at {arguments f} { lindex [poles_loop $f {*}$arguments] 0 }
proc phase_at {arguments f} { lindex [poles_loop $f {*}$arguments] 1 }

# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------

test benches-names {} -body {
    lsort [dict keys [nester::benches::texts hnmc_opamp $settings]]
} -result {tb_cmrr.sch tb_loop.sch tb_offset.sch tb_openloop.sch tb_pole.sch tb_psrr.sch\
    tb_settle.sch tb_supply.sch tb_swing.sch}

test benches-banner {} -body {
    set texts [nester::benches::texts hnmc_opamp $settings]
    lmap name [lsort [dict keys $texts]] {
        regexp -line "^\\* [file rootname $name]    written by laz-nester schematic" \
            [dict get $texts $name]
    }
} -result {1 1 1 1 1 1 1 1 1}

test benches-place-cell-symbol {} -body {
    set text [dict get [nester::benches::texts hnmc_opamp $settings] tb_loop.sch]
    regexp -all -line {^C \{hnmc_opamp\.sym\} .*\{name=x1\}$} $text
} -result 1

test benches-standin-symbol-matches-writer {} -body {
    set pins {vdd vss inp inn out ibias trim0 trim1 trim2}
    set written [nester::xschem::symbol_text bench_standin [dict create ports $pins]]
    set standin [nester::util::read_file tests/cases/bench_standin.sym]
    expr {[regexp -all -inline -line {^B 5 .*$} $written] eq
        [regexp -all -inline -line {^B 5 .*$} $standin]}
} -result 1

test benches-dut-pin-order {} -body {
    set dir [write_bench order bench_onepole openloop {}]
    regexp -inline -line {^x1 .*$} [netlist $dir openloop]
} -result {{x1 vdd 0 inp inn out ibias trim0 trim1 trim2 bench_onepole}}

test benches-trim-levels {} -body {
    set dir [write_bench levels bench_onepole supply {trim 6}]
    regexp -all -inline -line {^Vtrim\d .*$} [netlist $dir supply]
} -result {{Vtrim0 trim0 0 0} {Vtrim1 trim1 0 {vdd}} {Vtrim2 trim2 0 {vdd}}}

test benches-missing-setting {} -body {
    nester::benches::texts hnmc_opamp [dict remove $settings pole]
} -returnCodes error -result {bench settings lack pole}

test benches-bad-trim {} -body {
    nester::benches::texts hnmc_opamp [dict merge $settings {trim 8}]
} -returnCodes error -match glob -result {*trim must be a code from 0 to 7*}

test benches-bad-number {} -body {
    nester::benches::texts hnmc_opamp [dict merge $settings {load_r 10k}]
} -returnCodes error -match glob -result {*load_r must be a positive number*}

test benches-bad-reject-frequency {} -body {
    nester::benches::texts hnmc_opamp [dict merge $settings {reject_hz 1k}]
} -returnCodes error -match glob -result {*reject_hz must be a positive number*}

test benches-bad-net {} -body {
    nester::benches::texts hnmc_opamp [dict merge $settings {n1 {n1 n2}}]
} -returnCodes error -match glob -result {*n1 is not a net name*}

test benches-garbled-settings {} -body {
    nester::benches::texts hnmc_opamp "load_r \{"
} -returnCodes error -result {bench settings are not a dict}

# ---------------------------------------------------------------------------
# openloop, supply and swing
# ---------------------------------------------------------------------------
# bench_onepole: gain 1e4 with its pole at 159.15 Hz, so 80 dB at 1 Hz and a
# unity-gain frequency of 159.15 Hz times the gain.

test benches-openloop-onepole {} -body {
    set run [bench openloop bench_onepole bench_onepole openloop]
    set pole [expr {1 / (2 * $pi * 100e6 * 10e-12)}]
    set gain [expr {80 - 10 * log10(1 + (1 / $pole) ** 2)}]
    set ugf [expr {$pole * sqrt(1e8 - 1)}]
    list [within [dict get $run gain_db] $gain 1] [expr {[relative [dict get $run ugf_hz] $ugf] < 0.05}]
} -result {1 1}

test benches-openloop-no-crossing-fails {} -body {
    bench lowgain bench_lowgain bench_onepole openloop
} -returnCodes error -match glob -result {*ugf_hz missing from output*}

test benches-openloop-no-crossing-prints-nothing {} -body {
    catch {bench lowgain bench_lowgain bench_onepole openloop}
    list [count lowgain ugf_hz] [count lowgain gain_db]
} -result {0 1}

# 100 uA of the stand-in, 5 uA of ibias and 1 uA in each of the two trim
# pins at 1 of code 5
test benches-supply {} -body {
    set run [bench supply bench_onepole bench_onepole supply]
    within [dict get $run idd_ua] 107 0.2
} -result 1

test benches-swing {} -body {
    set run [bench swing bench_onepole bench_onepole swing]
    list [within [dict get $run low_v] 0.10 0.001] [within [dict get $run high_v] 0.15 0.001]
} -result {1 1}

# ---------------------------------------------------------------------------
# loop
# ---------------------------------------------------------------------------

test benches-loop-stable {} -body {
    set run [bench stable bench_stable bench_poles loop]
    lassign [loop_hand 2e6 20e6] margin crossover gain
    list [within [dict get $run phase_margin_deg] $margin 1] \
        [expr {[relative [dict get $run crossover_hz] $crossover] < 0.02}] \
        [within [dict get $run gain_margin_db] $gain 0.5]
} -result {1 1 1}

test benches-loop-past-180-is-negative {} -body {
    set run [bench unstable bench_unstable bench_poles loop]
    lassign [loop_hand 250e3 250e3] margin crossover gain
    list [expr {[dict get $run phase_margin_deg] < 0}] \
        [within [dict get $run phase_margin_deg] $margin 1] \
        [expr {[dict get $run gain_margin_db] < 0}]
} -result {1 1 1}

# Loads on both sides of the probe, which neither injection alone measures
test benches-loop-loaded {} -body {
    set run [bench loaded bench_loaded bench_poles loop]
    lassign [loop_hand 2e6 20e6 1e3 2e3] margin crossover gain
    list [within [dict get $run phase_margin_deg] $margin 1] \
        [expr {[relative [dict get $run crossover_hz] $crossover] < 0.02}]
} -result {1 1}

# The HNMC stand-in's loop broken at inn in a separate deck
test benches-loop-hnmc-against-broken-loop {} -body {
    set run [bench hnmc_loop bench_hnmc bench_hnmc loop {ugf 3.5e6}]
    set lines [split [nester::util::read_file tests/cases/bench_hnmc_direct.sp] \n]
    set direct [linsert $lines 1 ".include [file join $root tests cases bench_hnmc.sp]"]
    set broken [nester::spice::run bench_hnmc_direct [join $direct \n]\n \
        -expect {direct_margin_deg direct_crossover_hz}]
    list [within [dict get $run phase_margin_deg] [dict get $broken direct_margin_deg] 1] \
        [expr {[relative [dict get $run crossover_hz] [dict get $broken direct_crossover_hz]] < 0.02}]
} -result {1 1}

# ---------------------------------------------------------------------------
# pole
# ---------------------------------------------------------------------------
# bench_hnmc: gm30 0.9 mS, Cm3 2.5 pF, Cm2 1.25 pF

test benches-pole {} -body {
    set run [bench pole bench_hnmc bench_hnmc pole {pole 57e6}]
    set pole [expr {0.9e-3 / (2 * $pi * 2.5e-12)}]
    list [expr {[relative [dict get $run pole_hz] $pole] < 0.10}] \
        [within [dict get $run midband_db] [expr {20 * log10(2.5 / 1.25)}] 1]
} -result {1 1}

test benches-pole-gm30-halved {} -body {
    set full [bench pole bench_hnmc bench_hnmc pole {pole 57e6}]
    set half [bench pole_slow bench_hnmc_slow bench_hnmc pole {pole 57e6 n1 x0.n1 n2 x0.n2a}]
    set pole [expr {0.45e-3 / (2 * $pi * 2.5e-12)}]
    set ratio [expr {[dict get $half pole_hz] / [dict get $full pole_hz]}]
    list [expr {[relative [dict get $half pole_hz] $pole] < 0.10}] [expr {$ratio > 0.45 && $ratio < 0.55}]
} -result {1 1}

# mid is the stand-in's AC ground, so the mean of n2a and mid is half of
# n2a, 6.02 dB down
test benches-pole-mean-of-two-nets {} -body {
    set one [bench pole bench_hnmc bench_hnmc pole {pole 57e6}]
    set two [bench pole_mean bench_hnmc bench_hnmc pole {pole 57e6 n2 {n2a mid}}]
    within [expr {[dict get $one midband_db] - [dict get $two midband_db]}] [expr {20 * log10(2)}] 0.01
} -result 1

test benches-pole-missing-net-fails {} -body {
    bench pole_net bench_hnmc bench_hnmc pole {pole 57e6 n1 n9}
} -returnCodes error -match glob -result {*pole_hz missing from output*}

# ---------------------------------------------------------------------------
# settle
# ---------------------------------------------------------------------------
# With ugf 1e6 each edge has a window of 20 us in steps of 10 ns, and the
# input edge takes 1 ns. The follower of bench_onepole has one pole at
# tau = R1 C1 / (1 + gm R1), and its output step is 0.1 V times A / (1 + A).
# An input ramp of T delays the exponential by tau ln(tau (exp(T/tau) - 1) / T),
# about T/2.

proc onepole_settle {} {
    set gain 1e4
    set tau [expr {100e6 * 10e-12 / (1 + $gain)}]
    set ramp 1e-9
    set step [expr {0.1 * $gain / (1 + $gain)}]
    set delay [expr {log($tau * (exp($ramp / $tau) - 1) / $ramp)}]
    return [expr {1e9 * $tau * (log($step / 1e-3) + $delay)}]
}

test benches-settle-onepole {} -body {
    set run [bench settle bench_onepole bench_onepole settle]
    expr {[relative [dict get $run t_settle_ns] [onepole_settle]] < 0.01}
} -result 1

# bench_slowfall slews at 1 uA into 10 pF, 0.1 mV/ns, from 0.1 ns into the
# edge until the error is down to 1 uA / gm = 10 mV, so 90 mV takes 900 ns.
# The exponential from 10 mV to 1 mV takes tau ln 10. The rising edge is
# that of the one-pole follower, 461 ns, and the worse edge is reported.
proc slew_settle {} {
    set tau [expr {10e-12 / (100e-6 + 1 / 100e6)}]
    return [expr {0.1 + 900 + 1e9 * $tau * log(10)}]
}

test benches-settle-slow-fall {} -body {
    set run [bench settle_fall bench_slowfall bench_follower settle]
    expr {[relative [dict get $run t_settle_ns] [slew_settle]] < 0.01}
} -result 1

test benches-settle-slow-rise {} -body {
    set run [bench settle_rise bench_slowrise bench_follower settle]
    expr {[relative [dict get $run t_settle_ns] [slew_settle]] < 0.01}
} -result 1

# With ugf 1e8 the window is 200 ns, two time constants of the one-pole
# follower, so the output is still moving at its end.
test benches-settle-unsettled-fails {} -body {
    bench settle_short bench_onepole bench_onepole settle {ugf 1e8}
} -returnCodes error -match glob -result {*t_settle_ns missing from output*}

test benches-settle-unsettled-says-why {} -body {
    catch {bench settle_short bench_onepole bench_onepole settle {ugf 1e8}}
    list [count settle_short t_settle_ns] \
        [regexp {error: settle: the output is not settled} [log_text settle_short]]
} -result {0 1}

# ---------------------------------------------------------------------------
# offset
# ---------------------------------------------------------------------------
# bench_offset adds 2.5 mV to its input difference, so the follower sits
# 2.5 mV times A / (1 + A) above its input.

test benches-offset {} -body {
    set run [bench offset bench_offset bench_follower offset]
    within [dict get $run vos_mv] [expr {2.5 * 1e4 / (1 + 1e4)}] 0.001
} -result 1

# ---------------------------------------------------------------------------
# psrr and cmrr
# ---------------------------------------------------------------------------
# The one-pole gain A = 1e4 / (1 + j f / 159.15 Hz) at the rejection
# frequency. A ripple that enters with the input is followed by A / (1 + A),
# and one that enters at the output stage is divided by 1 + A.

proc onepole_gain {f} {
    global pi
    set pole [expr {1 / (2 * $pi * 100e6 * 10e-12)}]
    set x [expr {$f / $pole}]
    set denominator [expr {1 + $x * $x}]
    return [list [expr {1e4 / $denominator}] [expr {-1e4 * $x / $denominator}]]
}

proc followed_db {k f} {
    lassign [onepole_gain $f] re im
    return [expr {-20 * log10($k * hypot($re, $im) / hypot(1 + $re, $im))}]
}

proc divided_db {k f} {
    lassign [onepole_gain $f] re im
    return [expr {-20 * log10($k / hypot(1 + $re, $im))}]
}

# bench_supplied takes 1e-3 of vdd and 1e-4 of vss into its input difference
test benches-psrr-input-referred {} -body {
    set run [bench psrr_supplied bench_supplied bench_follower psrr]
    list [within [dict get $run vdd_db] [followed_db 1e-3 1e3] 0.05] \
        [within [dict get $run vss_db] [followed_db 1e-4 1e3] 0.05]
} -result {1 1}

# bench_onepole's output stage sits at half of vdd plus vss, a ripple of
# 0.5 divided by the loop gain
test benches-psrr-through-loop {} -body {
    set run [bench psrr_onepole bench_onepole bench_onepole psrr]
    list [within [dict get $run vdd_db] [divided_db 0.5 1e3] 0.05] \
        [within [dict get $run vss_db] [divided_db 0.5 1e3] 0.05]
} -result {1 1}

test benches-psrr-frequency-setting {} -body {
    set run [bench psrr_10k bench_onepole bench_onepole psrr {reject_hz 10e3}]
    within [dict get $run vdd_db] [divided_db 0.5 10e3] 0.05
} -result 1

# bench_common takes 3e-4 of its input common mode into its input difference
test benches-cmrr {} -body {
    set run [bench cmrr bench_common bench_follower cmrr]
    within [dict get $run cmrr_db] [expr {-20 * log10(3e-4)}] 0.05
} -result 1

# bench_onepole's input stage is purely differential, so only rounding is
# left of its common-mode gain. A hold capacitor returned to the quiet
# common mode would read about 6 dB here.
test benches-cmrr-differential-standin {} -body {
    set run [bench cmrr_ideal bench_onepole bench_onepole cmrr]
    expr {[dict get $run cmrr_db] > 200}
} -result 1

# ---------------------------------------------------------------------------
# Failed readings
# ---------------------------------------------------------------------------
# bench_dead holds its output still, so the settling measure finds no edge
# and no ripple or input reaches the output.

test benches-dead-settle-fails {} -body {
    bench dead_settle bench_dead bench_follower settle
} -returnCodes error -match glob -result {*t_settle_ns missing from output*}

test benches-dead-psrr-fails {} -body {
    bench dead_psrr bench_dead bench_follower psrr
} -returnCodes error -match glob -result {*vdd_db missing from output; vss_db missing from output*}

test benches-dead-cmrr-fails {} -body {
    bench dead_cmrr bench_dead bench_follower cmrr
} -returnCodes error -match glob -result {*cmrr_db missing from output*}

test benches-dead-prints-nothing {} -body {
    lmap {case name} {dead_settle t_settle_ns dead_psrr vdd_db dead_psrr vss_db dead_cmrr cmrr_db} {
        count $case $name
    }
} -result {0 0 0 0}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

test benches-each-figure-once {} -body {
    set counts {}
    foreach {case bench} {openloop openloop supply supply swing swing stable loop
            pole pole settle settle offset offset psrr_supplied psrr cmrr cmrr} {
        foreach name [dict get $figures $bench] {
            lappend counts [count $case $name]
        }
    }
    lsort -unique $counts
} -result 1

cleanupTests
