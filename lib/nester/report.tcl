# ---------------------------------------------------------------------------
# report.tcl    hand-analysis report of the sized amplifier
# ---------------------------------------------------------------------------

namespace eval nester::report {
    variable corners {tt ss_hot ss_cold ff_cold sf_cold fs_hot}
}

# ---------------------------------------------------------------------------
# Text pieces
# ---------------------------------------------------------------------------

proc nester::report::title {text character} {
    return [list $text [string repeat $character [string length $text]]]
}

# A list-table with a header row
proc nester::report::table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return $lines
}

proc nester::report::number {value format} {
    if {![nester::util::is_number $value]} { error "'$value' is not a number" }
    return [format $format $value]
}

# Inversion level from gm/ID, as read at tt
proc nester::report::region {gmid} {
    if {$gmid >= 20} { return weak }
    if {$gmid >= 10} { return moderate }
    return strong
}

# ---------------------------------------------------------------------------
# Sections
# ---------------------------------------------------------------------------

proc nester::report::devices {celldict} {
    set rows {}
    dict for {name device} [dict get $celldict devices] {
        set model [dict get $device model]
        switch -- $model {
            rppd {
                lappend rows [list $name rppd "[dict get $device w] x [dict get $device l]" 1 \
                    "[number [expr {[dict get $device r] / 1e3}] %.2f] kOhm" - - - - -]
                continue
            }
            cap_cmim {
                set units [expr {[dict exists $device units] ? [dict get $device units] : 1}]
                lappend rows [list $name cap_cmim "[dict get $device w] x [dict get $device l]" $units \
                    "[number [expr {[dict get $device c] * 1e12}] %.3f] pF" - - - - -]
                continue
            }
        }
        set kind [expr {$model eq "sg13_lv_nmos" ? "nmos" : "pmos"}]
        set units [dict get $device units]
        set width [expr {$units * [dict get $device w]}]
        if {![dict exists $device id]} {
            lappend rows [list $name $kind "[format %.2f $width] x [dict get $device l]" $units \
                - - - - - [dict get $device role]]
            continue
        }
        lappend rows [list $name $kind "[format %.2f $width] x [dict get $device l]" $units \
            "[number [expr {[dict get $device id] * 1e6}] %.2f] uA" \
            [number [dict get $device gmid] %.1f] \
            "[number [expr {[dict get $device gm] * 1e6}] %.1f] uS" \
            "[number [expr {[dict get $device gds] * 1e6}] %.3f] uS" \
            [region [dict get $device gmid]] [dict get $device role]]
    }
    return [table {Device Kind {W x L (um)} Fingers {ID or value} gm/ID gm gds Region Role} $rows]
}

# Gain of each stage from the tt network: gm over the conductance at its
# output node, the output stage into the load as well
proc nester::report::stages {network load_r} {
    dict with network {}
    set rows [list \
        [list 1 gm40 n1 [format %.1f [expr {$gm40 * 1e6}]] [format %.1f [expr {20 * log10($gm40 / $go1)}]]] \
        [list 2 gm240 n2a [format %.1f [expr {$gm240 * 1e6}]] [format %.1f [expr {20 * log10($gm240 / $go2a)}]]] \
        [list 2 gm250 n2b [format %.1f [expr {$gm250 * 1e6}]] [format %.1f [expr {20 * log10($gm250 / $go2b)}]]] \
        [list 3 gm300 gp [format %.1f [expr {$gm300 * 1e6}]] [format %.1f [expr {20 * log10($gm300 / $go3p)}]]] \
        [list 3 gm310 gn [format %.1f [expr {$gm310 * 1e6}]] [format %.1f [expr {20 * log10($gm310 / $go3n)}]]] \
        [list 4 "gm400 + gm410" out [format %.1f [expr {($gm400 + $gm410) * 1e6}]] \
            [format %.1f [expr {20 * log10(($gm400 + $gm410) / ($go4 + 1.0 / $load_r))}]]]]
    return [table {Stage Transconductance {Output node} {gm (uS)} {Gain (dB)}} $rows]
}

proc nester::report::rules {rules dimensioning} {
    dict with rules {}
    set rows [list \
        [list (5) "gm20 Cm3 / (Cm1 Cm2) = gm10 / (2 cl)" \
            [format "%.3g rad/s against %.3g rad/s" $rule5_left $rule5_right] \
            [format "%.2f times" [expr {$rule5_left / $rule5_right}]]] \
        [list (6) "gm40 / Cm3 <= gm10 / (4 cl)" \
            [format "%.3g rad/s against %.3g rad/s" $rule6_wt $rule6_bound] \
            [format "margin %.2f" $rule6_margin]] \
        [list (7) "gm30 / Cm3 > gm10 / cl" \
            [format "%.3g rad/s against %.3g rad/s" $rule7_left $rule7_bound] \
            [format "%.2f times" $rule7_factor]]]
    return [table {Rule Condition Reached Ratio} $rows]
}

proc nester::report::predictions {predicted simulated {corners {}}} {
    if {![llength $corners]} { set corners $nester::report::corners }
    set rows {}
    foreach {figure bench name label scale format} {
        ugf_hz           openloop ugf_hz           {UGF (MHz)}            1e-6 %.2f
        phase_margin_deg loop     phase_margin_deg {Phase margin (deg)}   1    %.1f
        gain_db          openloop gain_db          {DC gain (dB)}         1    %.1f
        pole_hz          pole     pole_hz          {Pole gm30/Cm3 (MHz)}  1e-6 %.1f
        midband_db       pole     midband_db       {Mid-band (dB)}        1    %.2f
        iq_a             op       iq_a             {Idle current (uA)}    1e6  %.1f
    } {
        set row [list $label]
        foreach corner $corners {
            if {![dict exists $predicted $corner $figure]} { error "no predicted $figure at $corner" }
            if {![dict exists $simulated $corner $bench $name]} {
                error "no simulated $bench.$name at $corner"
            }
            lappend row "[number [expr {$scale * [dict get $predicted $corner $figure]}] $format] /\
                [number [expr {$scale * [dict get $simulated $corner $bench $name]}] $format]"
        }
        lappend rows $row
    }
    return [table [list Figure {*}$corners] $rows]
}

proc nester::report::mismatch {budget} {
    set labels {
        sense_nmos {NMOS sense path, M590 against M410}
        sense_pmos {PMOS sense path, M560 against M400 and the mirror M570, M580}
        selector   {selector offset against the sense drop}
        stage2     {stage-2 pair, through the correction mirrors and the selector}
        reference  {reference legs against M3}
        resistors  {sense and reference resistors}
        total      {total, the wider sense path with the common terms}
    }
    set rows {}
    dict for {key label} $labels {
        if {![dict exists $budget $key]} { error "mismatch budget has no $key" }
        lappend rows [list $label [format %.2f [expr {100 * [dict get $budget $key]}]]]
    }
    return [table {Source {Sigma of Iq (%)}} $rows]
}

proc nester::report::trim {trim} {
    variable corners
    if {![dict exists $trim corners]} { error "trim results have no corners" }
    set rows {}
    foreach corner $corners {
        if {![dict exists $trim corners $corner]} { error "trim results have no corner $corner" }
        set entry [dict get $trim corners $corner]
        foreach key {untrimmed_ua code trimmed_ua error_pct} {
            if {![dict exists $entry $key]} { error "trim results at $corner have no $key" }
        }
        lappend rows [list $corner [number [dict get $entry untrimmed_ua] %.1f] \
            [dict get $entry code] [number [dict get $entry trimmed_ua] %.1f] \
            [number [dict get $entry error_pct] %+.1f]]
    }
    return [table {Corner {Untrimmed (uA)} Code {Trimmed (uA)} {Error (%)}} $rows]
}

# Each capacitor of an array: its unit, count, target and drawn value
proc nester::report::capacitors {celldict} {
    set rows {}
    dict for {name device} [dict get $celldict devices] {
        if {[dict get $device model] ne "cap_cmim" || ![dict exists $device array]} continue
        foreach key {units w l c c_target deviation_pct} {
            if {![dict exists $device $key]} { error "capacitor $name has no $key" }
        }
        lappend rows [list $name [dict get $device array] [dict get $device units] \
            "[dict get $device w] x [dict get $device l]" \
            [number [expr {1e12 * [dict get $device c_target]}] %.4f] \
            [number [expr {1e12 * [dict get $device c]}] %.4f] \
            [number [dict get $device deviation_pct] %+.2f]]
    }
    if {![llength $rows]} { error "no capacitor is drawn in an array" }
    return [table {Capacitor Array Units {Unit (um)} {Target (pF)} {Drawn (pF)} {Deviation (%)}} $rows]
}

# VDS minus VDSAT at every corner: the least of the devices held to the
# limit, and each exempt device apart
proc nester::report::margins {simulated} {
    variable corners
    set exempt {}
    foreach corner $corners {
        if {![dict exists $simulated $corner op worst_margin_v] ||
                ![dict exists $simulated $corner op worst_device] ||
                ![dict exists $simulated $corner op margins_v] ||
                ![dict exists $simulated $corner op exempt]} {
            error "no operating-point margins at $corner"
        }
        dict for {name kind} [dict get $simulated $corner op exempt] { dict set exempt $name $kind }
    }
    set row [list {Least of the held devices}]
    foreach corner $corners {
        set op [dict get $simulated $corner op]
        lappend row "[number [expr {1000 * [dict get $op worst_margin_v]}] %.1f]\
            ([dict get $op worst_device])"
    }
    set rows [list $row]
    foreach kind {diode switch} {
        foreach name [lsort -dictionary [dict keys $exempt]] {
            if {[dict get $exempt $name] ne $kind} continue
            set row [list "$name ($kind)"]
            foreach corner $corners {
                if {![dict exists $simulated $corner op margins_v $name]} {
                    error "no margin of $name at $corner"
                }
                lappend row [number [expr {1000 * [dict get $simulated $corner op margins_v $name]}] %.1f]
            }
            lappend rows $row
        }
    }
    return [table [list Device {*}$corners] $rows]
}

# Half a code step of the calibration at CODE, as a fraction of the
# current there. The fixed leg drives vref alone, and each switched leg
# adds its units to it.
proc nester::report::half_step {celldict code} {
    set fixed {}
    set unit {}
    dict for {name device} [dict get $celldict devices] {
        if {![dict exists $device role] || [dict get $device role] ne "trim"} continue
        set units [dict get $device units]
        if {[dict get $device d] eq "vref"} {
            set fixed $units
        } elseif {$unit eq "" || $units < $unit} {
            set unit $units
        }
    }
    if {$fixed eq "" || $unit eq ""} { error "the device table has no fixed and switched trim legs" }
    return [expr {0.5 * $unit / ($fixed + $code * $unit)}]
}

# Least class-AB loop gain that keeps the residue of a disturbance of the
# idle current within its share: the loop leaves 1/(1 + T) of it
proc nester::report::loop_gain_min {budget} {
    foreach key {disturbance share} {
        if {![dict exists $budget $key]} { error "class-AB loop budget has no $key" }
        set value [dict get $budget $key]
        if {![nester::util::is_number $value] || $value <= 0} {
            error "class-AB loop budget: $key '$value' is not a positive fraction"
        }
    }
    set loop [expr {[dict get $budget disturbance] / double([dict get $budget share]) - 1}]
    if {$loop <= 0} { error "class-AB loop budget: the share is not below the disturbance" }
    return [dict create loop $loop db [expr {20 * log10($loop)}]]
}

proc nester::report::loop_gain {budget celldict row} {
    set needed [loop_gain_min $budget]
    set middle [expr {100 * [half_step $celldict $nester::trim::middle]}]
    set lowest [expr {100 * [half_step $celldict 0]}]
    set rows [list \
        [list {trimmed idle-current row} [format "%.1f %%" $row]] \
        [list {half code step at the middle code} [format "%.2f %%" $middle]] \
        [list {half code step at the lowest code} [format "%.2f %%" $lowest]] \
        [list {disturbance without the loop} [format "%.0f %%" [expr {100 * [dict get $budget disturbance]}]]] \
        [list {residue allowed to the loop} [format "%.1f %%" [expr {100 * [dict get $budget share]}]]] \
        [list {least loop gain T} [format "%.1f, %.1f dB" [dict get $needed loop] [dict get $needed db]]]]
    return [table {Quantity Value} $rows]
}

# The max of the limits row NAME
proc nester::report::row_max {path name} {
    foreach row [nester::util::tables $path spec] {
        if {[dict exists $row name] && [dict get $row name] eq $name} {
            if {![dict exists $row max] || ![nester::util::is_number [dict get $row max]]} {
                error "$path: row $name has no max"
            }
            return [dict get $row max]
        }
    }
    error "$path has no row $name"
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

proc nester::cmd_report {args} {
    package require json
    set design [lindex $args 0]
    if {$design eq ""} { error "usage: laz-nester report DESIGN ?-out FILE? ?-extracted TABLE?" }
    set options [dict merge [dict create -out build/doc/hand_analysis_$design.rst \
        -limits signoff/$design.limits.toml -extracted doc/$design.extracted.txt] [lrange $args 1 end]]
    set sizing [nester::util::read_dict build/size/$design.tcl]
    set documents {}
    foreach {key path} [list sim build/sim/$design.json trim build/trim/$design.json] {
        if {![file isfile $path]} { error "$path is missing (run make [expr {$key eq "sim" ? "simulate" : "trim"}])" }
        if {[catch {json::json2dict [nester::util::read_file $path]} document]} {
            error "$path is not JSON: $document"
        }
        dict set documents $key $document
    }
    set celldict [dict get $sizing cells $design]
    set dims [dict get $sizing dimensioning]
    set predicted [dict get $sizing predicted]

    set lines [list {*}[report::title "$design hand analysis" =] ""]
    lappend lines "This report is written by \`laz-nester report\` from the sizing" \
        "(build/size/$design.tcl), the simulate step (build/sim/$design.json) and" \
        "the trim step (build/trim/$design.json). It is rebuilt with the design, so" \
        "it is not edited by hand." ""

    lappend lines {*}[report::title "1. Dimensioning" =] ""
    lappend lines [format "The compensation is sized for cl = %.2f pF, the load with Cm3 and the\
        output wiring. The table gives the rules of the HNMC paper with the\
        figures reached (Cm1 %.2f pF, Cm2 %.2f pF, Cm3 %.2f pF)." \
        [expr {[dict get $dims cl] * 1e12}] [expr {[dict get $dims cm1] * 1e12}] \
        [expr {[dict get $dims cm2] * 1e12}] [expr {[dict get $dims cm3] * 1e12}]] ""
    lappend lines {*}[report::rules [dict get $sizing rules] $dims] ""

    lappend lines {*}[report::title "2. Devices at tt" =] ""
    lappend lines "Every device is listed with its size and its operating point at tt," \
        "27 C, as the sizer's finger fit simulated it. The region follows gm/ID:" \
        "weak from 20 per volt up, strong under 10." ""
    lappend lines {*}[report::devices $celldict] ""

    lappend lines {*}[report::title "3. Capacitor arrays" =] ""
    lappend lines "Each array is drawn from one square cap_cmim unit, and each capacitor" \
        "takes the whole number of units nearest its target. The rules, the" \
        "network check and the predictions take the drawn values." ""
    lappend lines {*}[report::capacitors $celldict] ""

    lappend lines {*}[report::title "4. Stage gains at tt" =] ""
    lappend lines "The gain of each stage is its transconductance over the conductance" \
        "of its output node in the sizer's small-signal network." ""
    lappend lines {*}[report::stages [dict get $predicted tt network] [dict get $sizing benches load_r]] ""

    lappend lines {*}[report::title "5. Predicted and simulated figures" =] ""
    lappend lines "Each cell gives the sizer's prediction and the simulated figure of the" \
        "schematic at that corner, with the trim code of the benches." ""
    lappend lines {*}[report::predictions $predicted [dict get $documents sim corners]] ""
    lappend lines {*}[report::title "5.1 After extraction" -] ""
    set extracted [dict get $options -extracted]
    if {[file isfile $extracted]} {
        lassign [nester::predict::read_table [nester::util::read_file $extracted]] \
            corners moved measured
        lappend lines "The table is the committed copy, $extracted, of the one that" \
            "\`make predict-extracted\` writes from the sign-off run on the extracted" \
            "netlist, and \`make test\` fails when the table of its own sign-off run" \
            "differs from it. Each cell gives the prediction, moved by the wiring" \
            "that extraction puts on the network's nodes, and the figure of the" \
            "extracted netlist; the idle current is not moved." ""
        lappend lines {*}[report::predictions $moved $measured $corners] ""
    } else {
        lappend lines "No table of a sign-off run ($extracted) is committed, so the" \
            "predictions are not given against the extracted netlist here." ""
    }

    lappend lines {*}[report::title "6. Mismatch budget of the idle current" =] ""
    lappend lines "The sigmas come from the kit's Pelgrom coefficients for the devices'" \
        "areas and gm/ID at tt." ""
    lappend lines {*}[report::mismatch [dict get $sizing mismatch]] ""

    lappend lines {*}[report::title "7. Trim" =] ""
    if {![dict exists $dims reference_scale]} { error "the sizing has no reference_scale" }
    lappend lines "The calibration picks the code at every corner. The untrimmed current" \
        "is that of the middle code. The sizer scales the reference legs by" \
        [format "%.3f, which puts the idle current that it predicts at tt with the" [dict get $dims reference_scale]] \
        "middle code on the target." ""
    lappend lines {*}[report::trim [dict get $documents trim]] ""

    lappend lines {*}[report::title "8. Operating-point margins" =] ""
    lappend lines "Every device whose drain is not tied to its gate is held to 50 mV of" \
        "VDS minus VDSAT at every corner, with the trim code of the benches. A" \
        "diode is saturated whenever it conducts, and a trim switch passes the" \
        "current that the leg below it sets, so both are listed apart and not" \
        "held. A switched-off leg is not held either. Figures are in mV." ""
    lappend lines {*}[report::margins [dict get $documents sim corners]] ""

    lappend lines {*}[report::title "9. Class-AB loop gain" =] ""
    if {![dict exists $sizing classab_loop]} { error "the sizing has no class-AB loop budget" }
    set needed [report::loop_gain_min [dict get $sizing classab_loop]]
    lappend lines "Without the class-AB loop nothing but the levels of n2a and n2b sets" \
        "the idle current, so the loop is held against a disturbance of the whole" \
        "idle current and leaves 1/(1 + T) of it. The residue must fit into the" \
        "trimmed idle-current row beside the half code step of the calibration." \
        [format "This needs a loop gain of at least %.1f dB, which the own row" [dict get $needed db]] \
        "classab_loop_gain holds at its least figure of idle, full source and full" \
        "sink at 1 Hz." ""
    lappend lines {*}[report::loop_gain [dict get $sizing classab_loop] $celldict \
        [report::row_max [dict get $options -limits] trimmed_iq]] ""

    nester::util::write_file [dict get $options -out] [join $lines \n]
    return
}
