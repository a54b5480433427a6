# ---------------------------------------------------------------------------
# trim.tcl    idle-current trim from supply-current readings
# ---------------------------------------------------------------------------

namespace eval nester::trim {
    variable codes             8
    variable middle            3
    variable output_nets       {out gp vdd}
    variable typical_sections  {mos tt res typ cap typ hbt typ dio tt}
    variable most_jobs         6
    variable witness_spread    1e-4
}

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

# Every finger of the output PMOS of CELL, with its drain on out, gate on
# gp and source on vdd. An extracted netlist renumbers devices and writes
# the source first at times, so they are found by their nets.
proc nester::trim::output_devices {text cell} {
    variable output_nets
    lassign $output_nets drain gate source
    lassign [nester::classab::subcircuit $text $cell] lines first last
    set names {}
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        set device [nester::classab::transistor [lindex $lines $index]]
        if {$device eq ""} continue
        lassign $device name d g s b model
        if {$model ne "sg13_lv_pmos"} continue
        if {[string tolower $g] ne $gate ||
                [lsort [string tolower [list $d $s]]] ne [lsort [list $drain $source]]} continue
        if {![string match -nocase x* $name]} {
            error "output device $name of $cell is not a subcircuit instance, so its current cannot be probed"
        }
        lappend names $name
    }
    if {![llength $names]} {
        error "no PMOS of $cell has drain $drain, gate $gate and source $source"
    }
    return $names
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# The typical die of a corner header, with every model section of the kit
# at its typical value and the temperature and supply of the corner kept
proc nester::trim::typical {header} {
    variable typical_sections
    set lines {}
    foreach line $header {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .lib]} {
            if {[llength $words] != 3 ||
                    ![regexp -nocase {^([a-z]+)_[a-z]+(_mismatch|_stat)?$} [lindex $words 2] -> kind] ||
                    ![dict exists $typical_sections [string tolower $kind]]} {
                error "cannot make a typical header from '$line'"
            }
            set kind [string tolower $kind]
            set line ".lib [lindex $words 1] ${kind}_[dict get $typical_sections $kind]"
        }
        lappend lines $line
    }
    return $lines
}

# The amplifier at idle in unity-gain feedback, stepped through the codes
# with alter and op in one run, so every code sees the mismatch drawn at
# the parse. A witness NMOS outside the amplifier is printed at every code
# to show that the draw held. The vdd pin current leaves out the bias
# current, which the bench's source takes from the same supply.
proc nester::trim::deck {cell header netlist settings vdd seed devices} {
    variable codes
    set ibias [dict get $settings ibias]
    set lines [list "* trim calibration of $cell" ".option seed=$seed"]

    # The first Newton pass of some mismatch draws hits a singular matrix
    # inside the rppd model, and ngspice recovers by gmin stepping. Starting
    # with gmin stepping reaches the same point without a warning that the
    # log reader would count as an error.
    lappend lines ".option noopiter" {*}$header ".include $netlist"
    lappend lines {*}[nester::simulate::follower $settings {}] \
        "vwitness witness  0        {vdd/2}" \
        "xwitness witness  witness  0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1"
    lappend lines "x1 vdd 0 cm out out ibias trim0 trim1 trim2 $cell" .control

    set probes [lmap name $devices { format {abs(@n.x1.%s.nsg13_lv_pmos[ids])} [string tolower $name] }]
    for {set code 0} {$code < $codes} {incr code} {
        for {set bit 0} {$bit < 3} {incr bit} {
            lappend lines "alter vtrim$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        lappend lines op \
            "let idd_$code = -i(vdd) - $ibias" \
            "let iq_$code = [join $probes { + }]" \
            "let witness_$code = abs(i(vwitness))" \
            "print idd_$code iq_$code witness_$code"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Names the deck prints
proc nester::trim::printed {} {
    variable codes
    set names {}
    for {set code 0} {$code < $codes} {incr code} { lappend names idd_$code iq_$code witness_$code }
    return $names
}

# The readings of one run as lists over the codes. A witness that moved
# means the codes saw different dies, and the run is refused. Another die
# moves it by a percent or more, while the operating points of an
# extracted netlist leave it within a few parts per million.
proc nester::trim::readings {values} {
    variable codes
    variable witness_spread
    set readings [dict create idd {} iq {} witness {}]
    for {set code 0} {$code < $codes} {incr code} {
        foreach key {idd iq witness} {
            if {![dict exists $values ${key}_$code]} { error "${key}_$code missing from output" }
            dict lappend readings $key [dict get $values ${key}_$code]
        }
    }
    set witness [dict get $readings witness]
    set least [tcl::mathfunc::min {*}$witness]
    set most [tcl::mathfunc::max {*}$witness]
    if {$most <= 0} { error "witness current is not positive ([join $witness {, }])" }
    if {($most - $least) / $most > $witness_spread} {
        error "witness current changed between codes ([join $witness {, }]), so the codes saw different dies"
    }
    return $readings
}

# ---------------------------------------------------------------------------
# Calibration
# ---------------------------------------------------------------------------

proc nester::trim::slope {values} {
    set count [llength $values]
    if {$count < 2} { error "a slope needs two readings, not $count" }
    set mean_x [expr {($count - 1) / 2.0}]
    set mean_y [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set covariance 0.0
    set variance 0.0
    for {set x 0} {$x < $count} {incr x} {
        set covariance [expr {$covariance + ($x - $mean_x) * ([lindex $values $x] - $mean_y)}]
        set variance [expr {$variance + ($x - $mean_x) ** 2}]
    }
    return [expr {$covariance / $variance}]
}

# The die's idle current at each code, from the vdd pin current alone. Its
# least-squares slope over the codes, against the slope of the typical die
# at the same temperature and supply, scales the typical die's idle current.
# A slope does not see the branches that do not follow the code, so a die
# whose other branches run high is trimmed like any other. It does not see
# an offset of the minimum selector either, which stays in the trimmed
# spread. Returns the slope ratio and the estimates.
proc nester::trim::estimate {die reference} {
    set reference_slope [slope [dict get $reference idd]]
    if {$reference_slope <= 0} {
        error "the typical die's supply current does not rise with the code"
    }
    set ratio [expr {[slope [dict get $die idd]] / $reference_slope}]
    if {$ratio <= 0} { error "the die's supply current does not rise with the code" }
    return [list $ratio [lmap current [dict get $reference iq] { expr {$ratio * $current} }]]
}

# The code whose estimate lies nearest the target. Of two codes equally
# near, the lower is taken. A target beyond every estimate is out of reach
# below or above, and the end code is returned.
proc nester::trim::pick {estimates target} {
    set code -1
    set best {}
    for {set index 0} {$index < [llength $estimates]} {incr index} {
        set distance [expr {abs([lindex $estimates $index] - $target)}]
        if {$best eq "" || $distance < $best - 1e-9 * abs($target)} {
            set code $index
            set best $distance
        }
    }
    if {$code < 0} { error "no estimate to pick from" }
    set reach inside
    if {$target < [tcl::mathfunc::min {*}$estimates]} {
        set reach below
    } elseif {$target > [tcl::mathfunc::max {*}$estimates]} {
        set reach above
    }
    return [dict create code $code reach $reach]
}

# The trim of one die. Its own idle current only scores the pick.
proc nester::trim::result {die reference target} {
    variable middle
    lassign [estimate $die $reference] ratio estimates
    set picked [pick $estimates $target]
    set code [dict get $picked code]
    set trimmed [lindex [dict get $die iq] $code]
    set untrimmed [lindex [dict get $die iq] $middle]
    return [dict create \
        code                $code \
        reach               [dict get $picked reach] \
        ratio               $ratio \
        untrimmed_ua        [expr {1e6 * $untrimmed}] \
        trimmed_ua          [expr {1e6 * $trimmed}] \
        error_untrimmed_pct [expr {100 * (double($untrimmed) / $target - 1)}] \
        error_pct           [expr {100 * (double($trimmed) / $target - 1)}] \
        idd_ua              [lmap value [dict get $die idd] { expr {1e6 * $value} }] \
        iq_ua               [lmap value [dict get $die iq] { expr {1e6 * $value} }] \
        estimate_ua         [lmap value $estimates { expr {1e6 * $value} }]]
}

# Figures of the sign-off bench
proc nester::trim::bench_figures {result} {
    return [dict create \
        iq_error_pct    [format %.6g [expr {abs([dict get $result error_pct])}]] \
        iq_ua           [format %.6g [dict get $result trimmed_ua]] \
        code            [dict get $result code] \
        iq_untrimmed_ua [format %.6g [dict get $result untrimmed_ua]]]
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

proc nester::trim::target {sizing design} {
    if {![dict exists $sizing benches iq_device]} { error "sizing has no benches iq_device" }
    set device [dict get $sizing benches iq_device]
    if {![dict exists $sizing cells $design devices $device id]} {
        error "sizing has no idle current of $design $device"
    }
    set current [dict get $sizing cells $design devices $device id]
    if {![nester::util::is_number $current] || $current <= 0} {
        error "idle current of $device in the sizing is not a positive number: '$current'"
    }
    return $current
}

proc nester::trim::sizing {path design} {
    if {![file isfile $path]} { error "sizing $path is missing (run make size)" }
    set sizing [nester::util::read_dict $path]
    foreach key {ibias load_r load_c} {
        if {![dict exists $sizing benches $key]} { error "sizing $path has no benches $key" }
    }
    target $sizing $design
    return $sizing
}

proc nester::trim::netlist {path} {
    if {![file isfile $path]} { error "netlist $path is missing (run make netlist)" }
    return [file normalize $path]
}

proc nester::trim::usage {design} {
    return "usage: laz-nester trim $design ?-bench? ?-size FILE? ?-netlist FILE?\
        ?-reference FILE? ?-limits FILE? ?-out FILE?"
}

# The typical die is the die's own netlist unless -reference names another
proc nester::trim::options {design arguments defaults} {
    set options [nester::util::options $arguments [dict merge $defaults {-reference {}}] \
        [usage $design] -bench]
    if {[dict get $options -reference] eq ""} {
        dict set options -reference [dict get $options -netlist]
    }
    return $options
}

# ---------------------------------------------------------------------------
# Sign-off bench
# ---------------------------------------------------------------------------

# One run in its own folder, for the bench, which sign-off may start for
# several corners at once
proc nester::trim::run_folder {dir deck} {
    set dir [file normalize $dir]
    try {
        set values [nester::spice::run trim-[file tail $dir] $deck -expect [printed] -dir $dir]
    } on error {message} {
        error "trim run in $dir failed: $message"
    }
    return [readings $values]
}

# The sample's seed as the header sets it, which is the draw sign-off makes,
# or else SIGNOFF_SEED
proc nester::trim::bench_seed {header} {
    foreach line $header {
        if {[regexp -nocase {^\s*\.options?\s.*\mseed\s*=\s*(\S+)} $line -> seed]} {
            if {![string is integer -strict $seed]} { error "SIGNOFF_HEADER sets seed '$seed'" }
            return $seed
        }
    }
    if {![info exists ::env(SIGNOFF_SEED)] || $::env(SIGNOFF_SEED) eq ""} {
        error "no seed: SIGNOFF_HEADER sets none and SIGNOFF_SEED is not set"
    }
    set seed $::env(SIGNOFF_SEED)
    if {![string is integer -strict $seed]} { error "SIGNOFF_SEED is not an integer: '$seed'" }
    return $seed
}

# The die is the netlist that sign-off hands over at its corner and sample.
# The typical die is the design's netlist at the same temperature and
# supply, with every model section at its typical value.
proc nester::trim::bench {design options} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![nester::util::is_number $vdd] || $vdd <= 0} { error "SIGNOFF_VDD is not a supply: '$vdd'" }

    set sizing [sizing [dict get $options -size] $design]
    set settings [dict get $sizing benches]
    set die_netlist [netlist $::env(SIGNOFF_NETLIST)]
    set reference_netlist [netlist [dict get $options -reference]]
    set header_path [file normalize $::env(SIGNOFF_HEADER)]
    if {![file isfile $header_path]} { error "SIGNOFF_HEADER $header_path is missing" }
    set header [split [string trim [nester::util::read_file $header_path] \n] \n]
    set seed [bench_seed $header]

    set die_devices [output_devices [nester::util::read_file $die_netlist] $design]
    set reference_devices [output_devices [nester::util::read_file $reference_netlist] $design]
    set dir [file normalize $::env(SIGNOFF_DIR)]
    set die [run_folder [file join $dir die] \
        [deck $design [list ".include $header_path"] $die_netlist $settings $vdd $seed $die_devices]]
    set reference [run_folder [file join $dir reference] \
        [deck $design [typical $header] $reference_netlist $settings $vdd $seed $reference_devices]]

    return [bench_figures [judged $die $reference [target $sizing $design]]]
}

# A die whose supply current does not follow the code cannot be trimmed
# and leaves at the middle code, which is the figure it is judged by.
proc nester::trim::judged {die reference target} {
    if {[catch {result $die $reference $target} result]} {
        if {![string match "*does not rise with the code" $result]} { error $result }
        puts "trim: $result, so the code stays at the middle code"
        set result [untrimmed $die $target]
    }
    return $result
}

# The die left at the middle code
proc nester::trim::untrimmed {die target} {
    variable middle
    set current [lindex [dict get $die iq] $middle]
    set error [expr {100 * (double($current) / $target - 1)}]
    return [dict create code $middle trimmed_ua [expr {1e6 * $current}] \
        untrimmed_ua [expr {1e6 * $current}] error_pct $error error_untrimmed_pct $error]
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# Every locked corner, each against the typical die at its temperature and
# supply. The report is written only when every run has succeeded.
proc nester::cmd_trim {args} {
    variable trim::middle
    variable trim::most_jobs
    set design [lindex $args 0]
    if {$design eq "" || [string index $design 0] eq "-"} {
        error [trim::usage DESIGN]
    }
    set defaults [dict create \
        -size      [file join $nester::root build size $design.tcl] \
        -netlist   [file join $nester::root build spice flat $design.spice] \
        -limits    [file join $nester::root signoff $design.limits.toml] \
        -out       [file join $nester::root build trim $design.json]]
    set options [trim::options $design [lrange $args 1 end] $defaults]
    if {[dict get $options -bench]} {
        set figures [trim::bench $design $options]
        dict for {name value} $figures { puts "$name = $value" }
        return
    }

    # Inputs
    set sizing [trim::sizing [dict get $options -size] $design]
    set settings [dict get $sizing benches]
    set target [trim::target $sizing $design]
    set die_netlist [trim::netlist [dict get $options -netlist]]
    set reference_netlist [trim::netlist [dict get $options -reference]]
    set die_devices [trim::output_devices [nester::util::read_file $die_netlist] $design]
    set reference_devices [trim::output_devices [nester::util::read_file $reference_netlist] $design]
    set corners [nester::util::corners [dict get $options -limits]]

    # Runs of every corner and its typical die, equal decks once
    set jobs {}
    set runs {}
    set named {}
    foreach corner $corners {
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]
        set header [nester::simulate::header $corner]
        set decks [list die \
            [trim::deck $design $header $die_netlist $settings $vdd 1 $die_devices] \
            reference \
            [trim::deck $design [trim::typical $header] $reference_netlist $settings $vdd 1 \
                $reference_devices]]
        foreach {role deck} $decks {
            if {![dict exists $runs $deck]} {
                set run trim-$design-$name-$role
                dict set runs $deck $run
                lappend jobs [list $run $deck [list -expect [trim::printed]]]
            }
            dict set corner $role [dict get $runs $deck]
        }
        lappend named $corner
    }
    set values [nester::spice::run_many $jobs -jobs [expr {min($most_jobs, [nester::util::parallel_jobs])}]]

    # Picks
    set results {}
    foreach corner $named {
        set die [trim::readings [dict get $values [dict get $corner die]]]
        set reference [trim::readings [dict get $values [dict get $corner reference]]]
        dict set results [dict get $corner name] [trim::result $die $reference $target]
    }
    set report [dict create design $design target_ua [expr {1e6 * $target}] middle_code $middle \
        corners $results spread [trim::spread $results]]
    nester::util::write_file [dict get $options -out] [trim::json $report]\n
    foreach line [trim::table $report] { puts $line }
    return
}

# Least and greatest error over the corners, untrimmed and trimmed
proc nester::trim::spread {results} {
    set spread {}
    foreach {key name} {error_untrimmed_pct untrimmed_pct error_pct trimmed_pct} {
        set errors [lmap {corner result} $results { dict get $result $key }]
        dict set spread $name [dict create min [tcl::mathfunc::min {*}$errors] \
            max [tcl::mathfunc::max {*}$errors]]
    }
    return $spread
}

proc nester::trim::table {report} {
    set middle [dict get $report middle_code]
    set lines [list [format "target %.2f uA, untrimmed at code %d" [dict get $report target_ua] $middle] \
        [format "%-8s %12s %8s %5s %12s %8s  %s" corner untrimmed error code trimmed error reach]]
    dict for {corner result} [dict get $report corners] {
        lappend lines [format "%-8s %9.2f uA %+7.1f%% %5d %9.2f uA %+7.1f%%  %s" $corner \
            [dict get $result untrimmed_ua] [dict get $result error_untrimmed_pct] \
            [dict get $result code] [dict get $result trimmed_ua] [dict get $result error_pct] \
            [dict get $result reach]]
    }
    dict for {name range} [dict get $report spread] {
        lappend lines [format "spread %-13s %+6.1f%% to %+6.1f%%" $name \
            [dict get $range min] [dict get $range max]]
    }
    return $lines
}

# ---------------------------------------------------------------------------
# JSON
# ---------------------------------------------------------------------------

proc nester::trim::json {report} {
    package require json::write
    set corners {}
    dict for {corner result} [dict get $report corners] {
        set fields {}
        dict for {key value} $result {
            switch -- $key {
                reach                         { set value [json::write string $value] }
                idd_ua - iq_ua - estimate_ua  { set value [json::write array {*}$value] }
            }
            lappend fields $key $value
        }
        lappend corners $corner [json::write object {*}$fields]
    }
    set spread {}
    dict for {name range} [dict get $report spread] {
        lappend spread $name [json::write object min [dict get $range min] max [dict get $range max]]
    }
    return [json::write object \
        design      [json::write string [dict get $report design]] \
        target_ua   [dict get $report target_ua] \
        middle_code [dict get $report middle_code] \
        corners     [json::write object {*}$corners] \
        spread      [json::write object {*}$spread]]
}
