# ---------------------------------------------------------------------------
# miller.tcl    two-stage Miller reference and factor-of-two check
# ---------------------------------------------------------------------------

package require json

namespace eval nester::miller {
    variable pi [expr {acos(-1)}]

    # elements of the small-signal network
    variable network_keys {
        gm1 gds1 gm2 gds2 gds5 cs
        gm3 gds3 cm gm4 gds4 c1
        gm6 gds6 gds7 cout cgd cc rl cl
    }
    variable op_keys {gm gds cgg cgsol cgdol cjd cjs}
    variable network_figures {gain_db ugf_hz phase_margin_deg}

    # devices of the network, by their place in the circuit
    variable roles {inn inp tail diode mirror output load}

    # The output device is resized until its gm lies this close to gm10.
    variable gm_fit        0.01
    variable gm_passes     3

    # factor-of-two check
    variable window        {1.6 2.5}
    variable pm_tolerance  3.0
    variable gm_tolerance  0.05
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc nester::miller::positive {what value} {
    if {![nester::util::is_number $value] || $value <= 0} {
        error "$what '$value' is not a positive number"
    }
    return [expr {double($value)}]
}

proc nester::miller::needs {what value keys} {
    if {[catch {dict size $value}]} { error "$what is not a dict" }
    foreach key $keys {
        if {![dict exists $value $key]} { error "$what has no $key" }
    }
}

# ---------------------------------------------------------------------------
# Reference design
# ---------------------------------------------------------------------------

# gm10, cl and the load of the four-stage design come from its sizing, and
# its phase margin from its simulation at one corner.
proc nester::miller::reference {target} {
    needs "spec reference" $target {design size simulation corner output}
    set design [dict get $target design]
    set path [dict get $target size]
    set sizing [nester::util::read_dict $path]
    if {![dict exists $sizing cells $design devices]} { error "$path has no cell $design" }
    set gm10 0.0
    foreach name [dict get $target output] {
        if {![dict exists $sizing cells $design devices $name gm]} {
            error "$path has no gm of $name in $design"
        }
        set gm10 [expr {$gm10 + [positive "$path: gm of $name" \
            [dict get $sizing cells $design devices $name gm]]}]
    }
    if {![dict exists $sizing dimensioning cl]} { error "$path has no dimensioning cl" }
    set cl [positive "$path: cl" [dict get $sizing dimensioning cl]]
    foreach key {load_r load_c} {
        if {![dict exists $sizing benches $key]} { error "$path has no bench setting $key" }
        set $key [positive "$path: $key" [dict get $sizing benches $key]]
    }

    set simulation [dict get $target simulation]
    set text [nester::util::read_file $simulation]
    if {[catch {json::json2dict $text} report]} {
        error "$simulation is not JSON: $report"
    }
    set corner [dict get $target corner]
    if {![dict exists $report corners $corner loop phase_margin_deg]} {
        error "$simulation has no loop phase_margin_deg at $corner"
    }
    set margin [dict get $report corners $corner loop phase_margin_deg]
    if {![nester::util::is_number $margin]} {
        error "$simulation: phase margin at $corner '$margin' is not a number"
    }
    return [dict create design $design gm10 $gm10 cl $cl load_r $load_r load_c $load_c \
        phase_margin_deg [expr {double($margin)}]]
}

# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

# The sized transistors in unity-gain feedback at idle, as the benches hold
# them. Every device prints its small-signal figures as KEY_NAME in lower case.
proc nester::miller::op_deck {spec devices corner} {
    variable op_keys
    set lines [list "* operating point of [dict get $spec design]" {*}[nester::simulate::header $corner] \
        "vdd    vdd   0     {vdd}" \
        "vcm    inp   0     {vdd/2}" \
        "ibias  vdd   ibias [dict get $spec ibias]" \
        "rl     out   inp   [dict get $spec load_r]"]
    set nets [dict create vss 0 inn out]
    dict for {name device} $devices {
        if {[dict get $device model] ni {sg13_lv_nmos sg13_lv_pmos}} continue
        set terminals [lmap terminal {d g s b} {
            set net [dict get $device $terminal]
            expr {[dict exists $nets $net] ? [dict get $nets $net] : $net}
        }]
        lappend lines "x[string tolower $name] [join $terminals] [dict get $device model]\
            w=[expr {[dict get $device units] * [dict get $device w]}]u l=[dict get $device l]u\
            ng=[dict get $device units]"
    }
    lappend lines .control op
    dict for {name device} $devices {
        if {[dict get $device model] ni {sg13_lv_nmos sg13_lv_pmos}} continue
        set instance "@n.x[string tolower $name].n[dict get $device model]"
        set names {}
        foreach key $op_keys {
            lappend lines "let ${key}_[string tolower $name] = abs(${instance}\[$key\])"
            lappend names ${key}_[string tolower $name]
        }
        lappend lines "print [join $names]"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

proc nester::miller::op {spec devices corner} {
    variable op_keys
    set expect {}
    dict for {name device} $devices {
        if {[dict get $device model] ni {sg13_lv_nmos sg13_lv_pmos}} continue
        foreach key $op_keys { lappend expect ${key}_[string tolower $name] }
    }
    return [nester::spice::run miller-op-[dict get $spec design] [op_deck $spec $devices $corner] \
        -expect $expect]
}

# ---------------------------------------------------------------------------
# Small-signal network
# ---------------------------------------------------------------------------

# inn is AC ground, so the network is open at the input and its gain from
# inp is the loop gain of the unity-gain follower. The gate-drain overlap of
# the output device lies across Cc.
proc nester::miller::network_deck {name stage} {
    variable network_keys
    foreach key $network_keys {
        if {![dict exists $stage $key]} { error "network $name: no $key" }
        positive "network $name: $key" [dict get $stage $key]
    }
    dict with stage {}
    set lines [list "* small-signal Miller network $name" \
        "vin    inp  0    dc 0 ac 1" \
        "g1     s    m    s    0    $gm1" \
        "r1     s    m    [expr {1.0 / $gds1}]" \
        "g2     s    n1   s    inp  $gm2" \
        "r2     s    n1   [expr {1.0 / $gds2}]" \
        "r5     s    0    [expr {1.0 / $gds5}]" \
        "c5     s    0    $cs" \
        "g3     m    0    m    0    $gm3" \
        "r3     m    0    [expr {1.0 / $gds3}]" \
        "c3     m    0    $cm" \
        "g4     n1   0    m    0    $gm4" \
        "r4     n1   0    [expr {1.0 / $gds4}]" \
        "c4     n1   0    $c1" \
        "g6     out  0    n1   0    $gm6" \
        "r6     out  0    [expr {1.0 / ($gds6 + $gds7)}]" \
        "c6     out  0    $cout" \
        "cgd    n1   out  $cgd" \
        "cc     n1   out  $cc" \
        "rl     out  0    $rl" \
        "cl     out  0    $cl" \
        .control \
        {*}[nester::network::loop_measures] \
        "print phase_margin_deg" \
        .endc .end]
    return [join $lines \n]\n
}

proc nester::miller::network {name stage} {
    variable network_figures
    return [nester::spice::run $name [network_deck $name $stage] -expect $network_figures]
}

# One operating-point figure of the device that plays ROLE
proc nester::miller::figure {spec op role key} {
    return [dict get $op ${key}_[string tolower [dict get $spec roles $role]]]
}

# Sum of TERMS {ROLE KEY ...}
proc nester::miller::capacitance {spec op terms} {
    set total 0.0
    foreach {role key} $terms {
        set total [expr {$total + [figure $spec $op $role $key]}]
    }
    return $total
}

# Network elements from the operating point, with each device's intrinsic,
# overlap and junction capacitances on the nodes they load
proc nester::miller::stage {spec op cc} {
    set node [dict get $spec compensation wiring_node]
    set stage [dict create]
    foreach {key role quantity} {
        gm1 inn gm  gds1 inn gds  gm2 inp gm  gds2 inp gds  gds5 tail gds
        gm3 diode gm  gds3 diode gds  gm4 mirror gm  gds4 mirror gds
        gm6 output gm  gds6 output gds  gds7 load gds  cgd output cgdol
    } {
        dict set stage $key [figure $spec $op $role $quantity]
    }
    dict set stage cs [capacitance $spec $op {inn cjs inp cjs tail cjd}]
    dict set stage cm [expr {$node + [capacitance $spec $op {
        diode cgg diode cgsol diode cgdol diode cjd mirror cgg mirror cgsol mirror cgdol inn cjd}]}]
    dict set stage c1 [expr {$node + [capacitance $spec $op {
        output cgg output cgsol inp cjd mirror cjd}]}]
    dict set stage cout [expr {[dict get $spec compensation wiring_out] + [capacitance $spec $op {
        output cjd load cjd load cgdol}]}]
    dict set stage cc $cc
    dict set stage rl [dict get $spec load_r]
    dict set stage cl [dict get $spec load_c]
    return $stage
}

# ---------------------------------------------------------------------------
# Compensation
# ---------------------------------------------------------------------------

# Cc for the target phase margin, by bisection in log Cc. The margin rises
# with Cc, so the ends of the range must hold the target between them. Runs
# are named after NAME.
proc nester::miller::solve {name stage target range steps} {
    lassign $range low high
    positive "Cc range low end" $low
    positive "Cc range high end" $high
    set margins {}
    foreach {end cc} [list low $low high $high] {
        dict set stage cc $cc
        dict set margins $end [dict get [network $name-solve-$end $stage] phase_margin_deg]
    }
    if {[dict get $margins low] > $target || [dict get $margins high] < $target} {
        error "a phase margin of [format %.1f $target] degrees is outside\
            [format %.1f [dict get $margins low]] to [format %.1f [dict get $margins high]]\
            degrees over Cc from $low to $high F"
    }
    for {set step 1} {$step <= $steps} {incr step} {
        set cc [expr {sqrt($low * $high)}]
        dict set stage cc $cc
        set margin [dict get [network $name-solve-$step $stage] phase_margin_deg]
        if {$margin < $target} { set low $cc } else { set high $cc }
    }
    return [expr {sqrt($low * $high)}]
}

# ---------------------------------------------------------------------------
# Sizer
# ---------------------------------------------------------------------------

# Transistors are sized first, and the output device again until its gm
# meets gm10, because a narrow finger's gm/ID differs from the table's.
# The passives follow once Cc is solved.
proc nester::miller::size {spec corners} {
    variable pi
    variable roles
    variable gm_fit
    variable gm_passes
    variable gm_tolerance
    variable network_figures
    needs spec $spec {design load_r load_c ibias reference compensation amplifier roles benches}
    needs "spec compensation" [dict get $spec compensation] {wiring_out wiring_node cc_range steps}
    needs "spec amplifier" [dict get $spec amplifier] {ports devices}
    needs "spec roles" [dict get $spec roles] $roles
    set design [dict get $spec design]
    set reference [reference [dict get $spec reference]]
    foreach key {load_r load_c} {
        if {[dict get $spec $key] != [dict get $reference $key]} {
            error "$key [dict get $spec $key] differs from [dict get $reference $key] of\
                [dict get $reference design]"
        }
    }
    set gm10 [dict get $reference gm10]
    set output [dict get $spec roles output]

    set transistors {}
    set passives {}
    foreach {name entry} [dict get $spec amplifier devices] {
        if {[dict get $entry model] in {rppd cap_cmim}} {
            lappend passives $name $entry
        } else {
            lappend transistors $name $entry
        }
    }

    # Output device at gm10
    set values [dict create ibias [dict get $spec ibias] gm10 $gm10 gm_scale 1.0]
    for {set pass 1} {$pass <= $gm_passes} {incr pass} {
        set devices [nester::amplifier::size_devices $transistors $values $corners]
        set ratio [expr {[dict get $devices $output gm] / $gm10}]
        if {abs($ratio - 1) <= $gm_fit} break
        dict set values gm_scale [expr {[dict get $values gm_scale] / $ratio}]
    }
    if {abs($ratio - 1) > $gm_tolerance} {
        error "$output: gm [nester::size::fmt [dict get $devices $output gm]] S is\
            [format %+.1f [expr {100 * ($ratio - 1)}]] % off gm10 after $gm_passes passes"
    }

    # Miller capacitor at the phase margin of the reference
    set compensation [dict get $spec compensation]
    set target [dict get $reference phase_margin_deg]
    set corner {}
    foreach item $corners {
        if {[dict get $item name] eq "tt"} { set corner $item }
    }
    if {$corner eq ""} { error "no tt corner to size the Miller capacitor at" }
    set op [op $spec $devices $corner]
    set stage [stage $spec $op 1e-12]
    set cc [solve miller-$design $stage $target [dict get $compensation cc_range] \
        [dict get $compensation steps]]
    dict set values cc $cc
    dict for {name device} [nester::amplifier::drawn \
            [nester::amplifier::size_devices $passives $values $corners] {}] {
        dict set devices $name $device
    }
    set capacitance 0.0
    dict for {name device} $devices {
        if {[dict get $device model] eq "cap_cmim"} {
            set capacitance [expr {$capacitance + [dict get $device c]}]
        }
    }

    # Figures of the capacitor as drawn. The bound and the output-stage gain
    # take gm at the operating point.
    dict set stage cc $capacitance
    set figures [network miller-$design $stage]
    set gm6 [dict get $stage gm6]
    set cl [expr {[dict get $spec load_c] + [dict get $compensation wiring_out]}]
    set bound [expr {$gm6 / (2 * $cl)}]
    set ugf [dict get $figures ugf_hz]
    set gain [expr {$gm6 / ([dict get $stage gds6] + [dict get $stage gds7] + 1.0 / [dict get $spec load_r])}]
    set gm1 [dict get $stage gm2]
    set dimensioning [dict create \
        gm10          [dict get $devices $output gm] \
        gm10_target   $gm10 \
        gm10_op       $gm6 \
        gm1           $gm1 \
        cc            $capacitance \
        cl            $cl \
        cl_reference  [dict get $reference cl] \
        output_gain   $gain \
        bound_hz      [expr {$bound / (2 * $pi)}] \
        ugf_hz        $ugf \
        fraction      [expr {2 * $pi * $ugf / $bound}] \
        estimate_hz   [expr {$gm1 / (2 * $pi * $capacitance) * $gain / (1 + $gain)}] \
        pm_target     $target]
    dict for {key value} $dimensioning { dict set dimensioning $key [nester::size::fmt $value] }

    set predicted {}
    foreach key $network_figures {
        dict set predicted tt $key [nester::size::fmt [dict get $figures $key]]
    }
    set benches [dict merge [dict get $spec benches] [dict create \
        pins   [dict get $spec amplifier ports] \
        load_r [dict get $spec load_r] \
        load_c [dict get $spec load_c] \
        ibias  [dict get $spec ibias] \
        ugf    [nester::size::fmt $ugf]]]
    return [dict create \
        design       $design \
        topology     miller \
        reference    [dict get $reference design] \
        cells        [dict create $design [dict create \
            ports [dict get $spec amplifier ports] devices $devices]] \
        dimensioning $dimensioning \
        predicted    $predicted \
        benches      $benches]
}

# ---------------------------------------------------------------------------
# Factor of two
# ---------------------------------------------------------------------------

# The open-loop bench with one more reading: the gain a decade below the
# predicted unity-gain frequency
proc nester::miller::gain_deck {netlist corner frequency} {
    set deck [nester::simulate::at_corner $netlist $corner]
    set lines [split $deck \n]
    set end [lsearch -all -regexp $lines {^\s*\.endc\s*$}]
    if {[llength $end] != 1} { error "open-loop bench has [llength $end] .endc lines, not one" }
    set reading [list "let factor_gain = db(v(out))" \
        "meas ac factor_gain_db find factor_gain at=[format %.6g $frequency]"]
    return [join [linsert $lines [lindex $end 0] {*}$reading] \n]
}

# One design's entry for the check: its sizing and its two bench netlists
proc nester::miller::entry {design size benches} {
    set sizing [nester::util::read_dict $size]
    if {![dict exists $sizing design] || [dict get $sizing design] ne $design} {
        error "$size is not a sizing of $design"
    }
    if {![dict exists $sizing predicted tt ugf_hz]} { error "$size has no predicted ugf_hz at tt" }
    if {![dict exists $sizing dimensioning gm10]} { error "$size has no dimensioning gm10" }
    set entry [dict create design $design \
        topology [expr {[dict exists $sizing topology] ? [dict get $sizing topology] : "hnmc"}] \
        ugf_hz [positive "$size: predicted ugf_hz" [dict get $sizing predicted tt ugf_hz]] \
        gm10 [positive "$size: gm10" [dict get $sizing dimensioning gm10]]]
    foreach key {load_r load_c} {
        if {![dict exists $sizing benches $key]} { error "$size has no bench setting $key" }
        dict set entry $key [positive "$size: $key" [dict get $sizing benches $key]]
    }
    foreach bench {openloop loop} {
        set path [file join $benches tb_$bench.spice]
        set netlist [nester::util::read_file $path]
        if {![regexp -line "^x1 .* $design\\s*\$" $netlist]} { error "$path does not place $design" }
        dict set entry $bench $netlist
    }
    return $entry
}

# Judges two measured entries, the four-stage one first. Each holds design,
# gm10, load_r, load_c, phase_margin_deg and gbw_hz. Returns the ratio of the
# Miller gain-bandwidth to the other, and the reasons it fails.
proc nester::miller::judge {hnmc miller} {
    variable window
    variable pm_tolerance
    variable gm_tolerance
    foreach entry [list $hnmc $miller] {
        needs "factor entry" $entry {design gm10 load_r load_c phase_margin_deg gbw_hz}
        foreach key {gm10 load_r load_c gbw_hz} {
            positive "[dict get $entry design] $key" [dict get $entry $key]
        }
        set margin [dict get $entry phase_margin_deg]
        if {![nester::util::is_number $margin]} {
            error "[dict get $entry design] phase margin '$margin' is not a number"
        }
    }
    set names "[dict get $miller design] / [dict get $hnmc design]"
    set failures {}

    set gm [expr {double([dict get $miller gm10]) / [dict get $hnmc gm10]}]
    if {abs($gm - 1) > $gm_tolerance} {
        lappend failures "gm10 of $names is [format %.3f $gm], not within\
            [expr {100 * $gm_tolerance}] % of 1"
    }
    foreach key {load_r load_c} {
        if {[dict get $miller $key] != [dict get $hnmc $key]} {
            lappend failures "$key differs: [dict get $miller $key] and [dict get $hnmc $key]"
        }
    }
    set difference [expr {double([dict get $miller phase_margin_deg]) - [dict get $hnmc phase_margin_deg]}]
    if {abs($difference) > $pm_tolerance} {
        lappend failures "phase margins differ by [format %+.1f $difference] degrees,\
            more than $pm_tolerance"
    }
    lassign $window low high
    set ratio [expr {double([dict get $miller gbw_hz]) / [dict get $hnmc gbw_hz]}]
    if {$ratio < $low || $ratio > $high} {
        lappend failures "gain-bandwidth ratio $names is [format %.3f $ratio], outside $low to $high"
    }
    return [list $ratio $failures]
}

# Each entry's open-loop and loop benches at CORNER, in one batch of runs.
# The gain-bandwidth is the gain a decade below the predicted unity-gain
# frequency times that frequency.
proc nester::miller::measure {entries corner} {
    set jobs {}
    foreach entry $entries {
        set design [dict get $entry design]
        set frequency [expr {[dict get $entry ugf_hz] / 10}]
        lappend jobs [list factor-$design-openloop-[dict get $corner name] \
            [gain_deck [dict get $entry openloop] $corner $frequency] \
            {-expect {gain_db ugf_hz factor_gain_db}}]
        lappend jobs [list factor-$design-loop-[dict get $corner name] \
            [nester::simulate::at_corner [dict get $entry loop] $corner] \
            {-expect {phase_margin_deg crossover_hz gain_margin_db}}]
    }
    set results [nester::spice::run_many $jobs]

    set measured {}
    foreach entry $entries {
        set design [dict get $entry design]
        set openloop [dict get $results factor-$design-openloop-[dict get $corner name]]
        set loop [dict get $results factor-$design-loop-[dict get $corner name]]
        set frequency [expr {[dict get $entry ugf_hz] / 10}]
        set gain [expr {10 ** ([dict get $openloop factor_gain_db] / 20.0)}]
        lappend measured [dict merge [dict remove $entry openloop loop] [dict create \
            gain_db          [dict get $openloop gain_db] \
            simulated_ugf_hz [dict get $openloop ugf_hz] \
            read_hz          $frequency \
            read_gain        $gain \
            gbw_hz           [expr {$gain * $frequency}] \
            phase_margin_deg [dict get $loop phase_margin_deg]]]
    }
    return $measured
}

proc nester::cmd_factor {args} {
    variable miller::window
    set usage "usage: laz-nester factor DESIGN DESIGN -benches {DESIGN DIR DESIGN DIR}\
        ?-size {DESIGN FILE ...}? ?-limits FILE?"
    set designs [lrange $args 0 1]
    if {[llength $designs] != 2 || [lindex $designs 0] eq [lindex $designs 1]
            || [llength $args] % 2} { error $usage }
    set options [dict create -benches {} -size {} -limits signoff/hnmc_opamp.limits.toml]
    foreach {key value} [lrange $args 2 end] {
        if {![dict exists $options $key]} { error $usage }
        if {$key ne "-limits" && [catch {dict size $value}]} { error "$key is not a dict: '$value'" }
        dict set options $key $value
    }

    # Entries, the Miller design told by its sizing
    set entries {}
    foreach design $designs {
        if {![dict exists $options -benches $design]} { error "no -benches folder for $design" }
        set size build/size/$design.tcl
        if {[dict exists $options -size $design]} { set size [dict get $options -size $design] }
        lappend entries [miller::entry $design $size [dict get $options -benches $design]]
    }
    set topologies [lmap entry $entries { dict get $entry topology }]
    if {[lsort $topologies] ne {hnmc miller}} {
        error "factor compares one hnmc and one miller design, not [join $topologies { and }]"
    }
    if {[lindex $topologies 0] eq "miller"} { set entries [lreverse $entries] }

    set corner {}
    foreach item [nester::util::corners [dict get $options -limits]] {
        if {[dict get $item name] eq "tt"} { set corner $item }
    }
    if {$corner eq ""} { error "[dict get $options -limits] has no tt corner" }

    set measured [miller::measure $entries $corner]
    lassign [miller::judge {*}$measured] ratio failures

    # Report
    set width [expr {max(6, [tcl::mathfunc::max {*}[lmap design $designs { string length $design }]])}]
    set row "%-${width}s %8s %11s %7s %11s %9s %11s"
    set lines [list [format $row design gain_db ugf_hz pm_deg read_hz read_gain gbw_hz]]
    foreach entry $measured {
        dict with entry {
            lappend lines [format $row $design [format %.2f $gain_db] \
                [format %.4g $simulated_ugf_hz] [format %.2f $phase_margin_deg] \
                [format %.4g $read_hz] [format %.3f $read_gain] [format %.4g $gbw_hz]]
        }
    }
    lassign $window low high
    lappend lines [format "ratio %s / %s %.3f, window %s to %s" [dict get [lindex $measured 1] design] \
        [dict get [lindex $measured 0] design] $ratio $low $high]
    puts [join $lines \n]
    if {[llength $failures]} { error [join $failures "; "] }
    return
}
