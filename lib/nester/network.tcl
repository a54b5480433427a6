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
    variable figures {gain_db ugf_hz phase_margin_deg gain_margin_db}
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# Every stage is an inverting transconductor into its output conductance and
# node capacitance, so the four stages give a non-inverting gain and the open
# loop gain equals the loop gain of the unity-gain follower.
proc nester::network::deck {name stage} {
    variable keys
    foreach key $keys {
        if {![dict exists $stage $key]} { error "network $name: no $key" }
        set value [dict get $stage $key]
        if {![nester::util::is_number $value] || $value <= 0} {
            error "network $name: $key '$value' is not a positive number"
        }
    }
    dict with stage {}
    set lines [list "* small-signal HNMC network $name" \
        "vin    inp  0    dc 0 ac 1" \
        "g40    n1   0    inp 0  $gm40" \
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
        "ac dec 40 0.01 1e10" \
        "let mag = vdb(out)" \
        "let phase = 180 / pi * cph(v(out))" \
        "meas ac gain_db find mag at=0.01" \
        "meas ac ugf_hz when mag=0 fall=1" \
        "meas ac phase_ugf find phase when mag=0 fall=1" \
        "meas ac f180 when phase=-180 fall=1" \
        "meas ac mag180 find mag when phase=-180 fall=1" \
        "let phase_margin_deg = 180 + phase_ugf" \
        "let gain_margin_db = -mag180" \
        "print phase_margin_deg gain_margin_db" \
        .endc .end]
    return [join $lines \n]\n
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

# The stage-2 voltage amplifier seen from out: v(n1)/v(out) has its corner
# at gm30/Cm3 and v(n2)/v(out) a mid-band gain of Cm3/Cm2.
proc nester::network::pole {stage} {
    set gm30 [expr {[dict get $stage gm240] + [dict get $stage gm250]}]
    set cm2 [expr {[dict get $stage cm2a] + [dict get $stage cm2b]}]
    set cm3 [dict get $stage cm3]
    return [dict create \
        pole_hz    [expr {$gm30 / (2 * acos(-1) * $cm3)}] \
        midband_db [expr {20 * log10($cm3 / $cm2)}]]
}
