# ---------------------------------------------------------------------------
# classab.tcl    class-AB loop gain by current injection
# ---------------------------------------------------------------------------

namespace eval nester::classab {
    variable figures    {classab_pm_deg classab_crossover_hz classab_loop_gain_db selector_tail_margin_mv}
    variable conditions {idle source sink}
    variable mos     {sg13_lv_nmos sg13_lv_pmos}
    variable start   1
    variable stop    1e10
    variable points  40
}

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

# Instance lines of one subcircuit, continuation lines joined
proc nester::classab::subcircuit {text cell} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set first -1
    set last -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[string equal -nocase [lindex $words 0] .subckt] &&
                [string equal -nocase [lindex $words 1] $cell]} {
            if {$first >= 0} { error "subcircuit $cell is defined twice" }
            set first $index
        } elseif {$first >= 0 && $last < 0 && [string equal -nocase [lindex $words 0] .ends]} {
            set last $index
        }
    }
    if {$first < 0} { error "netlist has no subcircuit $cell" }
    if {$last < 0} { error "subcircuit $cell has no .ends" }
    return [list $lines $first $last]
}

# A transistor line as {name d g s b model}, or nothing for any other line
proc nester::classab::transistor {line} {
    variable mos
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase {[xm]*} [lindex $words 0]] || [llength $words] < 6} { return {} }
    set model [string tolower [lindex $words 5]]
    if {$model ni $mos} { return {} }
    return [list {*}[lrange $words 0 4] $model]
}

# The loop is opened in the drains of the devices that feed each net of
# OPEN without being its diode: they move to NET_sel, and a 0 V source
# v_NET carries their current into NET. An extracted netlist writes a
# transistor's source first at times, so drain and source are found by
# their nets. Returns the netlist and the name of the tail device, the
# NMOS between TAIL and vss; of several in parallel (the fingers of an
# extracted tail) the first.
proc nester::classab::opened {text cell open tail} {
    lassign [subcircuit $text $cell] lines first last
    set open [string tolower $open]
    set moved [dict create]
    set tails {}
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        set line [lindex $lines $index]
        set device [transistor $line]
        if {$device eq ""} continue
        lassign [string tolower $device] name d g s b model
        if {[lsort [list $d $s]] eq [lsort [list vss [string tolower $tail]]] && $model eq "sg13_lv_nmos"} {
            lappend tails [lindex $device 0]
        }
        foreach {position net} [list 1 $d 3 $s] {
            if {$net ni $open || $g eq $net} continue
            set words [regexp -all -inline {\S+} $line]
            lset lines $index [join [lreplace $words $position $position ${net}_sel]]
            dict lappend moved $net [lindex $device 0]
            break
        }
    }
    foreach net $open {
        if {![dict exists $moved $net]} {
            error "no device of $cell feeds $net, so the class-AB loop cannot be opened there"
        }
    }
    if {![llength $tails]} {
        error "$cell has no NMOS device from $tail to vss, the selector's tail"
    }
    set probes [lmap net $open { list v_$net ${net}_sel $net 0 }]
    set lines [linsert $lines $last {*}[lmap probe $probes { join $probe }]]
    return [list [join $lines \n]\n [lindex $tails 0]]
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# Antiphase AC currents are injected into the two correction nodes, whose
# loads are the PMOS diodes and mirror gates. The selector's drains feed
# them with an output resistance far above those loads, so the current
# loop gain T = -(is - ir) / (ls - lr), with i the selector's current and
# l the load's, is the loop gain. Every gate load stays in place.
proc nester::classab::deck {cell header netlist settings tail} {
    variable start
    variable stop
    variable points
    lassign [dict get $settings classab_nets] selected reference
    set selected [string tolower $selected]
    set reference [string tolower $reference]
    # A reversed loop rests on a railed root, whose operating point the
    # steppings miss at ss_cold without a shunt of 10 GOhm on every node;
    # the sound loop reads the same with it
    set lines [list "* class-AB loop gain of $cell" ".option rshunt=1e10" {*}$header ".include $netlist"]
    lappend lines {*}[nester::simulate::follower $settings [dict get $settings trim]] \
        "iload  out   cm    dc 0" \
        "iins   0     x1.$selected  dc 0 ac 1" \
        "iinr   0     x1.$reference dc 0 ac 1 180"
    lappend lines "x1 vdd 0 cm out out ibias trim0 trim1 trim2 $cell" .control
    set drive [dict get $settings drive]
    set vdsat "@n.x1.[string tolower $tail].nsg13_lv_nmos\[vdss\]"
    set tailnet [string tolower [dict get $settings selector_source]]
    # The tail is read at idle only, from an operating point of its own; each
    # ac analysis finds its own
    lappend lines "alter iload dc=0" op \
        "let tail_idle = 1000 * (v(x1.$tailnet) - abs($vdsat))" \
        "print tail_idle"
    foreach {condition load} [list idle 0 source $drive sink -$drive] {
        lappend lines \
            "alter iload dc=$load" \
            "ac dec $points $start $stop" \
            "let is = i(v.x1.v_$selected)" \
            "let ir = i(v.x1.v_$reference)" \
            "let tloop = -(is - ir) / ((is + 1) - (ir - 1))" \
            "let tdb = db(tloop)" \
            "let tph = 180 / pi * cph(tloop)" \
            "let ph0_$condition = tph\[0\]" \
            "let gain0_$condition = tdb\[0\]" \
            "print ph0_$condition gain0_$condition" \
            "let least = vecmin(tdb)" \
            "if gain0_$condition gt 0 and least lt 0" \
            "meas ac xo_$condition when tdb=0 fall=last" \
            "meas ac ph_$condition find tph when tdb=0 fall=last" \
            "let pm_$condition = 180 + ph_$condition" \
            "print pm_$condition xo_$condition" \
            "end"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Names the deck always prints. A condition whose loop gain does not start
# above 0 dB and fall under it prints no crossover and no margin.
proc nester::classab::printed {} {
    variable conditions
    set names tail_idle
    foreach condition $conditions {
        lappend names ph0_$condition gain0_$condition
    }
    return $names
}

# The margin of one condition from 180 degrees plus the phase at crossover.
# A loop whose phase starts beyond 90 degrees from zero feeds back
# positively, so its margin is counted from a start at -180 degrees and
# reads negative.
proc nester::classab::margin {margin start} {
    foreach value [list $margin $start] {
        if {![nester::util::is_number $value]} { error "'$value' is not a phase" }
    }
    if {$start > 90} { return [expr {$margin - 360}] }
    return $margin
}

# The worst margin of the three conditions, with its crossover, the least
# loop gain at the lowest frequency, and the tail margin at idle. Of equal
# margins the first condition is kept. Where a condition has no crossover
# the margin is not measured, so the summary holds no margin and names the
# conditions in classab_uncrossed.
proc nester::classab::summary {values} {
    variable conditions
    set worst {}
    set gain {}
    set uncrossed {}
    foreach condition $conditions {
        foreach key {ph0 gain0} {
            if {![dict exists $values ${key}_$condition]} { error "${key}_$condition missing" }
        }
        set low [dict get $values gain0_$condition]
        if {![nester::util::is_number $low]} { error "gain0_$condition '$low' is not a gain" }
        if {$gain eq "" || $low < $gain} { set gain $low }
        set crossed [lmap key {pm xo} { dict exists $values ${key}_$condition }]
        if {$crossed eq {0 0}} {
            lappend uncrossed $condition
            continue
        }
        if {$crossed ne {1 1}} { error "pm_$condition and xo_$condition must come together" }
        set margin [margin [dict get $values pm_$condition] [dict get $values ph0_$condition]]
        if {$worst eq "" || $margin < [lindex $worst 1]} {
            set worst [list $condition $margin [dict get $values xo_$condition]]
        }
    }
    if {![dict exists $values tail_idle]} { error "tail_idle missing" }
    set summary [dict create \
        classab_loop_gain_db    $gain \
        selector_tail_margin_mv [dict get $values tail_idle] \
        classab_uncrossed       $uncrossed]
    if {![llength $uncrossed]} {
        dict set summary classab_pm_deg       [lindex $worst 1]
        dict set summary classab_crossover_hz [lindex $worst 2]
        dict set summary classab_worst        [lindex $worst 0]
    }
    return $summary
}

# ---------------------------------------------------------------------------
# Bench command
# ---------------------------------------------------------------------------

# Run by sign-off once a corner and sample: the netlist it hands over is
# opened, and the deck includes its header and that copy.
proc nester::cmd_classab {args} {
    variable classab::figures
    set design [lindex $args 0]
    if {$design eq ""} { error "usage: laz-nester classab DESIGN" }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    }
    set sizing [nester::util::read_dict [file join $nester::root build size $design.tcl]]
    set settings [dict get $sizing benches]
    set dir $::env(SIGNOFF_DIR)
    lassign [classab::opened [nester::util::read_file $::env(SIGNOFF_NETLIST)] $design \
        [dict get $settings classab_nets] [dict get $settings selector_source]] text tail
    nester::util::write_file [file join $dir opened.spice] $text
    # The sample's seed goes into the deck, so the runner adds none of its own
    set header [split [string trim [nester::util::read_file $::env(SIGNOFF_HEADER)] \n] \n]
    set seed [nester::trim::bench_seed $header]
    set deck [classab::deck $design [list ".option seed=$seed" ".include $::env(SIGNOFF_HEADER)"] \
        [file join $dir opened.spice] $settings $tail]
    set values [nester::spice::run classab-bench $deck -expect [classab::printed] \
        -dir [file normalize [file join $dir classab]]]
    set summary [classab::summary $values]
    foreach name $figures {
        if {[dict exists $summary $name]} { puts "$name = [dict get $summary $name]" }
    }
    if {[llength [dict get $summary classab_uncrossed]]} {
        puts stderr "laz-nester classab: no crossover at [join [dict get $summary classab_uncrossed] {, }],\
            so the phase margin is not measured"
    }
    return
}
