# ---------------------------------------------------------------------------
# mc.tcl    mismatch samples of the offset and the trimmed idle current
# ---------------------------------------------------------------------------

namespace eval nester::mc {
    variable samples  200
    variable corner   tt

    # Each judged figure and the row of the limits file that judges it
    variable rows {
        vos_mv        {row offset               figure offset.vos_mv}
        iq_error_pct  {row trimmed_iq_mismatch  figure trim.iq_error_pct}
    }
    variable figures  {vos_mv iq_error_pct iq_ua iq_untrimmed_ua}
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

proc nester::mc::usage {design} {
    return "usage: laz-nester mc $design ?-samples N? ?-first SEED? ?-size FILE? ?-netlist FILE?\
        ?-offset FILE? ?-limits FILE? ?-out FILE?"
}

# A count of one is refused too, because a standard deviation takes two
# samples. The count is scanned as decimal, since expr reads 010 as octal.
proc nester::mc::count {text} {
    if {![regexp {^[0-9]+$} $text] || [scan $text %d] < 2} {
        error "-samples needs a whole number of at least 2, not '$text'"
    }
    return [scan $text %d]
}

proc nester::mc::first_seed {text} {
    if {![regexp {^[0-9]+$} $text] || [scan $text %d] < 1} {
        error "-first needs a whole number of at least 1, not '$text'"
    }
    return [scan $text %d]
}

proc nester::mc::corner {path name} {
    foreach corner [nester::util::corners $path] {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "$path has no corner $name"
}

# The bounds of each judged figure, and the row's statistic where it names
# one, from its row of the limits file
proc nester::mc::limits {path} {
    variable rows
    set specs [nester::util::tables $path spec]
    set limits {}
    dict for {figure wanted} $rows {
        set name [dict get $wanted row]
        set found {}
        foreach spec $specs {
            if {[dict exists $spec name] && [dict get $spec name] eq $name} { set found $spec }
        }
        if {$found eq ""} { error "$path has no row $name" }
        if {![dict exists $found figure] || [dict get $found figure] ne [dict get $wanted figure]} {
            error "row $name of $path does not judge [dict get $wanted figure]"
        }
        set bounds [dict create row $name]
        foreach key {min max} {
            if {![dict exists $found $key]} continue
            set value [dict get $found $key]
            if {![nester::util::is_number $value]} { error "row $name of $path has $key '$value'" }
            dict set bounds $key $value
        }
        if {![dict exists $bounds min] && ![dict exists $bounds max]} {
            error "row $name of $path has neither min nor max"
        }
        if {[dict exists $found statistic]} { dict set bounds statistic [dict get $found statistic] }
        dict set limits $figure $bounds
    }
    return $limits
}

proc nester::mc::bench {path} {
    if {![file isfile $path]} { error "offset bench $path is missing (run make netlist)" }
    set text [nester::util::read_file $path]
    if {[regexp -nocase -line {^\s*\.options?\s.*\mseed\s*=} $text]} {
        error "offset bench $path sets its own seed, so every sample would draw the same die"
    }
    return $text
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# The corner's model sections in their mismatch variants
proc nester::mc::header {corner} {
    return [lmap line [nester::simulate::header $corner] {
        regsub {^(\.lib \S+ \S+)$} $line {\1_mismatch}
    }]
}

# The seed and the header go after the title line of the bench
proc nester::mc::offset_deck {bench header seed} {
    set lines [split [string trim $bench \n] \n]
    if {[llength $lines] < 2} { error "offset bench has no body" }
    if {![regexp -nocase -line {^\.end\s*$} $bench]} { error "offset bench has no .end line" }
    return [join [linsert $lines 1 ".option seed=$seed" {*}$header] \n]\n
}

# ---------------------------------------------------------------------------
# Samples
# ---------------------------------------------------------------------------

# The figures of one seed, from its offset run and its trim run, the trim
# picked as the sign-off bench picks it
proc nester::mc::sample {seed offset die reference target} {
    if {![dict exists $offset vos_mv]} { error "sample $seed: vos_mv missing from the offset run" }
    set offset_mv [dict get $offset vos_mv]
    if {![nester::util::is_number $offset_mv]} {
        error "sample $seed: vos_mv is not a number: '$offset_mv'"
    }
    if {[catch {nester::trim::readings $die} readings]} { error "sample $seed: $readings" }
    set figures [nester::trim::bench_figures [nester::trim::judged $readings $reference $target]]
    return [dict create seed $seed vos_mv $offset_mv {*}$figures]
}

# Mean, sample standard deviation, least and greatest value, and the count
# outside the bounds, which are inclusive
proc nester::mc::statistics {values {bounds {}}} {
    set count [llength $values]
    if {$count < 2} { error "a standard deviation needs two values, not $count" }
    foreach value $values {
        if {![nester::util::is_number $value]} { error "'$value' is not a number" }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    set outside 0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
        if {([dict exists $bounds min] && $value < [dict get $bounds min]) ||
                ([dict exists $bounds max] && $value > [dict get $bounds max])} {
            incr outside
        }
    }
    set result [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]]
    if {[dict size $bounds]} { dict set result outside $outside }
    return $result
}

proc nester::mc::summary {samples limits} {
    variable figures
    set summary {}
    foreach figure $figures {
        set bounds [expr {[dict exists $limits $figure] ? [dict get $limits $figure] : {}}]
        set values {}
        foreach sample $samples {
            if {![dict exists $sample $figure]} { error "sample [dict get $sample seed] has no $figure" }
            lappend values [dict get $sample $figure]
        }
        if {[catch {statistics $values [dict remove $bounds row statistic]} result]} {
            error "$figure over the samples: $result"
        }
        dict set summary $figure [dict merge $bounds $result]
    }
    return $summary
}

# Mean minus and plus three sigma of one figure, and whether both lie
# within the bounds of its row, which are inclusive
proc nester::mc::three_sigma {figure} {
    foreach key {mean sigma} {
        if {![dict exists $figure $key] || ![nester::util::is_number [dict get $figure $key]]} {
            error "no $key to take three sigma about"
        }
    }
    if {![dict exists $figure min] && ![dict exists $figure max]} { error "no bounds to judge three sigma by" }
    set low [expr {[dict get $figure mean] - 3 * [dict get $figure sigma]}]
    set high [expr {[dict get $figure mean] + 3 * [dict get $figure sigma]}]
    set inside [expr {!([dict exists $figure min] && $low < [dict get $figure min]) &&
        !([dict exists $figure max] && $high > [dict get $figure max])}]
    return [dict create low $low high $high inside $inside]
}

proc nester::mc::codes {samples} {
    set codes {}
    foreach sample $samples { dict incr codes [dict get $sample code] }
    return [lsort -integer -stride 2 -index 0 $codes]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Every failed run is reported and the command fails, so no sample is
# skipped. The runner's message lists each failure, and only the first few
# are kept.
proc nester::mc::run {jobs} {
    try {
        return [nester::spice::run_many $jobs]
    } trap {NESTER SPICE} {message} {
        set lines [lrange [split $message \n] 1 end]
        set shown [join [lrange $lines 0 2] \n]
        error "[llength $lines] of [llength $jobs] runs failed\n$shown"
    }
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# N seeds from the first at the tt corner, each an offset run and a trim
# run, against one typical die. The report is written only when every run
# has succeeded.
proc nester::cmd_mc {args} {
    set design [lindex $args 0]
    if {$design eq "" || [string index $design 0] eq "-"} {
        error [mc::usage DESIGN]
    }
    set defaults [dict create \
        -samples   $mc::samples \
        -first     1 \
        -size      [file join $nester::root build size $design.tcl] \
        -netlist   [file join $nester::root build spice flat $design.spice] \
        -offset    [file join $nester::root build benches tb_offset.spice] \
        -limits    [file join $nester::root signoff $design.limits.toml] \
        -out       [file join $nester::root build mc $design.json]]
    set options [nester::util::options [lrange $args 1 end] $defaults [mc::usage $design]]
    set count [mc::count [dict get $options -samples]]
    set first [mc::first_seed [dict get $options -first]]
    set last [expr {$first + $count - 1}]
    set out [file normalize [dict get $options -out]]
    file delete -force $out

    # Inputs
    set sizing [trim::sizing [dict get $options -size] $design]
    set settings [dict get $sizing benches]
    set target [trim::target $sizing $design]
    set netlist [trim::netlist [dict get $options -netlist]]
    set devices [trim::output_devices [nester::util::read_file $netlist] $design]
    set bench [mc::bench [dict get $options -offset]]
    set limits [mc::limits [dict get $options -limits]]
    set corner [mc::corner [dict get $options -limits] $mc::corner]
    set vdd [dict get $corner vdd]
    set header [mc::header $corner]

    # Runs
    set folder [file rootname $out]
    set jobs [list [list mc-$design-reference \
        [trim::deck $design [nester::simulate::header $corner] $netlist $settings $vdd 1 $devices] \
        [list -expect [trim::printed] -dir [file join $folder reference]]]]
    for {set seed $first} {$seed <= $last} {incr seed} {
        lappend jobs \
            [list mc-$design-offset-$seed [mc::offset_deck $bench $header $seed] \
                [list -expect vos_mv -dir [file join $folder offset-$seed]]] \
            [list mc-$design-trim-$seed \
                [trim::deck $design $header $netlist $settings $vdd $seed $devices] \
                [list -expect [trim::printed] -dir [file join $folder trim-$seed]]]
    }
    set results [mc::run $jobs]

    # Samples
    set reference [trim::readings [dict get $results mc-$design-reference]]
    set samples {}
    for {set seed $first} {$seed <= $last} {incr seed} {
        lappend samples [mc::sample $seed [dict get $results mc-$design-offset-$seed] \
            [dict get $results mc-$design-trim-$seed] $reference $target]
    }
    set figures [mc::summary $samples $limits]
    dict for {name figure} $figures {
        if {[dict exists $figure statistic] && [dict get $figure statistic] eq "3sigma"} {
            dict set figures $name three_sigma [mc::three_sigma $figure]
        }
    }
    set report [dict create design $design corner [dict get $corner name] count $count \
        first_seed $first last_seed $last target_ua [expr {1e6 * $target}] figures $figures \
        codes [mc::codes $samples] samples $samples]
    nester::util::write_file $out [mc::json $report]\n
    set lines [mc::table $report]
    nester::util::write_file [file rootname $out].txt [mc::summary_text $lines [mc::commit]]
    foreach line $lines { puts $line }
    return
}

# The commit of the checkout, and whether its tracked files are changed
proc nester::mc::commit {} {
    if {[catch {exec git -C $nester::root rev-parse --short=7 HEAD} head]} {
        error "cannot read the commit: $head"
    }
    if {[catch {exec git -C $nester::root status --porcelain --untracked-files=no} changes]} {
        error "cannot read the checkout's changes: $changes"
    }
    return [expr {$changes eq "" ? $head : "$head with local changes"}]
}

# The short summary that is committed for the datasheet
proc nester::mc::summary_text {lines commit} {
    return [join [linsert $lines 0 "# written by laz-nester mc at commit $commit"] \n]\n
}

# ---------------------------------------------------------------------------
# Table and JSON
# ---------------------------------------------------------------------------

proc nester::mc::bounds {figure} {
    if {[dict exists $figure min] && [dict exists $figure max]} {
        return "[dict get $figure min] to [dict get $figure max]"
    }
    if {[dict exists $figure max]} { return "at most [dict get $figure max]" }
    if {[dict exists $figure min]} { return "at least [dict get $figure min]" }
    return -
}

proc nester::mc::table {report} {
    set lines [list [format "%s at %s, %d mismatch samples (seeds %d to %d), trim target %.2f uA" \
        [dict get $report design] [dict get $report corner] [dict get $report count] \
        [dict get $report first_seed] [dict get $report last_seed] [dict get $report target_ua]]]
    lappend lines [format "%-16s %-20s %-11s %10s %10s %10s %10s %8s" \
        figure row limits mean sigma least greatest outside]
    dict for {name figure} [dict get $report figures] {
        set row [expr {[dict exists $figure row] ? [dict get $figure row] : "-"}]
        set outside [expr {[dict exists $figure outside] ? [dict get $figure outside] : "-"}]
        lappend lines [format "%-16s %-20s %-11s %10.4g %10.4g %10.4g %10.4g %8s" $name $row \
            [bounds $figure] [dict get $figure mean] [dict get $figure sigma] \
            [dict get $figure least] [dict get $figure greatest] $outside]
    }
    dict for {name figure} [dict get $report figures] {
        if {![dict exists $figure three_sigma]} continue
        set three [dict get $figure three_sigma]
        lappend lines [format "%s three sigma about the mean: %.4g to %.4g, %s the row %s (%s)" $name \
            [dict get $three low] [dict get $three high] \
            [expr {[dict get $three inside] ? "inside" : "outside"}] [dict get $figure row] [bounds $figure]]
    }
    set codes [lmap {code number} [dict get $report codes] { format "%d on %d" $code $number }]
    lappend lines "trim codes: [join $codes {, }]"
    return $lines
}

proc nester::mc::json {report} {
    package require json::write
    set figures {}
    dict for {name figure} [dict get $report figures] {
        set fields {}
        dict for {key value} $figure {
            switch -- $key {
                row - statistic                             { set value [json::write string $value] }
                min - max - mean - sigma - least - greatest { set value [format %.7g $value] }
                three_sigma {
                    set value [json::write object low [format %.7g [dict get $value low]] \
                        high [format %.7g [dict get $value high]] inside [dict get $value inside]]
                }
            }
            lappend fields $key $value
        }
        lappend figures $name [json::write object {*}$fields]
    }
    set samples [lmap sample [dict get $report samples] { json::write object {*}$sample }]
    return [json::write object \
        design     [json::write string [dict get $report design]] \
        corner     [json::write string [dict get $report corner]] \
        count      [dict get $report count] \
        first_seed [dict get $report first_seed] \
        last_seed  [dict get $report last_seed] \
        target_ua  [format %.6g [dict get $report target_ua]] \
        figures    [json::write object {*}$figures] \
        codes      [json::write object {*}[dict get $report codes]] \
        samples    [json::write array {*}$samples]]
}
