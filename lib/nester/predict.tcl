# ---------------------------------------------------------------------------
# predict.tcl    sizer predictions against simulation and extraction
# ---------------------------------------------------------------------------

namespace eval nester::predict {
    # figure  bench     simulated name     kind      tolerance
    variable checks {
        gain_db           openloop  gain_db           db        6.0
        ugf_hz            openloop  ugf_hz            relative  0.30
        phase_margin_deg  loop      phase_margin_deg  degrees   8.0
        pole_hz           pole      pole_hz           relative  0.30
        midband_db        pole      midband_db        db        2.0
        iq_a              op        iq_a              relative  0.30
    }
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

# One figure: the error in the check's own measure, and whether it holds.
# A relative error is taken against the simulated figure.
proc nester::predict::compare {kind tolerance predicted simulated} {
    foreach value [list $predicted $simulated] {
        if {![nester::util::is_number $value]} { error "'$value' is not a number" }
    }
    switch -- $kind {
        relative {
            if {$simulated <= 0} { error "simulated figure $simulated is not positive" }
            set error [expr {$predicted / double($simulated) - 1}]
        }
        db - degrees {
            set error [expr {$predicted - double($simulated)}]
        }
        default { error "unknown comparison '$kind'" }
    }
    return [list $error [expr {abs($error) <= $tolerance}]]
}

# PREDICTED and SIMULATED are {CORNER {FIGURE VALUE}} dicts. Every corner of
# CORNERS must hold every figure in both. Returns the rows and the misses.
proc nester::predict::judge {corners predicted simulated} {
    variable checks
    set rows {}
    set misses {}
    foreach corner $corners {
        foreach {figure bench name kind tolerance} $checks {
            if {![dict exists $predicted $corner $figure]} {
                error "no predicted $figure at $corner"
            }
            if {![dict exists $simulated $corner $bench $name]} {
                error "no simulated $bench.$name at $corner"
            }
            set want [dict get $predicted $corner $figure]
            set got [dict get $simulated $corner $bench $name]
            lassign [compare $kind $tolerance $want $got] error holds
            lappend rows [list $corner $figure $want $got $error $holds]
            if {!$holds} { lappend misses "$figure at $corner" }
        }
    }
    return [list $rows $misses]
}

proc nester::predict::format_error {kind error} {
    if {$kind eq "relative"} { return [format "%+.1f %%" [expr {100 * $error}]] }
    return [format "%+.2f" $error]
}

# ---------------------------------------------------------------------------
# Figures of a sign-off run
# ---------------------------------------------------------------------------
# report.json holds the worst figure of each row only, so the figure at
# every corner is read from the run's spec/values.csv, which must say that
# it was measured on the layout. A figure that no row reads comes from the
# bench's own output in the run folder.

namespace eval nester::predict {
    # bench     simulated name     row
    variable rows {
        openloop  gain_db           dc_gain
        openloop  ugf_hz            ugf
        loop      phase_margin_deg  phase_margin
        pole      pole_hz           pole
    }
    # bench     simulated name  folder  log          printed name     scale
    variable logs {
        pole      midband_db    pole    run.log      midband_db       1
        op        iq_a          trim    command.log  iq_untrimmed_ua  1e-6
    }
}

# Every value of ROW at CORNER in values.csv TEXT, as {where value netlist}
proc nester::predict::values_csv {text} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values.csv begins with '[lindex $lines 0]', not its header"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([^,]+),("[^"]*"|[^,]*),([^,]*),([^,]*),([^,]*)$} $line -> row where value unit netlist]} {
            error "values.csv: cannot read '$line'"
        }
        dict lappend values $row [list [string trim $where \"] $value $netlist]
    }
    return $values
}

# The figures of the run in RUN for CORNERS, as {CORNER {BENCH {NAME VALUE}}}
proc nester::predict::signoff_figures {run corners} {
    variable rows
    variable logs
    package require json
    set report [file join $run report.json]
    if {![file isfile $report]} { error "$report is missing (run make signoff)" }
    if {[catch {json::json2dict [nester::util::read_file $report]} document]} {
        error "$report is not JSON: $document"
    }
    if {![dict exists $document checks spec items]} { error "$report has no spec check" }
    set csv [file join $run spec values.csv]
    if {![file isfile $csv]} { error "$csv is missing" }
    set values [values_csv [nester::util::read_file $csv]]

    set figures {}
    foreach {bench name row} $rows {
        if {![dict exists $values $row]} { error "the sign-off run has no row $row" }
        foreach corner $corners {
            set found [lsearch -inline -index 0 [dict get $values $row] $corner]
            if {$found eq ""} { error "the sign-off run has no $row at $corner" }
            lassign $found where value netlist
            if {$netlist ne "layout"} {
                error "the sign-off run measured $row at $corner on the $netlist, not the layout"
            }
            if {![nester::util::is_number $value]} { error "$row at $corner is '$value', not a number" }
            dict set figures $corner $bench $name $value
        }
    }
    foreach {bench name folder log printed scale} $logs {
        foreach corner $corners {
            set path [file join $run spec $folder $corner $log]
            if {![file isfile $path]} { error "$path is missing" }
            set text [nester::util::read_file $path]
            if {![regexp -line "^$printed\\s*=\\s*(\\S+)\\s*\$" $text -> value]} {
                error "$path prints no $printed"
            }
            if {![nester::util::is_number $value]} { error "$printed at $corner is '$value', not a number" }
            dict set figures $corner $bench $name [expr {$value * $scale}]
        }
    }
    return $figures
}

# ---------------------------------------------------------------------------
# Predictions with the wiring of a layout
# ---------------------------------------------------------------------------
# The sizer predicts for the schematic, which has no wiring, and writes the
# network of each corner. For a layout the network is run again with the
# capacitance that extraction puts on each of its nodes, and each written
# prediction is moved by what that wiring changes in the network: a
# frequency by the ratio, a gain or a phase by the difference. A prediction
# written wrong stays wrong by the same amount.

namespace eval nester::predict {
    # network key  net
    variable wired {c1 n1 c2a n2a c2b n2b cgp gp cgn gn cfa fa cfb fb cdm dm cout out}
    # Nets that move together in the main loop: a capacitance between them
    # carries no current there and is left out.
    variable together {{n2a n2b}}
    # figure            how the wiring moves it
    variable moved {
        gain_db           shift
        ugf_hz            scale
        phase_margin_deg  shift
        pole_hz           scale
        midband_db        shift
    }
    # The benches that the predict bench runs on the extracted netlist, with
    # the figures of each that it compares
    variable benches {
        openloop  {gain_db ugf_hz}
        loop      {phase_margin_deg}
        pole      {pole_hz midband_db}
    }
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# A SPICE value: a number with an optional scale suffix and unit letters.
# As in SPICE, the first letter is the scale, and meg is a million.
proc nester::predict::spice_value {text} {
    variable suffixes
    if {[nester::util::is_number $text]} { return [expr {double($text)}] }
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]+)$} \
            $text -> mantissa letters]} {
        error "'$text' is not a value"
    }
    set letters [string tolower $letters]
    set suffix [expr {[string match meg* $letters] ? "meg" : [string index $letters 0]}]
    if {![dict exists $suffixes $suffix]} { error "'$text' is not a value" }
    return [expr {$mantissa * [dict get $suffixes $suffix]}]
}

# The capacitance on every net of WIRED in subcircuit CELL of netlist TEXT:
# the sum of its capacitor lines to any other net, but those between two
# nets that move together. A net inside a layout cell of a hierarchical
# schematic comes out of extraction with the instance's name before it
# (xfolding_dm for dm), so a net of WIRED that the netlist does not name is
# taken by the one name that ends in _NET after such a prefix. A net that
# no line names, or that two such names could be, is an error, and so is a
# capacitor line that cannot be read.
proc nester::predict::wiring {text cell} {
    variable wired
    variable together
    lassign [nester::classab::subcircuit $text $cell] lines first last
    set nets [lmap {key net} $wired { set net }]
    set named {}
    set rows {}
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        set words [regexp -all -inline {\S+} [string tolower [lindex $lines $index]]]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        foreach word [lrange $words 1 end] { dict set named $word 1 }
        if {[string index [lindex $words 0] 0] ne "c"} continue
        if {[llength $words] < 4} { error "capacitor line '[lindex $lines $index]' is short" }
        lappend rows $words
    }
    set alias {}
    foreach net $nets {
        if {[dict exists $named $net]} {
            dict set alias $net $net
            continue
        }
        set found [lsearch -all -inline -regexp [dict keys $named] "^x\[a-z0-9_\]*_[string tolower $net]\$"]
        if {[llength $found] != 1} { error "the netlist of $cell has no net $net" }
        dict set alias [lindex $found 0] $net
    }
    set totals {}
    foreach net $nets { dict set totals $net 0.0 }
    set pairs [lmap pair $together { lsort [string tolower $pair] }]
    foreach words $rows {
        lassign $words name a b value
        if {[catch {spice_value $value} farad] || $farad < 0} {
            error "capacitor $name: '$value' is not a capacitance"
        }
        set a [expr {[dict exists $alias $a] ? [dict get $alias $a] : $a}]
        set b [expr {[dict exists $alias $b] ? [dict get $alias $b] : $b}]
        if {[lsort [list $a $b]] in $pairs} continue
        foreach net [lsort -unique [list $a $b]] {
            if {$net in $nets} { dict set totals $net [expr {[dict get $totals $net] + $farad}] }
        }
    }
    return $totals
}

# STAGE with the capacitance of WIRING (by net) added to its nodes
proc nester::predict::with_wiring {stage wiring} {
    variable wired
    foreach {key net} $wired {
        if {![dict exists $stage $key]} { error "the network has no $key" }
        dict set stage $key [expr {[dict get $stage $key] + [dict get $wiring $net]}]
    }
    return $stage
}

# The written predictions FIGURES of one corner, moved by the wiring: the
# network STAGE is run bare and with WIRING, in runs named after NAME.
# Returns {FIGURE VALUE}.
proc nester::predict::moved_by_wiring {name figures stage wiring} {
    variable moved
    set cases [dict create $name-bare $stage $name-wired [with_wiring $stage $wiring]]
    set network [nester::network::evaluate $cases]
    set poles [nester::network::poles $cases]
    set out {}
    foreach {figure how} $moved {
        if {![dict exists $figures $figure]} { error "no predicted $figure" }
        set written [dict get $figures $figure]
        if {![nester::util::is_number $written]} { error "predicted $figure '$written' is not a number" }
        set source [expr {[dict exists $network $name-bare $figure] ? $network : $poles}]
        set bare [dict get $source $name-bare $figure]
        set with [dict get $source $name-wired $figure]
        if {$how eq "scale"} {
            if {$bare <= 0} { error "the bare network's $figure is $bare" }
            dict set out $figure [expr {$written * $with / $bare}]
        } else {
            dict set out $figure [expr {$written + $with - $bare}]
        }
    }
    return $out
}

# A bench netlist of the flow made to run on another netlist of DESIGN: its
# own copies of the cells (DESIGN and, in a hierarchical netlist, the
# layout cells under it) are dropped, as sign-off drops them, and SEED,
# HEADER and NETLIST go after the title line.
proc nester::predict::bench_deck {text design seed header netlist} {
    if {![regexp -nocase -line {^\.end\s*$} $text]} { error "bench netlist has no .end line" }
    set kept {}
    set inside ""
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$inside eq "" && $keyword eq ".subckt"} {
            set inside [lindex $words 1]
            if {[string equal -nocase $inside $design]} { set found 1 }
            continue
        }
        if {$inside ne ""} {
            if {$keyword eq ".ends"} { set inside "" }
            continue
        }
        lappend kept $line
    }
    if {$inside ne ""} { error "subcircuit $inside has no .ends" }
    if {!$found} { error "netlist has no subcircuit $design" }
    return [join [linsert $kept 1 ".option seed=$seed" ".include $header" ".include $netlist"] \n]\n
}

# Error of one figure as the bench prints it, as {NAME VALUE}: in % for a
# relative figure, in the figure's own unit for the others, without its
# sign. ugf_hz gives ugf_error_pct, phase_margin_deg phase_margin_error_deg.
proc nester::predict::printed_error {figure kind error} {
    if {![regexp {^(.+)_(hz|db|deg|a)$} $figure -> base unit]} {
        error "figure $figure has no unit"
    }
    if {$kind eq "relative"} { return [list ${base}_error_pct [expr {abs(100.0 * $error)}]] }
    return [list ${base}_error_$unit [expr {abs($error)}]]
}

# Run by sign-off at each corner on the extracted netlist: the predictions
# moved by its wiring against the flow's own benches run on it. Prints the
# wiring of each node in fF, and predicted_F, extracted_F and the error of
# every figure that the wiring moves.
proc nester::predict::bench {design} {
    variable checks
    variable moved
    variable benches
    lassign [dict values [nester::util::signoff_settings {HEADER NETLIST DIR CORNER}]] header netlist dir corner
    set sizing [nester::util::read_dict [file join $nester::root build size $design.tcl]]
    if {![dict exists $sizing predicted $corner network]} {
        error "build/size/$design.tcl holds no network at $corner"
    }
    set written [dict get $sizing predicted $corner]
    set wiring [wiring [nester::util::read_file $netlist] $design]
    set predicted [moved_by_wiring predict-$corner $written [dict get $written network] $wiring]

    set seed [nester::trim::bench_seed [split [nester::util::read_file $header] \n]]
    set jobs {}
    dict for {bench names} $benches {
        set path [file join $nester::root build benches tb_$bench.spice]
        if {![file isfile $path]} { error "bench netlist $path is missing (run make netlist)" }
        set deck [bench_deck [nester::util::read_file $path] $design $seed $header $netlist]
        lappend jobs [list predict-$bench $deck [list -expect $names -dir [file join $dir $bench]]]
    }
    set results [nester::spice::run_many $jobs -jobs 1]
    set kinds {}
    foreach {figure bench name kind tolerance} $checks { dict set kinds $figure $kind }
    foreach net [dict keys $wiring] {
        puts [format "wiring_%s_ff = %.2f" $net [expr {1e15 * [dict get $wiring $net]}]]
    }
    dict for {bench names} $benches {
        foreach figure $names {
            set want [dict get $predicted $figure]
            set got [dict get $results predict-$bench $figure]
            lassign [compare [dict get $kinds $figure] 1 $want $got] error
            puts "predicted_$figure = [format %.6g $want]"
            puts "extracted_$figure = [format %.6g $got]"
            lassign [printed_error $figure [dict get $kinds $figure] $error] name value
            puts "$name = [format %.4g $value]"
        }
    }
    return
}

# The predictions of a sign-off run at CORNERS: WRITTEN, the sizer's, with
# each figure that the wiring moves taken from the predict bench's log of
# that corner in RUN
proc nester::predict::signoff_predictions {run corners written} {
    variable moved
    set predicted {}
    foreach corner $corners {
        if {![dict exists $written $corner]} { error "no predictions at $corner" }
        set path [file join $run spec predict $corner command.log]
        if {![file isfile $path]} { error "$path is missing" }
        set text [nester::util::read_file $path]
        set figures [dict get $written $corner]
        foreach {figure how} $moved {
            if {![regexp -line "^predicted_$figure\\s*=\\s*(\\S+)\\s*\$" $text -> value]} {
                error "$path prints no predicted_$figure"
            }
            if {![nester::util::is_number $value]} { error "predicted_$figure at $corner is '$value', not a number" }
            dict set figures $figure $value
        }
        dict set predicted $corner $figures
    }
    return $predicted
}

# The table that the command writes, read back as {CORNERS PREDICTED
# MEASURED}, the last two in the form that judge takes. Every line must be
# read, and every figure of the checks must stand at every corner.
proc nester::predict::read_table {text} {
    variable checks
    set lines [split [string trim $text \n] \n]
    while {[string index [lindex $lines 0] 0] eq "#"} { set lines [lrange $lines 1 end] }
    if {![regexp {^corner\s+figure\s+predicted\s+(simulated|extracted)\s+error\s+verdict$} \
            [string trim [lindex $lines 0]]]} {
        error "the prediction table begins with '[lindex $lines 0]', not its header"
    }
    set where {}
    foreach {figure bench name kind tolerance} $checks { dict set where $figure [list $bench $name] }
    set corners {}
    set predicted {}
    set measured {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[-+][0-9.]+( %)?\s+(pass|FAIL)\s*$} \
                $line -> corner figure want got] || ![dict exists $where $figure]} {
            error "the prediction table has a line it cannot read: '$line'"
        }
        foreach value [list $want $got] {
            if {![nester::util::is_number $value]} { error "the prediction table gives '$value' for $figure at $corner" }
        }
        if {$corner ni $corners} { lappend corners $corner }
        dict set predicted $corner $figure $want
        dict set measured $corner {*}[dict get $where $figure] $got
    }
    foreach corner $corners {
        foreach {figure bench name kind tolerance} $checks {
            if {![dict exists $predicted $corner $figure]} { error "the prediction table has no $figure at $corner" }
        }
    }
    if {![llength $corners]} { error "the prediction table has no rows" }
    return [list $corners $predicted $measured]
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# With -extracted the predictions, moved by the wiring as the sign-off
# run's predict bench printed them, are held against the figures of that
# run in build/signoff/DESIGN, measured on the extracted netlist, and the
# table goes to build/sim/DESIGN.extracted.txt. With -bench the command is
# that predict bench, run by sign-off at one corner.
proc nester::cmd_predict {args} {
    variable predict::checks
    package require json
    set usage "usage: laz-nester predict DESIGN ?-extracted|-bench?"
    set design [lindex $args 0]
    if {$design eq "" || [llength $args] > 2} { error $usage }
    if {[lindex $args 1] eq "-bench"} { return [predict::bench $design] }
    set extracted [expr {[lindex $args 1] eq "-extracted"}]
    if {[llength $args] == 2 && !$extracted} { error $usage }
    set sizing [nester::util::read_dict build/size/$design.tcl]
    if {![dict exists $sizing predicted]} { error "build/size/$design.tcl holds no predictions" }
    set corners [lmap corner [nester::util::corners signoff/$design.limits.toml] {
        dict get $corner name
    }]
    set predicted [dict get $sizing predicted]
    if {$extracted} {
        set measured [predict::signoff_figures build/signoff/$design $corners]
        set predicted [predict::signoff_predictions build/signoff/$design $corners $predicted]
        set column extracted
        set output build/sim/$design.extracted.txt
    } else {
        set path build/sim/$design.json
        if {![file isfile $path]} { error "simulation $path is missing (run make simulate)" }
        if {[catch {json::json2dict [nester::util::read_file $path]} simulation]} {
            error "$path is not JSON: $simulation"
        }
        if {![dict exists $simulation corners]} { error "$path has no corners" }
        set measured [dict get $simulation corners]
        set column simulated
        set output build/sim/$design.prediction.txt
    }
    lassign [predict::judge $corners $predicted $measured] rows misses

    set kinds {}
    foreach {figure bench name kind tolerance} $checks { dict set kinds $figure $kind }
    set source [expr {$extracted ? "the sign-off run in build/signoff/$design" : "build/sim/$design.json"}]
    set lines [list "# written by laz-nester predict $design[expr {$extracted ? { -extracted} : {}}] from $source" \
        [format "%-8s %-17s %12s %12s %9s  %s" corner figure predicted $column error verdict]]
    foreach row $rows {
        lassign $row corner figure want got error holds
        lappend lines [format "%-8s %-17s %12.4g %12.4g %9s  %s" $corner $figure $want $got \
            [predict::format_error [dict get $kinds $figure] $error] [expr {$holds ? "pass" : "FAIL"}]]
    }
    set text [join $lines \n]\n
    nester::util::write_file $output $text
    puts -nonewline $text
    if {[llength $misses]} { error "prediction misses: [join $misses {, }]" }
    return
}
