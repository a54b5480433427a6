# ---------------------------------------------------------------------------
# simulate.tcl    benches and operating-point margins at every corner
# ---------------------------------------------------------------------------

namespace eval nester::simulate {
    variable figures {
        openloop {gain_db ugf_hz}
        loop     {phase_margin_deg crossover_hz gain_margin_db}
        supply   {idd_ua}
        swing    {low_v high_v}
        pole     {pole_hz midband_db}
    }
    variable margin_limit   0.050
    variable off_fraction   0.01
    variable tail_fraction  0.90
    variable tail_offset    0.050
    variable tail_low       0.3
    variable models [list cornerMOSlv.lib mos cornerRES.lib res cornerCAP.lib cap]
}

# ---------------------------------------------------------------------------
# Corner header
# ---------------------------------------------------------------------------

proc nester::simulate::header {corner} {
    variable models
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
    set dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set sections [dict create \
        mos [dict get $corner process] \
        res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}] \
        cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]]
    set lines {}
    foreach {file kind} $models {
        set path [file join $dir $file]
        if {![file isfile $path]} { error "kit model file $path is missing" }
        lappend lines ".lib $path ${kind}_[dict get $sections $kind]"
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return $lines
}

# The corner lines go after the title line of a bench netlist
proc nester::simulate::at_corner {netlist corner} {
    set lines [split [string trim $netlist \n] \n]
    if {[llength $lines] < 2} { error "bench netlist has no body" }
    if {![regexp -nocase -line {^\.end\s*$} $netlist]} { error "bench netlist has no .end line" }
    return [join [linsert $lines 1 {*}[header $corner]] \n]\n
}

# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

# Transistors of the top cell, without dummies
proc nester::simulate::transistors {celldict} {
    set list {}
    dict for {name device} [dict get $celldict devices] {
        if {[dict get $device model] ni {sg13_lv_nmos sg13_lv_pmos}} continue
        if {[dict exists $device role] && [dict get $device role] eq "dummy"} continue
        lappend list $name [dict get $device model]
    }
    return $list
}

# A diode is saturated whenever it conducts, and a trim switch passes the
# current that its leg sets, so neither is held to the margin. Their figures
# are still reported apart.
proc nester::simulate::exemption {device} {
    if {[dict exists $device role] && [dict get $device role] eq "switch"} { return switch }
    foreach key {d g} {
        if {![dict exists $device $key]} { error "device has no $key net: $device" }
    }
    if {[string equal -nocase [dict get $device d] [dict get $device g]]} { return diode }
    return {}
}

proc nester::simulate::probe {name model quantity} {
    return "@n.x1.x[string tolower $name].n$model\[$quantity\]"
}

# Supplies, bias, load and trim pins of a follower bench around x1. The
# trim pins are driven at CODE, or all at 0 V when CODE is empty.
proc nester::simulate::follower {settings code} {
    set lines [list \
        "vdd    vdd   0     {vdd}" \
        "vcm    cm    0     {vdd/2}" \
        "ibias  vdd   ibias [dict get $settings ibias]" \
        "rl     out   cm    [dict get $settings load_r]" \
        "cl     out   cm    [dict get $settings load_c]"]
    for {set bit 0} {$bit < 3} {incr bit} {
        set level [expr {$code ne "" && ($code >> $bit) & 1 ? "{vdd}" : "0"}]
        lappend lines "vtrim$bit trim$bit 0 $level"
    }
    return $lines
}

# Unity-gain follower at idle, with the input moved by OFFSET from VDD/2.
# Every device's VDS minus VDSAT is printed as margin_NAME in volts, and
# every drain current as id_NAME, both in lower case as ngspice prints them.
proc nester::simulate::op_deck {cell celldict netlist settings offset} {
    set lines [list "* operating point of $cell" ".include $netlist"]
    lappend lines {*}[follower $settings [dict get $settings trim]] "vin    inp   cm    $offset"
    lappend lines "x1 vdd 0 inp out out ibias trim0 trim1 trim2 $cell" .control op
    foreach {name model} [transistors $celldict] {
        lappend lines "let margin_$name = abs([probe $name $model vds]) - abs([probe $name $model vdss])" \
            "let id_$name = abs([probe $name $model ids])" \
            "print margin_$name id_$name"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# The tail's current as a fraction of its current with the input low
proc nester::simulate::tail_fraction {current nominal} {
    foreach value [list $current $nominal] {
        if {![nester::util::is_number $value] || $value <= 0} {
            error "tail current '$value' is not a positive number"
        }
    }
    return [expr {double($current) / $nominal}]
}

# The worst margin of one corner, and every device under the limit. A
# device that carries under off_fraction of its design current (a trim leg
# switched off) is listed as off and not judged, and diodes and switches are
# listed as exempt with their kind.
proc nester::simulate::margins {celldict figures} {
    variable margin_limit
    variable off_fraction
    set worst {}
    set low {}
    set all {}
    set off {}
    set exempt {}
    foreach {name model} [transistors $celldict] {
        set key margin_[string tolower $name]
        if {![dict exists $figures $key]} { error "$key missing from the operating point" }
        set margin [dict get $figures $key]
        if {![nester::util::is_number $margin]} { error "$key is not a number: '$margin'" }
        dict set all $name $margin
        set device [dict get $celldict devices $name]
        set kind [exemption $device]
        if {$kind ne ""} {
            dict set exempt $name $kind
            continue
        }
        if {[dict exists $device id] &&
                [dict get $figures id_[string tolower $name]] < $off_fraction * [dict get $device id]} {
            lappend off $name
            continue
        }
        if {$margin < $margin_limit} { lappend low $name }
        if {$worst eq "" || $margin < [lindex $worst 1]} { set worst [list $name $margin] }
    }
    if {$worst eq ""} { error "no device is held to the margin" }
    return [dict create margins $all worst_device [lindex $worst 0] \
        worst_margin [lindex $worst 1] under_limit $low off $off exempt $exempt]
}

# The least margin of the exempt devices of one kind, as {name margin}
proc nester::simulate::least_exempt {op kind} {
    set least {}
    dict for {name what} [dict get $op exempt] {
        if {$what ne $kind} continue
        set margin [dict get $op margins $name]
        if {$least eq "" || $margin < [lindex $least 1]} { set least [list $name $margin] }
    }
    return $least
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

proc nester::simulate::bench_files {dir} {
    variable figures
    set files {}
    foreach bench [dict keys $figures] {
        set path [file join $dir tb_$bench.spice]
        if {![file isfile $path]} { error "bench netlist $path is missing (run make netlist)" }
        dict set files $bench $path
    }
    return $files
}

proc nester::cmd_simulate {args} {
    variable simulate::figures
    variable simulate::tail_fraction
    variable simulate::tail_offset
    variable simulate::tail_low
    set usage "usage: laz-nester simulate DESIGN ?-corners NAMES?"
    set design [lindex $args 0]
    if {$design eq ""} { error $usage }
    set options [nester::util::options [lrange $args 1 end] {-corners {}} $usage]
    # With -corners only the named locked corners are run, and the tail
    # check only if ss_cold is one of them; the report then has no tail.
    set corners [nester::util::corners signoff/$design.limits.toml]
    set names [dict get $options -corners]
    if {[llength $names]} {
        set known [lmap corner $corners { dict get $corner name }]
        foreach name $names {
            if {$name ni $known} { error "corner $name is not a locked corner" }
        }
        set kept {}
        foreach corner $corners {
            if {[dict get $corner name] in $names} { lappend kept $corner }
        }
        set corners $kept
    }
    set sizing [nester::util::read_dict build/size/$design.tcl]
    set celldict [dict get $sizing cells $design]
    set settings [dict get $sizing benches]
    set netlist [file normalize build/spice/flat/$design.spice]
    if {![file isfile $netlist]} { error "netlist $netlist is missing (run make netlist)" }
    set files [simulate::bench_files build/benches]
    set tail_corner {}
    foreach corner $corners {
        if {[dict get $corner name] eq "ss_cold"} { set tail_corner $corner }
    }
    if {$tail_corner eq "" && ![llength $names]} { error "no ss_cold corner for the input-pair tail check" }

    # The class-AB bench runs on an opened copy of the netlist
    lassign [nester::classab::opened [nester::util::read_file $netlist] $design \
        [dict get $settings classab_nets] [dict get $settings selector_source]] opened tail
    set opened_path [file normalize build/sim/$design.opened.spice]
    nester::util::write_file $opened_path $opened

    # Runs
    set jobs {}
    foreach corner $corners {
        set name [dict get $corner name]
        lappend jobs [list sim-$design-classab-$name \
            [nester::classab::deck $design [simulate::header $corner] $opened_path $settings $tail] \
            [list -expect [nester::classab::printed]]]
        dict for {bench path} $files {
            lappend jobs [list sim-$design-$bench-$name \
                [simulate::at_corner [nester::util::read_file $path] $corner] \
                [list -expect [dict get $figures $bench]]]
        }
        set op [simulate::op_deck $design $celldict $netlist $settings 0]
        lappend jobs [list sim-$design-op-$name [simulate::at_corner $op $corner] {}]
    }
    if {$tail_corner ne ""} {
        foreach {run offset} [list tail $tail_offset tail-low "{$tail_low - vdd/2}"] {
            set op [simulate::op_deck $design $celldict $netlist $settings $offset]
            lappend jobs [list sim-$design-$run [simulate::at_corner $op $tail_corner] {}]
        }
    }
    set results [nester::spice::run_many $jobs]

    # Figures
    set report {}
    set failures {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict for {bench path} $files {
            foreach figure [dict get $figures $bench] {
                dict set report corners $name $bench $figure \
                    [dict get $results sim-$design-$bench-$name $figure]
            }
        }
        dict set report corners $name classab \
            [nester::classab::summary [dict get $results sim-$design-classab-$name]]
        set run [dict get $results sim-$design-op-$name]
        set op [simulate::margins $celldict $run]
        dict set op iq_a [dict get $run id_[string tolower [dict get $settings iq_device]]]
        dict set report corners $name op $op
        foreach device [dict get $op under_limit] {
            lappend failures "$device at $name: VDS minus VDSAT\
                [format %.1f [expr {1000 * [dict get $op margins $device]}]] mV"
        }
    }

    # The tail is judged against its own current at ss_cold with the input
    # low, where it has all the headroom, so the corner's mirror error does
    # not count as lost headroom.
    if {$tail_corner eq ""} {
        dict set report tail {}
        dict set report failures $failures
        nester::util::write_file build/sim/$design.json [simulate::json $report]\n
        foreach failure $failures { puts "laz-nester simulate: operating point: $failure" }
        return
    }
    set tail [string tolower [dict get $settings tail_device]]
    set current [dict get $results sim-$design-tail id_$tail]
    set nominal [dict get $results sim-$design-tail-low id_$tail]
    set fraction [simulate::tail_fraction $current $nominal]
    dict set report tail [dict create device [dict get $settings tail_device] corner ss_cold \
        offset_v $tail_offset low_input_v $tail_low current_a $current nominal_a $nominal \
        fraction $fraction]
    if {$fraction < $tail_fraction} {
        lappend failures "[dict get $settings tail_device] at ss_cold with the input\
            [expr {1000 * $tail_offset}] mV above VDD/2: [format %.1f [expr {100 * $fraction}]] %\
            of its current with the input at $tail_low V"
    }
    dict set report failures $failures
    nester::util::write_file build/sim/$design.json [simulate::json $report]\n
    foreach failure $failures { puts "laz-nester simulate: operating point: $failure" }
    return
}

# The operating-point report of the simulate step, judged. Each corner's
# worst margin is printed, and any device under the limit fails.
proc nester::cmd_margins {args} {
    package require json
    set design [lindex $args 0]
    if {$design eq ""} { error "usage: laz-nester margins DESIGN" }
    set path build/sim/$design.json
    if {![file isfile $path]} { error "simulation $path is missing (run make simulate)" }
    if {[catch {json::json2dict [nester::util::read_file $path]} report]} {
        error "$path is not JSON: $report"
    }
    foreach key {corners tail failures} {
        if {![dict exists $report $key]} { error "$path has no $key" }
    }
    dict for {name corner} [dict get $report corners] {
        if {![dict exists $corner op worst_device] || ![dict exists $corner op worst_margin_v]} {
            error "$path: corner $name has no operating-point margins"
        }
        set line [format "%-8s worst VDS minus VDSAT %6.1f mV (%s)" $name \
            [expr {1000 * [dict get $corner op worst_margin_v]}] [dict get $corner op worst_device]]
        set op [dict create exempt {} margins {}]
        foreach {key json} {exempt exempt margins margins_v} {
            if {[dict exists $corner op $json]} { dict set op $key [dict get $corner op $json] }
        }
        foreach kind {diode switch} {
            if {[catch {simulate::least_exempt $op $kind} least]} {
                error "$path: corner $name: exempt devices without a margin"
            }
            if {$least eq ""} continue
            append line [format ", exempt %s %.1f mV (%s)" $kind [expr {1000 * [lindex $least 1]}] \
                [lindex $least 0]]
        }
        puts $line
    }
    set tail [dict get $report tail]
    puts [format "ss_cold  tail %s at %.1f %% of its current with the input low" \
        [dict get $tail device] [expr {100 * [dict get $tail fraction]}]]
    set failures [dict get $report failures]
    if {[llength $failures]} { error "[llength $failures] under the limit: [join $failures {; }]" }
    return
}

# ---------------------------------------------------------------------------
# JSON
# ---------------------------------------------------------------------------

proc nester::simulate::json {report} {
    package require json::write
    set corners {}
    dict for {name corner} [dict get $report corners] {
        set benches {}
        dict for {bench values} $corner {
            if {$bench eq "op"} continue
            lappend benches $bench [numbers $values]
        }
        set op [dict get $corner op]
        lappend benches op [json::write object \
            worst_device [json::write string [dict get $op worst_device]] \
            worst_margin_v [dict get $op worst_margin] \
            iq_a [dict get $op iq_a] \
            under_limit [json::write array {*}[lmap d [dict get $op under_limit] {json::write string $d}]] \
            off [json::write array {*}[lmap d [dict get $op off] {json::write string $d}]] \
            exempt [json::write object {*}[concat {*}[lmap {d kind} [dict get $op exempt] {
                list $d [json::write string $kind]
            }]]] \
            margins_v [numbers [dict get $op margins]]]
        lappend corners $name [json::write object {*}$benches]
    }
    set tail [dict get $report tail]
    if {![dict size $tail]} {
        return [json::write object \
            corners [json::write object {*}$corners] \
            failures [json::write array {*}[lmap f [dict get $report failures] {json::write string $f}]]]
    }
    return [json::write object \
        corners [json::write object {*}$corners] \
        tail [json::write object \
            device [json::write string [dict get $tail device]] \
            corner [json::write string [dict get $tail corner]] \
            offset_v [dict get $tail offset_v] \
            low_input_v [dict get $tail low_input_v] \
            current_a [dict get $tail current_a] \
            nominal_a [dict get $tail nominal_a] \
            fraction [dict get $tail fraction]] \
        failures [json::write array {*}[lmap f [dict get $report failures] {json::write string $f}]]]
}

proc nester::simulate::numbers {values} {
    set pairs {}
    dict for {key value} $values {
        if {![nester::util::is_number $value]} { set value [json::write string $value] }
        lappend pairs $key $value
    }
    return [json::write object {*}$pairs]
}
