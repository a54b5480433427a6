# ---------------------------------------------------------------------------
# gmid.test    gm/ID tables, lookup rules and the operating-point check
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require nester

set out [file join $root build test-gmid]
file delete -force $out
file mkdir $out
set tables $nester::gmid::dir

# Only the tables these tests read are built, and only when missing.
nester::gmid::ensure {
    {sg13_lv_nmos tt 27}
    {sg13_lv_pmos tt 27}
    {sg13_lv_pmos fs 125}
}

proc lookup {args} {
    return [nester::gmid::lookup {*}$args]
}

proc sweep {device process temp l vds} {
    set table [nester::gmid::cached [nester::gmid::table_path $device $process $temp]]
    return [dict get $table sweeps [nester::gmid::key $l $vds]]
}

proc kept {sweep} {
    return [lrange [dict get $sweep rows] [dict get $sweep start] end]
}

proc near {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}]
}

proc same {first second} {
    foreach name [dict keys $first] {
        if {![near [dict get $first $name] [dict get $second $name] 1e-12]} { return 0 }
    }
    return [expr {[lsort [dict keys $first]] eq [lsort [dict keys $second]]}]
}

# ---------------------------------------------------------------------------
# Small case tables
# ---------------------------------------------------------------------------

# Two lengths, two VDS, four VGS points with a falling gm/ID, written by
# this file into build/test-gmid so that each case below is one edit away.
proc case_rows {} {
    set rows {}
    foreach l {0.2 0.5} {
        foreach vds {0.1 0.3} {
            foreach vgs {0.30 0.40 0.50 0.60} {
                set scale [expr {0.2 / $l * (1 + $vds)}]
                lappend rows [format "%g\t%g\t%.2f\t%.6e\t%.6g\t%.6g\t%.6e\t%.6g" $l $vds $vgs \
                    [expr {1e-7 * $scale * exp(10 * ($vgs - 0.3))}] \
                    [expr {25 - 20 * ($vgs - 0.3) / 0.3 - 2 * $vds - ($l - 0.2)}] \
                    [expr {0.5 / $l / (1 + 3 * $vds)}] \
                    [expr {1e-15 * $l * (1 + $vgs)}] \
                    [expr {0.05 + 0.5 * ($vgs - 0.3)}]]
            }
        }
    }
    return $rows
}

proc case_table {name rows} {
    set path [file join $::out $name.tsv]
    nester::util::write_file $path [join [linsert $rows 0 [join $nester::gmid::columns \t]] \n]\n
    return $path
}

set rows [case_rows]
set good [case_table good $rows]
set reversed [case_table reversed [lreverse $rows]]
set cell [case_table cell [lreplace $rows 5 5 [string map {17.7333 1.2.3} [lindex $rows 5]]]]
set short [case_table short [lreplace $rows 9 9 [join [lrange [split [lindex $rows 9] \t] 0 6] \t]]]
set gap [case_table gap [lsearch -all -inline -not -glob $rows "0.5\t0.3\t*"]]
set blank [case_table blank [linsert $rows 4 ""]]
set negative [case_table negative [lreplace $rows 2 2 [string map {1.92308 -1.92308} [lindex $rows 2]]]]

test gmid-case-loads {} -body {
    set table [nester::gmid::load $good]
    list [dict get $table lengths] [dict get $table drains] [dict size [dict get $table sweeps]]
} -result {{0.2 0.5} {0.1 0.3} 4}

test gmid-garbled-cell {} -body {
    nester::gmid::load $cell
} -returnCodes error -match glob -result {*cell.tsv line 7: '1.2.3' is not a number}

test gmid-short-row {} -body {
    nester::gmid::load $short
} -returnCodes error -match glob -result {*short.tsv line 11: 7 cells, not 8}

test gmid-blank-row {} -body {
    nester::gmid::load $blank
} -returnCodes error -match glob -result {*blank.tsv line 6: 0 cells, not 8}

test gmid-negative-gds {} -body {
    nester::gmid::load $negative
} -returnCodes error -match glob -result {*negative.tsv: gds/ID at L 0.2 um, VDS 0.1 V, VGS 0.50 V is not positive}

test gmid-missing-sweep {} -body {
    nester::gmid::load $gap
} -returnCodes error -match glob -result {*gap.tsv: no sweep at L 0.5 um, VDS 0.3 V}

test gmid-missing-case {} -body {
    nester::gmid::load [file join $out none.tsv]
} -returnCodes error -match glob -result {gm/ID table */none.tsv is missing (run laz-nester tables)}

test gmid-rows-in-either-order {} -body {
    set first [nester::gmid::find [nester::gmid::load $good] 0.3 0.2 idw 2e-7]
    set second [nester::gmid::find [nester::gmid::load $reversed] 0.3 0.2 idw 2e-7]
    same $first $second
} -result 1

test gmid-neighbours-in-either-order {} -body {
    set table [nester::gmid::load $good]
    set short [nester::gmid::find $table 0.2 0.1 gmid 15]
    set long [nester::gmid::find $table 0.5 0.1 gmid 15]
    same [nester::gmid::blend 0.3 [list 0.2 $short 0.5 $long] log] \
        [nester::gmid::blend 0.3 [list 0.5 $long 0.2 $short] log]
} -result 1

test gmid-log-length-scale {} -body {
    set table [nester::gmid::load $good]
    set result [nester::gmid::find $table [expr {sqrt(0.2 * 0.5)}] 0.1 vgs 0.3]
    near [dict get $result gmid] [expr {(24.8 + 24.5) / 2}]
} -result 1

# ---------------------------------------------------------------------------
# Rules on a single sweep
# ---------------------------------------------------------------------------

# rows {vgs idw gmid gdsid cggw vdsat}
proc case_sweep {gmids idws} {
    set rows {}
    set vgs 0.0
    foreach gmid $gmids idw $idws {
        lappend rows [list $vgs $idw $gmid 0.1 1e-15 0.1]
        set vgs [expr {$vgs + 0.1}]
    }
    return [dict create rows $rows start 0]
}

test gmid-kept-start-last-rise {} -body {
    nester::gmid::kept_start {{0 1 20} {.1 2 25} {.2 3 24} {.3 4 26} {.4 5 22} {.5 6 10}}
} -result 3

test gmid-kept-start-falling {} -body {
    nester::gmid::kept_start {{0 1 26} {.1 2 25} {.2 3 24}}
} -result 0

test gmid-two-roots {} -body {
    nester::gmid::point [case_sweep {20 25 24 26 10} {1e-9 1e-8 1e-7 1e-6 1e-5}] gmid 25.5
} -returnCodes error -match glob -result {refused: gmid 25.5 has 2 roots in the kept range (VGS 0.275, 0.303 V)}

test gmid-plateau-just-inside {} -body {
    # points within 2 % of 20 span a factor of 1.9 in ID/W
    format %.4f [dict get [nester::gmid::point \
        [case_sweep {21 20.3 19.7 15} {1e-7 1.9e-7 3.61e-7 1e-5}] gmid 20] vgs]
} -result 0.1500

test gmid-plateau-just-past {} -body {
    # the same with a factor of 2.1
    nester::gmid::point [case_sweep {21 20.3 19.7 15} {1e-7 1e-7 2.1e-7 1e-5}] gmid 20
} -returnCodes error -match glob -result {refused: gm/ID 20 lies on a plateau*factor of 2.1*}

test gmid-idw-two-roots {} -body {
    nester::gmid::point [case_sweep {25 24 23 22} {1e-7 1e-6 1e-7 1e-6}] idw 5e-7
} -returnCodes error -match glob -result {refused: idw 5e-7 has 3 roots*}

# ---------------------------------------------------------------------------
# Built tables
# ---------------------------------------------------------------------------

test gmid-table-header {} -body {
    set text [nester::util::read_file [nester::gmid::table_path sg13_lv_nmos tt 27]]
    set lines [split [string trim $text] \n]
    list [lindex $lines 0] [llength $lines]
} -result [list "l_um\tvds(V)\tvgs(V)\tid_w(A/um)\tgm_id(1/V)\tgds_id(1/V)\tcgg_w(F/um)\tvdsat(V)" 24207]

test gmid-temperature-names {} -body {
    list [nester::gmid::temp_tag 27] [nester::gmid::temp_tag 125] [nester::gmid::temp_tag -40] \
        [file tail [nester::gmid::table_path sg13_lv_pmos sf -40]]
} -result {27 125 m40 sg13_lv_pmos_sf_m40.tsv}

test gmid-other-temperature {} -body {
    lookup sg13_lv_nmos tt 85 0.5 0.3 vgs 0.5
} -returnCodes error -match glob -result {no gm/ID table for temperature '85'*}

test gmid-wrong-kit {} -body {
    lookup sg13_lv_nmos nokit 27 0.5 0.3 vgs 0.5
} -returnCodes error -result {no gm/ID table for process 'nokit'}

test gmid-bad-axis {} -body {
    lookup sg13_lv_nmos tt 27 0.5 0.3 gm 1e-3
} -returnCodes error -result {lookup by 'gm': use vgs, idw or gmid}

test gmid-missing-table {} -body {
    set nester::gmid::dir [file join $out nowhere]
    try {
        lookup sg13_lv_nmos tt 27 0.5 0.3 vgs 0.5
    } finally {
        set nester::gmid::dir $tables
    }
} -returnCodes error -match glob -result {gm/ID table */nowhere/sg13_lv_nmos_tt_27.tsv is missing*}

test gmid-garbled-table {} -body {
    set copy [file join $out garbled]
    file mkdir $copy
    set text [nester::util::read_file [nester::gmid::table_path sg13_lv_nmos tt 27]]
    set lines [split $text \n]
    set lines [lreplace $lines 500 500 [string map {e- x-} [lindex $lines 500]]]
    nester::util::write_file $copy/sg13_lv_nmos_tt_27.tsv [join $lines \n]
    set nester::gmid::dir $copy
    try {
        lookup sg13_lv_nmos tt 27 0.5 0.3 vgs 0.5
    } finally {
        set nester::gmid::dir $tables
    }
} -returnCodes error -match glob -result {*sg13_lv_nmos_tt_27.tsv line 501: * is not a number}

test gmid-truncated-table {} -body {
    set copy [file join $out truncated]
    file mkdir $copy
    set text [nester::util::read_file [nester::gmid::table_path sg13_lv_nmos tt 27]]
    nester::util::write_file $copy/sg13_lv_nmos_tt_27.tsv \
        [join [lrange [split $text \n] 0 end-40] \n]
    set nester::gmid::dir $copy
    try {
        lookup sg13_lv_nmos tt 27 0.5 0.3 vgs 0.5
    } finally {
        set nester::gmid::dir $tables
    }
} -returnCodes error -match glob -result {*sweep at L 4 um, VDS 1.3 V has other VGS points than the rest}

test gmid-build-fails-writes-nothing {} -body {
    set nester::gmid::dir [file join $out failed]
    set saved $::env(PATH)
    set ::env(PATH) ""
    try {
        set status [catch {nester::gmid::build {{sg13_lv_nmos tt 27}}} message]
    } finally {
        set ::env(PATH) $saved
        set nester::gmid::dir $tables
    }
    list $status [string match "ngspice jobs failed: gmid_sg13_lv_nmos_tt_27_l0.13, *" $message] \
        [glob -nocomplain -directory [file join $out failed] *]
} -result {1 1 {}}

test gmid-tables-usage {} -body {
    nester::cmd_tables -jobs
} -returnCodes error -result {usage: laz-nester tables ?-jobs N? ?-bench PAIRS?}

# ---------------------------------------------------------------------------
# Table edges
# ---------------------------------------------------------------------------

set edge {sg13_lv_nmos tt 27 0.5 0.3}

test gmid-vgs-top {} -body {
    format %.4f [dict get [lookup {*}$edge vgs 1.32] vgs]
} -result 1.3200

test gmid-vgs-past-top {} -body {
    lookup {*}$edge vgs 1.321
} -returnCodes error -match glob -result {refused: VGS 1.321 V outside the kept range*}

test gmid-vgs-below-kept {} -body {
    set start [lindex [kept [sweep {*}$edge]] 0 0]
    list [near [dict get [lookup {*}$edge vgs $start] vgs] $start] \
        [catch {lookup {*}$edge vgs [expr {$start - 0.001}]}]
} -result {1 1}

test gmid-gmid-past-top {} -body {
    set top [lindex [kept [sweep {*}$edge]] 0 2]
    lookup {*}$edge gmid [expr {$top * 1.001}]
} -returnCodes error -match glob -result {refused: gm/ID * outside the kept range*}

test gmid-gmid-past-bottom {} -body {
    set bottom [lindex [kept [sweep {*}$edge]] end 2]
    list [near [dict get [lookup {*}$edge gmid $bottom] vgs] 1.32] \
        [catch {lookup {*}$edge gmid [expr {$bottom * 0.999}]}]
} -result {1 1}

test gmid-idw-below-kept {} -body {
    set start [lindex [kept [sweep {*}$edge]] 0 1]
    list [near [dict get [lookup {*}$edge idw $start] idw] $start] \
        [catch {lookup {*}$edge idw [expr {$start * 0.999}]} message] $message
} -match glob -result {1 1 {refused: ID/W * A/um outside the kept range*}}

test gmid-idw-past-top {} -body {
    set top [lindex [kept [sweep {*}$edge]] end 1]
    list [near [dict get [lookup {*}$edge idw $top] vgs] 1.32] \
        [catch {lookup {*}$edge idw [expr {$top * 1.001}]}]
} -result {1 1}

test gmid-length-edges {} -body {
    list [catch {lookup sg13_lv_nmos tt 27 0.13 0.3 vgs 0.5}] \
        [catch {lookup sg13_lv_nmos tt 27 0.129 0.3 vgs 0.5} low] \
        [catch {lookup sg13_lv_nmos tt 27 4 0.3 vgs 0.5}] \
        [catch {lookup sg13_lv_nmos tt 27 4.01 0.3 vgs 0.5} high] $low $high
} -result {0 1 0 1 {refused: L (um) 0.129 outside the table (0.13 to 4)} {refused: L (um) 4.01 outside the table (0.13 to 4)}}

test gmid-drain-edges {} -body {
    list [catch {lookup sg13_lv_nmos tt 27 0.5 0.05 vgs 0.5}] \
        [catch {lookup sg13_lv_nmos tt 27 0.5 0.049 vgs 0.5} low] \
        [catch {lookup sg13_lv_nmos tt 27 0.5 1.3 vgs 0.5}] \
        [catch {lookup sg13_lv_nmos tt 27 0.5 1.301 vgs 0.5} high] $low $high
} -result {0 1 0 1 {refused: VDS (V) 0.049 outside the table (0.05 to 1.3)} {refused: VDS (V) 1.301 outside the table (0.05 to 1.3)}}

test gmid-drain-grid {} -body {
    set table [nester::gmid::cached [nester::gmid::table_path sg13_lv_pmos tt 27]]
    set drains [dict get $table drains]
    list [llength $drains] [lindex $drains 0] [lindex $drains end] \
        [near [expr {[lindex $drains 5] - [lindex $drains 4]}] 0.05 1e-6]
} -result {26 0.05 1.3 1}

test gmid-not-a-number {} -body {
    lookup sg13_lv_nmos tt 27 0.5 0.3 idw NaN
} -returnCodes error -result {lookup: idw 'NaN' is not a number}

# ---------------------------------------------------------------------------
# Design review finding 8
# ---------------------------------------------------------------------------

# PMOS fs 125 C, L 0.5 um, gm/ID 20 also has a leakage root near VGS 0.035 V.
# The strong-inversion root is returned.
test gmid-finding8-pmos-fs-hot {} -body {
    set raw [dict get [sweep sg13_lv_pmos fs 125 0.5 0.6] rows]
    set result [lookup sg13_lv_pmos fs 125 0.5 0.6 gmid 20]
    puts "finding 8, PMOS fs 125 C L 0.5 um gm/ID 20: VGS [format %.3f [dict get $result vgs]] V"
    list [expr {[lindex $raw 0 2] < 20}] [expr {[dict get $result vgs] > 0.25}] \
        [expr {[dict get $result vgs] < 0.32}] [near [dict get $result gmid] 20]
} -result {1 1 1 1}

# PMOS tt 27 C, L 1 um, gm/ID 27 crosses at VGS 0 and again past the peak.
# The strong-inversion root is returned.
test gmid-finding8-pmos-tt-long {} -body {
    set raw [dict get [sweep sg13_lv_pmos tt 27 1 0.6] rows]
    set result [lookup sg13_lv_pmos tt 27 1 0.6 gmid 27]
    puts "finding 8, PMOS tt 27 C L 1 um gm/ID 27: VGS [format %.3f [dict get $result vgs]] V"
    list [expr {[lindex $raw 0 2] < 27}] [expr {[dict get $result vgs] > 0.3}] \
        [expr {[dict get $result vgs] < 0.35}] [near [dict get $result gmid] 27]
} -result {1 1 1 1}

# NMOS tt 27 C, L 0.13 um, gm/ID 28 lies on the weak-inversion plateau at
# VDS 0.6 V and above the kept peak at VDS 0.3 V. Both are refused.
test gmid-finding8-nmos-plateau {} -body {
    lookup sg13_lv_nmos tt 27 0.13 0.6 gmid 28
} -returnCodes error -match glob -result {refused: gm/ID 28 lies on a plateau*at L 0.13 um, VDS 0.6 V}

test gmid-finding8-nmos-above-peak {} -body {
    lookup sg13_lv_nmos tt 27 0.13 0.3 gmid 28
} -returnCodes error -match glob -result {refused: gm/ID 28 outside the kept range*at L 0.13 um, VDS 0.3 V}

test gmid-finding8-nmos-between {} -body {
    lookup sg13_lv_nmos tt 27 0.13 0.475 gmid 28
} -returnCodes error -match glob -result {refused: *}

# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

test gmid-interior {} -body {
    set result [lookup sg13_lv_nmos tt 27 0.5 0.3 gmid 15]
    dict with result {
        list [expr {$vgs > 0.3 && $vgs < 0.6}] [expr {$idw > 1e-7 && $idw < 1e-4}] \
            [expr {$gdsid > 0 && $gdsid < 5}] [expr {$cggw > 1e-16 && $cggw < 1e-14}] \
            [expr {$vdsat > 0.05 && $vdsat < 0.3}] [near $gm_w [expr {$gmid * $idw}]] \
            [near $gds_w [expr {$gdsid * $idw}]]
    }
} -result {1 1 1 1 1 1 1}

test gmid-between-lengths {} -body {
    set short [lookup sg13_lv_pmos tt 27 0.3 0.3 idw 1e-6]
    set long [lookup sg13_lv_pmos tt 27 0.5 0.3 idw 1e-6]
    set middle [lookup sg13_lv_pmos tt 27 0.4 0.3 idw 1e-6]
    set low [expr {min([dict get $short gmid], [dict get $long gmid])}]
    set high [expr {max([dict get $short gmid], [dict get $long gmid])}]
    list [expr {[dict get $middle gmid] > $low && [dict get $middle gmid] < $high}] \
        [near [dict get $middle idw] 1e-6]
} -result {1 1}

test gmid-between-drains {} -body {
    set low [lookup sg13_lv_nmos tt 27 0.5 0.3 vgs 0.45]
    set high [lookup sg13_lv_nmos tt 27 0.5 0.35 vgs 0.45]
    set middle [lookup sg13_lv_nmos tt 27 0.5 0.325 vgs 0.45]
    near [dict get $middle gdsid] [expr {sqrt([dict get $low gdsid] * [dict get $high gdsid])}]
} -result 1

test gmid-no-memory {} -body {
    set fresh [lookup sg13_lv_pmos tt 27 0.7 0.475 gmid 18]
    lookup sg13_lv_pmos tt 27 0.5 0.3 gmid 18
    lookup sg13_lv_pmos tt 27 1 0.6 gmid 18
    same $fresh [lookup sg13_lv_pmos tt 27 0.7 0.475 gmid 18]
} -result 1

# Names of the figures that miss BOUNDS, one device at VGS 0.5 V, tt, 27 C
proc op_against_table {model l vds bounds} {
    set device [string range $model end-3 end]
    set probe "@n.xm1.n$model"
    set names [list $probe\[gm\] $probe\[ids\] $probe\[gds\]]
    set deck [string map [list l=0.5u l=${l}u "d 0 0.6" "d 0 $vds" "d 0.6" "d $vds"] \
        [nester::util::read_file tests/cases/gmid_op_$device.sp]]
    set op [nester::spice::run test_gmid_op_${device}_l${l}_vds$vds $deck -expect $names]
    lassign [lmap name $names { expr {abs([dict get $op $name])} }] gm ids gds
    set table [lookup $model tt 27 $l $vds vgs 0.5]
    set direct [dict create gm/ID [expr {$gm / $ids}] ID/W [expr {$ids / 10}] gds/W [expr {$gds / 10}]]
    set read [dict create gm/ID [dict get $table gmid] ID/W [dict get $table idw] \
        gds/W [dict get $table gds_w]]
    set failed {}
    foreach {name bound} $bounds {
        set error [expr {abs([dict get $read $name] / [dict get $direct $name] - 1)}]
        if {$error > $bound} { lappend failed $name }
        puts [format "op check %s tt 27 C L %s VGS 0.5 VDS %s: %-5s op %.5g table %.5g (%.2f %%)" \
            $model $l $vds $name [dict get $direct $name] [dict get $read $name] [expr {100 * $error}]]
    }
    return $failed
}

# ---------------------------------------------------------------------------
# Operating-point check
# ---------------------------------------------------------------------------

# The table at one bias point against an .op of one 10 um device.
foreach device {nmos pmos} {
    test gmid-op-check-$device {} -body {
        set model sg13_lv_$device
        set probe "@n.xm1.n$model"
        set names [list $probe\[gm\] $probe\[ids\] $probe\[gds\]]
        set deck [nester::util::read_file tests/cases/gmid_op_$device.sp]
        set op [nester::spice::run test_gmid_op_$device $deck -expect $names]
        lassign [lmap name $names { expr {abs([dict get $op $name])} }] gm ids gds
        set table [lookup $model tt 27 0.5 0.6 vgs 0.5]
        set pairs [list \
            gm/ID  [expr {$gm / $ids}]  [dict get $table gmid] \
            ID/W   [expr {$ids / 10}]   [dict get $table idw] \
            gds/W  [expr {$gds / 10}]   [dict get $table gds_w]]
        set worst 0
        foreach {name direct read} $pairs {
            set error [expr {abs($read / $direct - 1)}]
            set worst [expr {max($worst, $error)}]
            puts [format "op check %s tt 27 C L 0.5 VGS 0.5 VDS 0.6: %-5s op %.5g table %.5g (%.4f %%)" \
                $model $name $direct $read [expr {100 * $error}]]
        }
        expr {$worst < 0.03}
    } -result 1
}

# Between two VDS points of the grid at L 0.5 um (VDS 0.225 and 0.475 V),
# against an .op of the same device
foreach device {nmos pmos} {
    foreach vds {0.225 0.475} {
        test gmid-op-off-grid-$device-$vds {} -body {
            set model sg13_lv_$device
            op_against_table $model 0.5 $vds {gm/ID 0.02 ID/W 0.02 gds/W 0.05}
        } -result {}
    }
}

# Between grid points in both L and VDS (L 0.4 um, VDS 0.475 V). The bounds
# are wider, because L is read between 0.3 and 0.5 um.
foreach device {nmos pmos} {
    test gmid-op-between-$device {} -body {
        op_against_table sg13_lv_$device 0.4 0.475 {gm/ID 0.03 ID/W 0.05 gds/W 0.10}
    } -result {}
}

# ---------------------------------------------------------------------------
# Sweep files of the build
# ---------------------------------------------------------------------------

# A wrdata file of 133 points of sg13_lv_nmos, as ngspice writes it, with
# line LINE (2 is the first row) replaced by TEXT when given
proc sweep_file {name {line 0} {text {}}} {
    set instance @n.xm1.nsg13_lv_nmos
    set lines [list " v-sweep vds#branch $instance\[gm\] $instance\[gds\] $instance\[cgg\] $instance\[vdss\]"]
    for {set index 0} {$index < 133} {incr index} {
        set vgs [expr {0.01 * $index}]
        lappend lines [format " %.8e %.8e %.8e %.8e %.8e %.8e " $vgs [expr {-1e-9 * exp(10 * $vgs)}] \
            [expr {1e-8 * exp(10 * $vgs)}] 1e-9 1e-15 0.1]
    }
    if {$line} { lset lines [expr {$line - 1}] $text }
    set path [file join $::out $name.txt]
    nester::util::write_file $path [join $lines \n]\n
    return $path
}

test gmid-sweep-read {} -body {
    set rows [nester::gmid::read_sweep [sweep_file sweep_good] sg13_lv_nmos]
    list [llength $rows] [format %.3g [lindex $rows 10 1]] [lindex $rows 10 5]
} -result {133 2.72e-09 0.1}

foreach {name cell} {nan nan infinite Inf hex 0x1p3 dotted 1.2.3 signs --1} {
    test gmid-sweep-cell-$name {} -body [format {
        nester::gmid::read_sweep [sweep_file sweep_%s 5 " 3.00000000e-02 %s 1e-8 1e-9 1e-15 0.1 "] sg13_lv_nmos
    } $name $cell] -returnCodes error -match glob -result "*sweep_$name.txt line 5: '$cell' is not a number"
}

test gmid-sweep-five-cells {} -body {
    nester::gmid::read_sweep [sweep_file sweep_five 7 " 5.00000000e-02 -1e-9 1e-8 1e-9 1e-15 "] sg13_lv_nmos
} -returnCodes error -match glob -result {*sweep_five.txt line 7: 5 cells, not 6}

test gmid-sweep-current-not-positive {} -body {
    nester::gmid::read_sweep [sweep_file sweep_sign 4 " 2.00000000e-02 1e-9 1e-8 1e-9 1e-15 0.1 "] sg13_lv_nmos
} -returnCodes error -match glob -result {*sweep_sign.txt line 4: drain current -1e-9 is not positive}

test gmid-sweep-off-grid {} -body {
    nester::gmid::read_sweep [sweep_file sweep_grid 4 " 2.50000000e-02 -1e-9 1e-8 1e-9 1e-15 0.1 "] sg13_lv_nmos
} -returnCodes error -match glob -result {*sweep_grid.txt line 4: VGS 2.50000000e-02 is off the sweep grid}

test gmid-sweep-header {} -body {
    nester::gmid::read_sweep [sweep_file sweep_header 1 " v-sweep vds#branch"] sg13_lv_nmos
} -returnCodes error -match glob -result {*sweep_header.txt: header is not *}

test gmid-sweep-short {} -body {
    set path [sweep_file sweep_short]
    set lines [split [string trimright [nester::util::read_file $path] \n] \n]
    nester::util::write_file $path [join [lrange $lines 0 end-1] \n]\n
    nester::gmid::read_sweep $path sg13_lv_nmos
} -returnCodes error -match glob -result {*sweep_short.txt: 132 points, not 133}

test gmid-sweep-missing {} -body {
    nester::gmid::read_sweep [file join $out no_sweep.txt] sg13_lv_nmos
} -returnCodes error -match glob -result {missing file *no_sweep.txt}

# The table lines of one run: L and VDS, then the table's columns
test gmid-table-lines {} -body {
    set folder [file join $out run_lines]
    file mkdir $folder
    set saved $nester::gmid::drains
    set nester::gmid::drains {0.05}
    try {
        file copy -force [sweep_file sweep_lines] [file join $folder sweep1.txt]
        set lines [nester::gmid::table_lines sg13_lv_nmos 0.5 $folder {rows1 133}]
    } finally {
        set nester::gmid::drains $saved
    }
    list [llength $lines] [lindex $lines 10]
} -result [list 133 "0.5\t0.05\t0.10\t2.718282e-10\t10\t0.367879\t1.000000e-16\t0.1"]

test gmid-table-lines-point-count {} -body {
    set saved $nester::gmid::drains
    set nester::gmid::drains {0.05}
    try {
        nester::gmid::table_lines sg13_lv_nmos 0.5 [file join $out run_lines] {rows1 120}
    } finally {
        set nester::gmid::drains $saved
    }
} -returnCodes error -result {sweep 1 has 120 points, not 133}

cleanupTests
