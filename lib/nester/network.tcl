# ---------------------------------------------------------------------------
# network.tcl    small-signal HNMC network of the four stages
# ---------------------------------------------------------------------------

namespace eval nester::network {
    variable keys {
        gm40 go1 c1
        gm240 gm250 go2a go2b c2a c2b
        gm300 gm310 go3p go3n cgp cgn
        gm400 gm410 go4 cout
        cm1a cm1b cm2a cm2b cm3
        rl cl
    }
    # The folded stage 1, when a stage gives it: the folding nodes fa and fb
    # at the cascodes' sources, and the mirror's diode node dm
    variable folding {gm130 gm150 gm160 gm180 cfa cfb cdm}
    variable figures {gain_db ugf_hz phase_margin_deg gain_margin_db}
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# Every stage is an inverting transconductor into its output conductance and
# node capacitance, so the four stages give a non-inverting gain and the open
# loop gain equals the loop gain of the unity-gain follower. A stage that
# holds the keys of the folded stage 1 gets its two paths: half of gm40
# through the folding node fa and the cascode M130 into n1, the other half
# through fb, the cascode M150 and the mirror M160 to M180. The cascodes
# take the current at their sources by their gm, the diode by its gm. A
# node capacitance may be zero, every other key must be positive.
proc nester::network::deck {name stage} {
    variable keys
    variable folding
    set need $keys
    if {[dict exists $stage gm130]} { lappend need {*}$folding }
    foreach key $need {
        if {![dict exists $stage $key]} { error "network $name: no $key" }
        set value [dict get $stage $key]
        set node [expr {[string match c* $key] && $key ni {cm1a cm1b cm2a cm2b cm3 cl}}]
        if {![nester::util::is_number $value] || $value < 0 || (!$node && $value == 0)} {
            set what [expr {$node ? "a number of zero or more" : "a positive number"}]
            error "network $name: $key '$value' is not $what"
        }
    }
    dict with stage {}
    if {[dict exists $stage gm130]} {
        set half [expr {$gm40 / 2.0}]
        set first [list \
            "gina   fa   0    inp 0  $half" \
            "cfa    fa   0    $cfa" \
            "g130   fa   n1   fa  0  $gm130" \
            "ginb   fb   0    inp 0  -$half" \
            "cfb    fb   0    $cfb" \
            "g150   fb   dm   fb  0  $gm150" \
            "r160   dm   0    [expr {1.0 / $gm160}]" \
            "cdm    dm   0    $cdm" \
            "g180   n1   0    dm  0  $gm180"]
    } else {
        set first [list "g40    n1   0    inp 0  $gm40"]
    }
    set lines [list "* small-signal HNMC network $name" \
        "vin    inp  0    dc 0 ac 1" \
        {*}$first \
        "r1     n1   0    [expr {1.0 / $go1}]" \
        "c1     n1   0    $c1" \
        "g240   n2a  0    n1  0  $gm240" \
        "r2a    n2a  0    [expr {1.0 / $go2a}]" \
        "c2a    n2a  0    $c2a" \
        "g250   n2b  0    n1  0  $gm250" \
        "r2b    n2b  0    [expr {1.0 / $go2b}]" \
        "c2b    n2b  0    $c2b" \
        "g300   gp   0    n2a 0  $gm300" \
        "r3p    gp   0    [expr {1.0 / $go3p}]" \
        "c3p    gp   0    $cgp" \
        "g310   gn   0    n2b 0  $gm310" \
        "r3n    gn   0    [expr {1.0 / $go3n}]" \
        "c3n    gn   0    $cgn" \
        "g400   out  0    gp  0  $gm400" \
        "g410   out  0    gn  0  $gm410" \
        "r4     out  0    [expr {1.0 / $go4}]" \
        "c4     out  0    $cout" \
        "rl     out  0    $rl" \
        "cl     out  0    $cl" \
        "cm1a   out  gp   $cm1a" \
        "cm1b   out  gn   $cm1b" \
        "cm2a   n2a  n1   $cm2a" \
        "cm2b   n2b  n1   $cm2b" \
        "cm3    out  n1   $cm3" \
        .control \
        {*}[loop_measures] \
        "meas ac f180 when phase=-180 fall=1" \
        "meas ac mag180 find mag when phase=-180 fall=1" \
        "let gain_margin_db = -mag180" \
        "print phase_margin_deg gain_margin_db" \
        .endc .end]
    return [join $lines \n]\n
}

# The open-loop sweep of a small-signal network, read for its gain, unity
# crossing and phase margin
proc nester::network::loop_measures {} {
    return [list \
        "ac dec 40 0.01 1e10" \
        "let mag = vdb(out)" \
        "let phase = 180 / pi * cph(v(out))" \
        "meas ac gain_db find mag at=0.01" \
        "meas ac ugf_hz when mag=0 fall=1" \
        "meas ac phase_ugf find phase when mag=0 fall=1" \
        "let phase_margin_deg = 180 + phase_ugf"]
}

# ---------------------------------------------------------------------------
# Evaluation
# ---------------------------------------------------------------------------

# CASES is a dict {NAME STAGE}. Returns {NAME {gain_db .. gain_margin_db ..}}.
proc nester::network::evaluate {cases} {
    variable figures
    set jobs {}
    dict for {name stage} $cases {
        lappend jobs [list network-$name [deck $name $stage] [list -expect $figures]]
    }
    set results [nester::spice::run_many $jobs]
    set out {}
    dict for {name stage} $cases {
        set run [dict get $results network-$name]
        foreach figure $figures {
            dict set out $name $figure [dict get $run $figure]
        }
    }
    return $out
}

# The stage-2 voltage amplifier seen from out, read as the pole bench reads
# it: out is forced, the corner of v(n1)/v(out) lies 3 dB below its plateau
# at the top of the sweep, and the mid-band gain is the mean of v(n2a) and
# v(n2b) over v(out) a decade below that corner. The sizer predicts the
# pole and the mid-band gain from it, with the node capacitance of the
# netlist it is compared with: the wiring on n2a and n2b takes current from
# the feedback of Cm2a and Cm2b and lowers the pole.
proc nester::network::pole_deck {name stage estimate} {
    set text [deck $name $stage]
    set lines [split [string trim $text] \n]
    set body [lrange $lines 0 [lsearch -exact $lines .control]-1]
    set body [lmap line $body {
        if {[string match "vin *" $line]} {
            string cat "vin    inp  0    dc 0"
        } else {
            set line
        }
    }]
    lappend body "vout   out  0    dc 0 ac 1" \
        .control \
        "ac dec 50 [expr {$estimate / 100.0}] [expr {100.0 * $estimate}]" \
        "let h1 = db(v(n1)/v(out))" \
        "let h2 = db((v(n2a) + v(n2b))/2/v(out))" \
        "let top = length(h1) - 1" \
        "let corner_db = h1\[top\] - 10*log10(2)" \
        "meas ac pole_hz when h1=\$&corner_db rise=last" \
        "let midband_hz = pole_hz/10" \
        "meas ac midband_db find h2 at=\$&midband_hz" \
        .endc .end
    return [join $body \n]\n
}

# CASES is a dict {NAME STAGE}. Returns {NAME {pole_hz .. midband_db ..}}.
proc nester::network::poles {cases} {
    set jobs {}
    dict for {name stage} $cases {
        set gm30 [expr {[dict get $stage gm240] + [dict get $stage gm250]}]
        set estimate [expr {$gm30 / (2 * acos(-1) * [dict get $stage cm3])}]
        lappend jobs [list pole-$name [pole_deck $name $stage $estimate] {-expect {pole_hz midband_db}}]
    }
    set results [nester::spice::run_many $jobs]
    set out {}
    dict for {name stage} $cases {
        foreach figure {pole_hz midband_db} {
            dict set out $name $figure [dict get $results pole-$name $figure]
        }
    }
    return $out
}
