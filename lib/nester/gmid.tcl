# ---------------------------------------------------------------------------
# gmid.tcl    gm/ID tables of the low-voltage MOS devices
# ---------------------------------------------------------------------------

namespace eval nester::gmid {
    variable devices    {sg13_lv_nmos sg13_lv_pmos}
    variable processes  {tt ss ff sf fs}
    variable temps      {27 125 -40}
    variable lengths    {0.13 0.2 0.3 0.5 1 2 4}
    variable drains     {}
    variable vgs_stop   1.32
    variable vgs_step   0.01
    variable points     133
    variable width      10
    variable dir        [file join $nester::root build gmid]
    variable columns    {l_um vds(V) vgs(V) id_w(A/um) gm_id(1/V) gds_id(1/V) cgg_w(F/um) vdsat(V)}

    # A gm/ID request is refused as a plateau when the table points within
    # plateau_band of it (relative) span more than plateau_span in ID/W.
    variable plateau_band  0.02
    variable plateau_span  2.0

    variable cache
}

# VDS from 0.05 to 1.3 V in 50 mV steps, because gds read between 0.1, 0.3
# and 0.6 V missed by up to 82 % near 0.2 V
for {set step 1} {$step <= 26} {incr step} {
    lappend nester::gmid::drains [format %g [expr {0.05 * $step}]]
}
unset step

# ---------------------------------------------------------------------------
# Names
# ---------------------------------------------------------------------------

proc nester::gmid::temp_tag {temp} {
    variable temps
    if {$temp eq "m40"} { set temp -40 }
    foreach known $temps {
        if {[string is double -strict $temp] && $temp == $known} {
            return [string map {- m} $known]
        }
    }
    error "no gm/ID table for temperature '$temp' (tables hold $temps)"
}

proc nester::gmid::table_name {device process temp} {
    variable devices
    variable processes
    if {$device ni $devices} { error "no gm/ID table for device '$device'" }
    if {$process ni $processes} { error "no gm/ID table for process '$process'" }
    return ${device}_${process}_[temp_tag $temp]
}

proc nester::gmid::table_path {device process temp} {
    variable dir
    return [file join $dir [table_name $device $process $temp].tsv]
}

# ---------------------------------------------------------------------------
# Sweep decks
# ---------------------------------------------------------------------------

# VGS and VDS are magnitudes. The PMOS source and n-well sit on a 1.32 V
# rail and both sources are written from it downwards.
proc nester::gmid::sweep_deck {device process temp l} {
    variable drains
    variable vgs_stop
    variable vgs_step
    variable width
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set instance @n.xm1.n$device
    set probes "vds#branch $instance\[gm\] $instance\[gds\] $instance\[cgg\] $instance\[vdss\]"

    set lines [list "* gm/ID sweep of $device, mos_$process, $temp C, L $l um" \
        ".lib $models mos_$process" \
        ".temp $temp"]
    if {$device eq "sg13_lv_nmos"} {
        lappend lines "vgs g 0 0" "vds d 0 [lindex $drains 0]" \
            "xm1 d g 0 0 $device w=${width}u l=${l}u ng=1 m=1"
    } else {
        lappend lines "vtop top 0 $vgs_stop" "vgs top g 0" "vds top d [lindex $drains 0]" \
            "xm1 d g top top $device w=${width}u l=${l}u ng=1 m=1"
    }
    lappend lines .control "save $probes" "set wr_singlescale" "set wr_vecnames"
    set index 0
    foreach vds $drains {
        incr index
        if {$index > 1} { lappend lines "alter vds dc=$vds" }
        lappend lines "dc vgs 0 $vgs_stop $vgs_step" \
            "wrdata sweep$index.txt $probes" \
            "let rows$index = length(vds#branch)" \
            "print rows$index"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

proc nester::gmid::run_name {device process temp l} {
    return gmid_[table_name $device $process $temp]_l$l
}

# One wrdata file of a sweep, as rows {vgs id gm gds cgg vdsat}. The drain
# current is the terminal current, leakage included. gm can be negative at
# VGS = 0 in the cold tables, where leakage sets the current.
# Each row is read as a list of six cells that string is double takes and
# that hold only the characters of plain decimal numbers (no Inf, NaN or
# hex), which is looked for once in the whole text and, if found, in each
# row; a row that is not read so is read again cell by cell to name what is
# wrong.
proc nester::gmid::read_sweep {path device} {
    variable points
    variable vgs_step
    set instance @n.xm1.n$device
    set header [list v-sweep vds#branch $instance\[gm\] $instance\[gds\] \
        $instance\[cgg\] $instance\[vdss\]]
    set text [string trimright [nester::util::read_file $path] \n]
    set lines [split $text \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        error "$path: header is not '[join $header { }]'"
    }
    set plain [expr {![regexp {[^-+.0-9eE \t\r\n]} [string range $text [string length [lindex $lines 0]] end]]}]

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set good [expr {![catch {llength $line} count] && $count == 6 &&
            ($plain || ![regexp {[^-+.0-9eE \t\r]} $line])}]
        if {$good} {
            foreach cell $line {
                if {![string is double -strict $cell]} { set good 0; break }
            }
        }
        if {!$good} {
            cells $path $number $line
            error "$path line $number: cannot read '$line'"
        }
        lassign $line vgs branch gm gds cgg vdss
        set id [expr {-$branch}]
        if {$id <= 0} { error "$path line $number: drain current $id is not positive" }
        if {abs($vgs - ($number - 2) * $vgs_step) > 1e-6} {
            error "$path line $number: VGS $vgs is off the sweep grid"
        }
        lappend rows [list $vgs $id $gm $gds $cgg [expr {abs($vdss)}]]
    }
    if {[llength $rows] != $points} { error "$path: [llength $rows] points, not $points" }
    return $rows
}

# The cells of one line of a sweep file, each a plain decimal number, or
# the error that names the first that is not
proc nester::gmid::cells {path number line} {
    set cells [regexp -all -inline {\S+} $line]
    if {[llength $cells] != 6} { error "$path line $number: [llength $cells] cells, not 6" }
    foreach cell $cells {
        if {![nester::util::is_number $cell]} { error "$path line $number: '$cell' is not a number" }
    }
    return $cells
}

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

# The table lines of one run of DEVICE at L in FOLDER, whose printed
# FIGURES give the point count of each sweep
proc nester::gmid::table_lines {device l folder figures} {
    variable drains
    variable points
    variable width
    set lines {}
    set index 0
    foreach vds $drains {
        incr index
        set rows [dict get $figures rows$index]
        if {$rows != $points} { error "sweep $index has $rows points, not $points" }
        set prefix [format "%g\t%g\t" $l $vds]
        foreach row [read_sweep [file join $folder sweep$index.txt] $device] {
            lassign $row vgs id gm gds cgg vdsat
            lappend lines $prefix[format "%.2f\t%.6e\t%.6g\t%.6g\t%.6e\t%.6g" \
                $vgs [expr {$id / $width}] [expr {$gm / $id}] \
                [expr {$gds / $id}] [expr {$cgg / $width}] $vdsat]
        }
    }
    return $lines
}

# TABLES is a list of {DEVICE PROCESS TEMP}. Every table is written to a
# partial name first and renamed only when all sweeps have been read.
proc nester::gmid::build {tables args} {
    variable lengths
    variable drains
    variable width
    variable columns
    variable dir
    variable points
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }

    # Each run's sweep files are read as soon as it ends, while the other
    # runs go on
    set jobs {}
    set expect {}
    for {set index 1} {$index <= [llength $drains]} {incr index} { lappend expect rows$index }
    foreach table $tables {
        lassign $table device process temp
        foreach l $lengths {
            lappend jobs [list [run_name $device $process $temp $l] \
                [sweep_deck $device $process $temp $l] \
                [list -expect $expect -read [list nester::gmid::table_lines $device $l]]]
        }
    }
    set figures [nester::spice::run_many $jobs {*}$args]

    # Tables
    set texts {}
    foreach table $tables {
        lassign $table device process temp
        set lines [list [join $columns \t]]
        foreach l $lengths {
            lappend lines {*}[dict get $figures [run_name $device $process $temp $l] read]
        }
        dict set texts [table_path $device $process $temp] [join $lines \n]\n
    }

    file mkdir $dir
    dict for {path text} $texts { nester::util::write_file $path.partial $text }
    dict for {path text} $texts { file rename -force $path.partial $path }
    return [dict keys $texts]
}

proc nester::gmid::all_tables {} {
    variable devices
    variable processes
    variable temps
    set tables {}
    foreach device $devices {
        foreach process $processes {
            foreach temp $temps { lappend tables [list $device $process $temp] }
        }
    }
    return $tables
}

# The tables that the corners of a limits file read
proc nester::gmid::corner_tables {path} {
    variable devices
    set tables {}
    foreach device $devices {
        foreach corner [nester::util::corners $path] {
            lappend tables [list $device [dict get $corner process] [dict get $corner temp]]
        }
    }
    return [lsort -unique $tables]
}

# Builds the tables of the list that have no file yet
proc nester::gmid::ensure {tables args} {
    set missing {}
    foreach table $tables {
        if {![file isfile [table_path {*}$table]]} { lappend missing $table }
    }
    if {[llength $missing]} { build $missing {*}$args }
    return $missing
}

# The CPU seconds of this process and of its waited-for children
proc nester::gmid::cpu_seconds {} {
    set text [nester::util::read_file /proc/self/stat]
    set fields [string range $text [string last ")" $text]+2 end]
    return [expr {([lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

# The benchmark of the tables step against the same decks run bare by
# ngspice, JOBS at a time: PAIRS paired runs, each table step writing into a
# scratch folder. Returns {WALL_RATIO CPU_RATIO LINES}, the medians.
proc nester::gmid::benchmark {jobs pairs} {
    set scratch [file join $nester::root build bench tables]
    file delete -force $scratch
    set decks [file join $scratch decks]
    set names {}
    foreach table [all_tables] {
        lassign $table device process temp
        foreach l $nester::gmid::lengths {
            set name [run_name $device $process $temp $l]
            nester::spice::prepare [file join $decks $name] [sweep_deck $device $process $temp $l] 1
            lappend names $name
        }
    }
    set ngspice [nester::util::which ngspice]
    if {$ngspice eq ""} { error "ngspice not found on PATH" }
    set command "cd [list $decks] && ls | xargs -P $jobs -I@ sh -c 'cd @ && PDK=ihp-sg13g2 [list $ngspice] -b deck.sp -o run.log >/dev/null 2>&1'"
    set lines {}
    set walls {}
    set cpus {}
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        set cpu [cpu_seconds]
        set start [clock milliseconds]
        exec sh -c $command
        set bare_wall [expr {([clock milliseconds] - $start) / 1000.0}]
        set bare_cpu [expr {[cpu_seconds] - $cpu}]
        foreach name $names {
            if {![file isfile [file join $decks $name sweep1.txt]]} { error "bare run $name wrote no sweep" }
        }

        set saved $nester::gmid::dir
        set nester::gmid::dir [file join $scratch gmid]
        set cpu [cpu_seconds]
        set start [clock milliseconds]
        try {
            build [all_tables] -jobs $jobs
        } finally {
            set nester::gmid::dir $saved
        }
        set step_wall [expr {([clock milliseconds] - $start) / 1000.0}]
        set step_cpu [expr {[cpu_seconds] - $cpu}]
        lappend walls [expr {$step_wall / $bare_wall}]
        lappend cpus [expr {$step_cpu / $bare_cpu}]
        lappend lines [format "pair %d: bare %.1f s wall, %.1f s CPU; tables step %.1f s wall, %.1f s CPU; ratios %.2f wall, %.2f CPU" \
            $pair $bare_wall $bare_cpu $step_wall $step_cpu [lindex $walls end] [lindex $cpus end]]
    }
    set middle [expr {($pairs - 1) / 2}]
    return [list [lindex [lsort -real $walls] $middle] [lindex [lsort -real $cpus] $middle] $lines]
}

proc nester::cmd_tables {args} {
    set usage "usage: laz-nester tables ?-jobs N? ?-bench PAIRS?"
    if {[llength $args] % 2} { error $usage }
    set jobs {}
    set pairs {}
    foreach {key value} $args {
        if {$key ni {-jobs -bench} || ![string is integer -strict $value] || $value < 1} { error $usage }
        if {$key eq "-jobs"} { set jobs $value } else { set pairs $value }
    }
    if {$pairs ne ""} {
        if {$jobs eq ""} { set jobs [nester::util::parallel_jobs] }
        lassign [gmid::benchmark $jobs $pairs] wall cpu lines
        foreach line $lines { puts "laz-nester tables: $line" }
        puts [format "laz-nester tables: %d decks, %d at a time: median ratio to bare ngspice %.2f wall, %.2f CPU" \
            [expr {[llength [gmid::all_tables]] * [llength $gmid::lengths]}] $jobs $wall $cpu]
        return
    }
    set options [expr {$jobs eq "" ? {} : [list -jobs $jobs]}]
    set start [clock milliseconds]
    set paths [gmid::build [gmid::all_tables] {*}$options]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "laz-nester tables: %d tables in %s, %.1f s" [llength $paths] $gmid::dir $seconds]
    return
}

# ---------------------------------------------------------------------------
# Load
# ---------------------------------------------------------------------------

proc nester::gmid::key {l vds} {
    return [format "%.6g %.6g" $l $vds]
}

# A table as a dict: path, lengths, drains, and per {L VDS} key the sweep
# rows {vgs idw gmid gdsid cggw vdsat} sorted by VGS with the kept start.
proc nester::gmid::load {path} {
    variable columns
    if {![file isfile $path]} { error "gm/ID table $path is missing (run laz-nester tables)" }
    set lines [split [string trimright [nester::util::read_file $path] \n] \n]
    if {[split [lindex $lines 0] \t] ne $columns} {
        error "$path: header is not '[join $columns { }]'"
    }

    set sweeps {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set cells [split $line \t]
        if {[llength $cells] != [llength $columns]} {
            error "$path line $number: [llength $cells] cells, not [llength $columns]"
        }
        foreach cell $cells {
            if {![nester::util::is_number $cell]} {
                error "$path line $number: '$cell' is not a number"
            }
        }
        lassign $cells l vds vgs idw gmid gdsid cggw vdsat
        if {$l <= 0 || $idw <= 0} { error "$path line $number: L and ID/W must be positive" }
        dict lappend sweeps [key $l $vds] [list $vgs $idw $gmid $gdsid $cggw $vdsat]
    }
    if {[dict size $sweeps] == 0} { error "$path holds no rows" }

    set lengths {}
    set drains {}
    foreach name [dict keys $sweeps] {
        lassign $name l vds
        lappend lengths $l
        lappend drains $vds
    }
    set lengths [lsort -real -unique $lengths]
    set drains [lsort -real -unique $drains]

    set table [dict create path $path lengths $lengths drains $drains]
    set grid {}
    foreach l $lengths {
        foreach vds $drains {
            set name [key $l $vds]
            if {![dict exists $sweeps $name]} { error "$path: no sweep at L $l um, VDS $vds V" }
            set rows [lsort -real -index 0 [dict get $sweeps $name]]
            set vgs [lmap row $rows { lindex $row 0 }]
            if {[llength $vgs] < 3} { error "$path: sweep at L $l um, VDS $vds V has under 3 points" }
            if {[llength [lsort -real -unique $vgs]] != [llength $vgs]} {
                error "$path: sweep at L $l um, VDS $vds V repeats a VGS"
            }
            if {$grid eq ""} {
                set grid $vgs
            } elseif {$vgs ne $grid} {
                error "$path: sweep at L $l um, VDS $vds V has other VGS points than the rest"
            }
            set start [kept_start $rows]
            foreach row [lrange $rows $start end] {
                if {[lindex $row 3] <= 0} {
                    error "$path: gds/ID at L $l um, VDS $vds V, VGS [lindex $row 0] V is not positive"
                }
            }
            dict set table sweeps $name [dict create rows $rows start $start]
        }
    }
    return $table
}

# The kept range of a sweep starts at the last point where gm/ID still rises,
# so gm/ID falls monotonically from there to the top of the sweep. Below that
# point gm/ID is either flat (weak inversion) or set by leakage, which gives
# the second root towards VGS = 0 at 125 C and spurious peaks at a few pA/um
# at -40 C. In every built table the kept range starts at 60 nA/um or less.
proc nester::gmid::kept_start {rows} {
    set start 0
    for {set index 1} {$index < [llength $rows]} {incr index} {
        if {[lindex $rows $index 2] > [lindex $rows $index-1 2]} { set start $index }
    }
    return $start
}

# Tables are read again when the file changes
proc nester::gmid::cached {path} {
    variable cache
    if {![file isfile $path]} { error "gm/ID table $path is missing (run laz-nester tables)" }
    set stamp [list [file mtime $path] [file size $path]]
    if {![info exists cache($path)] || [lindex $cache($path) 0] ne $stamp} {
        set cache($path) [list $stamp [load $path]]
    }
    return [lindex $cache($path) 1]
}

# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------

proc nester::gmid::lookup {device process temp l vds by value} {
    variable lengths
    variable drains
    set path [table_path $device $process $temp]
    set table [cached $path]
    if {[dict get $table lengths] ne $lengths || [dict get $table drains] ne $drains} {
        error "$path does not hold lengths $lengths um at VDS $drains V"
    }
    return [find $table $l $vds $by $value]
}

proc nester::gmid::refuse {message} {
    return -code error -errorcode {NESTER GMID REFUSED} "refused: $message"
}

# The one or two grid values around VALUE
proc nester::gmid::neighbours {value grid what} {
    set low [lindex $grid 0]
    set high [lindex $grid end]
    set slack [expr {1e-9 * max(abs($low), abs($high))}]
    if {$value < $low - $slack || $value > $high + $slack} {
        refuse "$what $value outside the table ($low to $high)"
    }
    foreach point $grid {
        if {abs($value - $point) <= $slack} { return [list $point] }
    }
    foreach below [lrange $grid 0 end-1] above [lrange $grid 1 end] {
        if {$value > $below && $value < $above} { return [list $below $above] }
    }
    error "no grid interval holds $what $value"
}

proc nester::gmid::find {table l vds by value} {
    if {$by ni {vgs idw gmid}} { error "lookup by '$by': use vgs, idw or gmid" }
    foreach {name number} [list L $l VDS $vds $by $value] {
        if {![nester::util::is_number $number]} {
            error "lookup: $name '$number' is not a number"
        }
    }

    set ls [neighbours $l [dict get $table lengths] "L (um)"]
    set vs [neighbours $vds [dict get $table drains] "VDS (V)"]
    set byl {}
    foreach gridl $ls {
        set byv {}
        foreach gridv $vs {
            set sweep [dict get $table sweeps [key $gridl $gridv]]
            try {
                set point [point $sweep $by $value]
            } trap {NESTER GMID REFUSED} {message failure} {
                return -code error -errorcode [dict get $failure -errorcode] \
                    "refused: [string range $message 9 end] at L $gridl um, VDS $gridv V"
            }
            lappend byv $gridv $point
        }
        lappend byl $gridl [blend $vds $byv linear]
    }
    set result [blend $l $byl log]
    dict set result gm_w [expr {[dict get $result gmid] * [dict get $result idw]}]
    dict set result gds_w [expr {[dict get $result gdsid] * [dict get $result idw]}]
    return $result
}

# Interpolation between one or two neighbours {x result ...}. The pairs are
# sorted first, so the answer does not depend on the order they come in.
# ID/W and gds/ID are blended in log scale, because gds/ID falls tenfold from
# VDS 0.1 to 0.3 V and a linear blend overstates it by up to 300 %.
proc nester::gmid::blend {x pairs scale} {
    set sorted [lsort -real -index 0 [lmap {at result} $pairs { list $at $result }]]
    if {[llength $sorted] == 1} { return [lindex $sorted 0 1] }
    if {[llength $sorted] != 2} { error "blend takes one or two neighbours" }
    lassign $sorted first second
    lassign $first x1 r1
    lassign $second x2 r2
    if {$scale eq "log"} {
        set t [expr {log($x / $x1) / log($x2 / $x1)}]
    } else {
        set t [expr {($x - $x1) / double($x2 - $x1)}]
    }
    set result {}
    foreach name {vgs idw gmid gdsid cggw vdsat} {
        set a [dict get $r1 $name]
        set b [dict get $r2 $name]
        if {$name in {idw gdsid}} {
            dict set result $name [expr {exp(log($a) + $t * (log($b) - log($a)))}]
        } else {
            dict set result $name [expr {$a + $t * ($b - $a)}]
        }
    }
    return $result
}

# One sweep, at a table L and VDS
proc nester::gmid::point {sweep by value} {
    set rows [lrange [dict get $sweep rows] [dict get $sweep start] end]
    set vgs [lmap row $rows { lindex $row 0 }]
    set idw [lmap row $rows { lindex $row 1 }]
    set gmid [lmap row $rows { lindex $row 2 }]

    switch -- $by {
        vgs {
            set low [lindex $vgs 0]
            set high [lindex $vgs end]
            if {$value < $low || $value > $high} {
                set code [expr {$value < $low ? [list VGS_LOW $low] : {}}]
                return -code error -errorcode [list NESTER GMID REFUSED {*}$code] \
                    "refused: VGS $value V outside the kept range $low to $high V"
            }
            set roots [crossings $vgs $value]
        }
        idw {
            if {$value <= 0} { refuse "ID/W $value A/um is not positive" }
            set low [lindex [lsort -real $idw] 0]
            set high [lindex [lsort -real $idw] end]
            if {$value < $low || $value > $high} {
                refuse "ID/W $value A/um outside the kept range [format %.3g $low] to\
                    [format %.3g $high] A/um"
            }
            set roots [crossings [lmap item $idw { expr {log($item)} }] [expr {log($value)}]]
        }
        gmid {
            set low [lindex [lsort -real $gmid] 0]
            set high [lindex [lsort -real $gmid] end]
            if {$value < $low || $value > $high} {
                refuse "gm/ID $value outside the kept range [format %.3g $low] to\
                    [format %.3g $high] 1/V"
            }
            set roots [crossings $gmid $value]
        }
    }
    if {[llength $roots] == 0} { refuse "$by $value is not met in the kept range" }
    if {[llength $roots] > 1} {
        set at [lmap root $roots { format %.3f [row_at $rows $root vgs] }]
        refuse "$by $value has [llength $roots] roots in the kept range (VGS [join $at {, }] V)"
    }
    set result [row_at $rows [lindex $roots 0]]
    if {$by eq "gmid"} { plateau $rows $value $result }
    return $result
}

# Fractional indices where a piecewise-linear sequence meets value
proc nester::gmid::crossings {values value} {
    set roots {}
    set last [expr {[llength $values] - 1}]
    for {set index 0} {$index < $last} {incr index} {
        set a [expr {[lindex $values $index] - $value}]
        set b [expr {[lindex $values $index+1] - $value}]
        if {$a == 0} {
            lappend roots $index
        } elseif {$a * $b < 0} {
            lappend roots [expr {$index + $a / ($a - $b)}]
        }
    }
    if {[lindex $values end] == $value} { lappend roots $last }
    return $roots
}

proc nester::gmid::row_at {rows at {name {}}} {
    set index [expr {min(int(floor($at)), [llength $rows] - 2)}]
    set t [expr {$at - $index}]
    set result {}
    foreach field {vgs idw gmid gdsid cggw vdsat} a [lindex $rows $index] b [lindex $rows $index+1] {
        if {$field eq "idw"} {
            dict set result $field [expr {exp(log($a) + $t * (log($b) - log($a)))}]
        } else {
            dict set result $field [expr {$a + $t * ($b - $a)}]
        }
    }
    if {$name ne ""} { return [dict get $result $name] }
    return $result
}

proc nester::gmid::plateau {rows value result} {
    variable plateau_band
    variable plateau_span
    set low [dict get $result idw]
    set high $low
    set vgs_low [dict get $result vgs]
    set vgs_high $vgs_low
    foreach row $rows {
        lassign $row vgs idw gmid
        if {abs($gmid - $value) > $plateau_band * $value} continue
        set low [expr {min($low, $idw)}]
        set high [expr {max($high, $idw)}]
        set vgs_low [expr {min($vgs_low, $vgs)}]
        set vgs_high [expr {max($vgs_high, $vgs)}]
    }
    if {$high / $low > $plateau_span} {
        refuse [format "gm/ID %g lies on a plateau: within %g %% of it ID/W spans a factor\
            of %.3g (VGS %.3f to %.3f V)" $value [expr {100 * $plateau_band}] \
            [expr {$high / $low}] $vgs_low $vgs_high]
    }
}
