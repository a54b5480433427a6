# ---------------------------------------------------------------------------
# views.tcl    Verilog-A model, its check and the datasheet
# ---------------------------------------------------------------------------

namespace eval nester::views {
    # Each figure that the model carries: the row of the specification
    # that gives it, the bench that measures it and the check's tolerance
    # row             bench     figure            kind     tolerance  printed error
    variable checks {
        dc_gain         openloop  gain_db           ratio    0.20       gain_error_pct
        ugf             openloop  ugf_hz            ratio    0.20       ugf_error_pct
        phase_margin    loop      phase_margin_deg  degrees  8.0        phase_margin_error_deg
        supply_current  supply    idd_ua            ratio    0.20       idd_error_pct
        swing_low       swing     low_v             volts    0.020      swing_low_error_mv
        swing_high      swing     high_v            volts    0.020      swing_high_error_mv
    }
    # The offset parameter is set to each of these and read at a follower's
    # output, in mV.
    variable offsets         {1.0 -1.0}
    variable offset_tolerance 0.1
    # The third pole stands this many times above the unity-gain frequency,
    # so that the loop phase reaches -180 degrees and the gain margin exists.
    variable third_pole 10.0
    variable pins {vdd vss inp inn out ibias trim0 trim1 trim2}
}

# ---------------------------------------------------------------------------
# Model parameters
# ---------------------------------------------------------------------------

proc nester::views::number {name value} {
    if {![nester::util::is_number $value]} { error "$name is '$value', not a number" }
    return [expr {double($value)}]
}

# The parameters of the model from the figures of one corner: gain_db,
# ugf_hz, phase_margin_deg, idd_ua, low_v and high_v. IBIAS is the
# reference current that the benches feed into ibias, which the supply
# figure holds. The poles are solved so that the three-pole loop crosses
# unity at the UGF with the phase margin given.
proc nester::views::parameters {figures ibias} {
    variable third_pole
    foreach name {gain_db ugf_hz phase_margin_deg idd_ua low_v high_v} {
        if {![dict exists $figures $name]} { error "no figure $name" }
        set $name [number $name [dict get $figures $name]]
    }
    set ibias [number ibias $ibias]
    if {$gain_db <= 20} { error "DC gain $gain_db dB is too low for the model" }
    if {$ugf_hz <= 0} { error "UGF $ugf_hz Hz is not positive" }
    if {$low_v < 0 || $high_v < 0} { error "swing distances $low_v and $high_v V must not be negative" }

    set pi [expr {acos(-1)}]
    set degree [expr {$pi / 180}]
    set a0 [expr {pow(10, $gain_db / 20)}]
    set fp3 [expr {$third_pole * $ugf_hz}]
    set fp1 [expr {$ugf_hz / $a0}]
    for {set step 0} {$step < 20} {incr step} {
        set phase2 [expr {(90 - $phase_margin_deg) * $degree - atan($ugf_hz / $fp3) + atan($fp1 / $ugf_hz)}]
        if {$phase2 <= 0} {
            error "phase margin $phase_margin_deg deg leaves no room for the second pole under the third at [format %.3g $fp3] Hz"
        }
        set fp2 [expr {$ugf_hz / tan($phase2)}]
        set poles [expr {sqrt(1 + pow($ugf_hz / $fp2, 2)) * sqrt(1 + pow($ugf_hz / $fp3, 2))}]
        set fp1 [expr {$ugf_hz / sqrt(pow($a0 / $poles, 2) - 1)}]
    }
    set iq [expr {1e-6 * $idd_ua - $ibias}]
    if {$iq <= 0} { error "supply current $idd_ua uA is not above the reference current" }
    return [dict create a0 $a0 fp1 $fp1 fp2 $fp2 fp3 $fp3 iq $iq dlow $low_v dhigh $high_v]
}

# ---------------------------------------------------------------------------
# Model text
# ---------------------------------------------------------------------------

proc nester::views::value {number} { return [format %.6g $number] }

# The Verilog-A module DESIGN_va, with the parameters of DEFAULTS (the
# typical corner) as its defaults. SOURCE names the run they come from.
proc nester::views::model_text {design defaults source} {
    variable pins
    set parameters {}
    foreach {group name meaning} {
        "Small signal" a0    "DC gain (V/V)"
        ""             fp1   "dominant pole (Hz)"
        ""             fp2   "second pole (Hz)"
        ""             fp3   "third pole (Hz)"
        ""             vos   "input offset (V)"
        "Large signal" iq    "supply current besides the reference (A)"
        ""             dlow  "lowest output above vss (V)"
        ""             dhigh "highest output below vdd (V)"
        ""             rout  "output resistance (Ohm)"
        ""             rref  "ibias to vss (Ohm)"
        ""             rtrim "trim pins to vss (Ohm)"
    } {
        switch -- $name {
            vos     { set number 0 }
            rout    { set number 10 }
            rref    { set number 100e3 }
            rtrim   { set number 1e9 }
            default {
                if {![dict exists $defaults $name]} { error "no model parameter $name" }
                set number [value [dict get $defaults $name]]
            }
        }
        if {$group ne ""} {
            if {[llength $parameters]} { lappend parameters "" }
            lappend parameters "    // $group"
        }
        lappend parameters [format "    parameter real %-5s = %-12s // %s" $name $number\; $meaning]
    }
    return [string map [list @DESIGN@ $design @PINS@ [join $pins {, }] @SOURCE@ $source \
        @PARAMETERS@ [join $parameters \n]] {// ---------------------------------------------------------------------------
// @DESIGN@.va    behavioural model of @DESIGN@
// ---------------------------------------------------------------------------
// Written by laz-nester views from @SOURCE@.
// The defaults are the figures at tt. @DESIGN@_corners.spice holds a
// model card for each corner.

`include "disciplines.vams"
`include "constants.vams"

module @DESIGN@_va(@PINS@);
    inout @PINS@;
    electrical @PINS@;
    electrical n1, n2, n3;

@PARAMETERS@

    real half, span, x, target;

    analog begin
        // Supply and control pins
        I(vdd, vss)   <+ iq;
        I(ibias, vss) <+ V(ibias, vss) / rref;
        I(trim0, vss) <+ V(trim0, vss) / rtrim;
        I(trim1, vss) <+ V(trim1, vss) / rtrim;
        I(trim2, vss) <+ V(trim2, vss) / rtrim;

        // Three poles on unit conductances, zero at mid-supply
        I(n1, vss) <+ -a0 * (V(inp, inn) + vos) + V(n1, vss) + ddt(V(n1, vss)) / (`M_TWO_PI * fp1);
        I(n2, vss) <+ -V(n1, vss) + V(n2, vss) + ddt(V(n2, vss)) / (`M_TWO_PI * fp2);
        I(n3, vss) <+ -V(n2, vss) + V(n3, vss) + ddt(V(n3, vss)) / (`M_TWO_PI * fp3);

        // Output limited smoothly to the swing, its current returned at vss
        half = V(vdd, vss) / 2;
        x = V(n3, vss);
        span = (x >= 0) ? half - dhigh : half - dlow;
        target = half + span * tanh(x / span);
        I(out, vss) <+ (V(out, vss) - target) / rout;
    end
endmodule
}]
}

# One model card DESIGN_CORNER for each corner of CORNERS, a list of
# {NAME PARAMETERS}
proc nester::views::cards_text {design corners source} {
    set lines [list \
        "* -------------------------------------------------------------------------" \
        "* ${design}_corners.spice    model cards of $design for each corner" \
        "* -------------------------------------------------------------------------" \
        "* Written by laz-nester views from $source." \
        "* Each card is ${design}_CORNER of the module ${design}_va in $design.va." \
        ""]
    foreach {corner parameters} $corners {
        set values {}
        foreach name {a0 fp1 fp2 fp3 iq dlow dhigh} {
            if {![dict exists $parameters $name]} { error "no model parameter $name at $corner" }
            lappend values "$name=[value [dict get $parameters $name]]"
        }
        lappend lines ".model ${design}_$corner ${design}_va [join $values { }]"
    }
    return [join $lines \n]\n
}

# A subcircuit DESIGN on the model card CARD, so that a bench of the flow
# runs on the model as on the transistors
proc nester::views::wrapper {design card} {
    variable pins
    return [join [list \
        ".subckt $design [join $pins { }]" \
        "Nmodel [join $pins { }] $card" \
        ".ends"] \n]\n
}

# ---------------------------------------------------------------------------
# Compilation
# ---------------------------------------------------------------------------

# OpenVAF compiles SOURCE into OSDI; a failed compile or a missing output
# is an error with OpenVAF's words.
proc nester::views::compile {source osdi} {
    if {[nester::util::which openvaf] eq ""} { error "openvaf is not on PATH" }
    if {![file isfile $source]} { error "model $source is missing" }
    file delete -force $osdi
    file mkdir [file dirname $osdi]
    if {[catch {exec openvaf [file normalize $source] -o [file normalize $osdi] 2>@1} output]} {
        error "openvaf could not compile $source: [string trim $output]"
    }
    if {![file isfile $osdi]} { error "openvaf wrote no $osdi: [string trim $output]" }
    return $osdi
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

# One figure of the model against the extracted netlist, as {ERROR HOLDS}:
# a ratio in %, taken on V/V for a gain in dB, a phase in degrees, a
# voltage in mV.
proc nester::views::compare {figure model extracted} {
    variable checks
    set kind ""
    foreach {row bench name how limit printed} $checks {
        if {$name eq $figure} { lassign [list $how $limit] kind tolerance }
    }
    if {$kind eq ""} { error "no check of figure $figure" }
    set model [number "model $figure" $model]
    set extracted [number "extracted $figure" $extracted]
    switch -- $kind {
        ratio {
            if {[string match *_db $figure]} {
                set ratio [expr {pow(10, ($model - $extracted) / 20)}]
            } else {
                if {$extracted <= 0} { error "extracted $figure $extracted is not positive" }
                set ratio [expr {$model / $extracted}]
            }
            set error [expr {abs($ratio - 1)}]
            return [list [expr {100 * $error}] [expr {$error <= $tolerance}]]
        }
        degrees {
            set error [expr {abs($model - $extracted)}]
            return [list $error [expr {$error <= $tolerance}]]
        }
        volts {
            set error [expr {abs($model - $extracted)}]
            return [list [expr {1000 * $error}] [expr {$error <= $tolerance}]]
        }
    }
    error "unknown comparison '$kind'"
}

# The offset parameter SET against what a follower's output shows, in mV
proc nester::views::compare_offset {set seen} {
    variable offset_tolerance
    set error [expr {abs([number "offset seen" $seen] - [number "offset set" $set])}]
    return [list $error [expr {$error <= $offset_tolerance}]]
}

# ---------------------------------------------------------------------------
# Check bench
# ---------------------------------------------------------------------------

namespace eval nester::views {
    # The flow's benches that the check runs on both netlists, with the
    # figures it reads and the lines that keep the curves of the datasheet
    variable benches {
        openloop  {gain_db ugf_hz}
        loop      {phase_margin_deg}
        supply    {idd_ua}
        swing     {low_v high_v}
        settle    {t_settle_ns}
    }
    variable curves {
        openloop  {let phase_deg = 180/pi*cph(v(out)) ; wrdata @FILE@ gain phase_deg}
        settle    {wrdata @FILE@ v(out)}
    }
}

# A flow bench deck with the lines of its curve written into FILE before
# the end of its control block
proc nester::views::with_curve {deck bench file} {
    variable curves
    if {![dict exists $curves $bench]} { return $deck }
    set lines [split [string map [list @FILE@ $file] [dict get $curves $bench]] \;]
    set at [lsearch -regexp [split $deck \n] {(?i)^\s*\.endc\s*$}]
    if {$at < 0} { error "bench $bench has no .endc line" }
    return [join [linsert [split $deck \n] $at {*}[lmap line $lines { string trim $line }]] \n]
}

# The model card CARD of CARDS, again as NAME with the offset parameter set
# to VOS volts
proc nester::views::offset_card {cards card name vos} {
    if {![regexp -line "^\\.model\\s+$card\\s+(.*)\$" $cards -> rest]} {
        error "no model card $card"
    }
    return ".model $name $rest vos=[value $vos]"
}

# Run by sign-off at each corner: the model card of the corner against the
# extracted netlist that sign-off hands it, on the flow's benches. Prints
# both figures and the error of each, and the offset parameter seen at a
# follower. Each run keeps its curves in its folder for the datasheet.
proc nester::views::bench {design} {
    variable checks
    variable benches
    variable offsets
    lassign [dict values [nester::util::signoff_settings {HEADER NETLIST DIR CORNER}]] header netlist dir corner
    set osdi [file join $nester::root build veriloga $design.osdi]
    set cards [file join $nester::root views veriloga ${design}_corners.spice]
    foreach path [list $osdi $cards] {
        if {![file isfile $path]} { error "$path is missing (run make model)" }
    }
    set card ${design}_$corner
    if {![regexp -line "^\\.model\\s+$card\\s" [nester::util::read_file $cards]]} {
        error "$cards has no card $card"
    }
    set seed [nester::trim::bench_seed [split [nester::util::read_file $header] \n]]

    # Both netlists on every bench
    set model [file join $dir model.spice]
    nester::util::write_file $model "* $design on its model card $card\n.include $cards\n[wrapper $design $card]"
    set jobs {}
    dict for {bench names} $benches {
        set path [file join $nester::root build benches tb_$bench.spice]
        if {![file isfile $path]} { error "bench netlist $path is missing (run make netlist)" }
        set text [nester::util::read_file $path]
        foreach {kind included} [list extracted $netlist model $model] {
            set deck [nester::predict::bench_deck $text $design $seed $header $included]
            set deck [with_curve $deck $bench [file join $dir $kind-$bench.txt]]
            if {$kind eq "model"} { set deck [osdi_deck $deck $osdi] }
            lappend jobs [list model-$kind-$bench $deck [list -expect $names -dir [file join $dir $kind $bench]]]
        }
    }

    # The offset parameter at a follower
    set path [file join $nester::root build benches tb_offset.spice]
    if {![file isfile $path]} { error "bench netlist $path is missing (run make netlist)" }
    set text [nester::util::read_file $path]
    foreach vos $offsets {
        set name [expr {$vos < 0 ? "minus" : "plus"}]
        set shifted [file join $dir model-offset-$name.spice]
        nester::util::write_file $shifted [join [list \
            "* $design on its model card $card with an offset of $vos mV" \
            [offset_card [nester::util::read_file $cards] $card ${card}_$name [expr {$vos / 1000.0}]] \
            [wrapper $design ${card}_$name]] \n]
        set deck [osdi_deck [nester::predict::bench_deck $text $design $seed $header $shifted] $osdi]
        lappend jobs [list model-offset-$name $deck [list -expect vos_mv -dir [file join $dir model offset-$name]]]
    }
    set results [nester::spice::run_many $jobs -jobs 1]

    # Figures
    foreach {row bench figure kind tolerance printed} $checks {
        set extracted [dict get $results model-extracted-$bench $figure]
        set got [dict get $results model-model-$bench $figure]
        lassign [compare $figure $got $extracted] error
        puts "extracted_$figure = [format %.6g $extracted]"
        puts "model_$figure = [format %.6g $got]"
        puts "$printed = [format %.4g $error]"
    }
    set worst 0.0
    foreach vos $offsets {
        set name [expr {$vos < 0 ? "minus" : "plus"}]
        set seen [dict get $results model-offset-$name vos_mv]
        lassign [compare_offset $vos $seen] error
        puts "offset_${name}_mv = [format %.6g $seen]"
        set worst [expr {max($worst, $error)}]
    }
    puts "offset_error_mv = [format %.4g $worst]"
    foreach kind {extracted model} {
        puts "${kind}_t_settle_ns = [format %.6g [dict get $results model-$kind-settle t_settle_ns]]"
    }
    return
}

# A deck that loads the compiled model before it reads the netlist
proc nester::views::osdi_deck {deck osdi} {
    set lines [split $deck \n]
    return [join [linsert $lines 1 ".control" "pre_osdi $osdi" ".endc"] \n]
}

# ---------------------------------------------------------------------------
# Sign-off run
# ---------------------------------------------------------------------------

# The first twelve hex digits of the SHA-256 of PATH, which names the run
proc nester::views::fingerprint {path} {
    package require sha256
    return [string range [sha2::sha256 -hex -file $path] 0 11]
}

# The values of every row of values.csv in RUN, as {ROW {{WHERE VALUE} ...}},
# each measured on the layout
proc nester::views::run_values {run} {
    set csv [file join $run spec values.csv]
    if {![file isfile $csv]} { error "$csv is missing (run make signoff)" }
    set values {}
    dict for {row entries} [nester::predict::values_csv [nester::util::read_file $csv]] {
        foreach entry $entries {
            lassign $entry where value netlist
            if {$netlist ne "layout"} { error "the sign-off run measured $row at $where on the $netlist, not the layout" }
            if {![nester::util::is_number $value]} { error "$row at $where is '$value', not a number" }
            dict lappend values $row [list $where $value]
        }
    }
    return $values
}

# The model's figures at each of CORNERS, as {CORNER {FIGURE VALUE}}
proc nester::views::corner_figures {values corners} {
    variable checks
    set figures {}
    foreach corner $corners {
        foreach {row bench figure kind tolerance printed} $checks {
            if {![dict exists $values $row]} { error "the sign-off run has no row $row" }
            set found [lsearch -inline -index 0 -exact [dict get $values $row] $corner]
            if {$found eq ""} { error "the sign-off run has no $row at $corner" }
            dict set figures $corner $figure [lindex $found 1]
        }
    }
    return $figures
}

# The figures NAMES of a bench log in the sign-off run, read as the runner
# reads an ngspice log
proc nester::views::printed {path names} {
    if {![file isfile $path]} { error "$path is missing" }
    if {[catch {nester::spice::parse_log [nester::util::read_file $path] $names} figures]} {
        error "$path: $figures"
    }
    return [dict filter $figures script {name value} { expr {$name in $names} }]
}

# ---------------------------------------------------------------------------
# Worst corner
# ---------------------------------------------------------------------------

# The value of ENTRIES ({WHERE VALUE} pairs) with the least margin to the
# bounds of ROW, as {WHERE VALUE MARGIN}. The first of equal margins wins.
proc nester::views::worst {row entries} {
    set bounds {}
    foreach key {min max} {
        if {[dict exists $row $key]} { dict set bounds $key [number "$key of [dict get $row name]" [dict get $row $key]] }
    }
    if {![dict size $bounds]} { error "row [dict get $row name] has neither min nor max" }
    if {![llength $entries]} { error "row [dict get $row name] has no value" }
    set least {}
    foreach entry $entries {
        lassign $entry where value
        set value [number "[dict get $row name] at $where" $value]
        set margins {}
        if {[dict exists $bounds min]} { lappend margins [expr {$value - [dict get $bounds min]}] }
        if {[dict exists $bounds max]} { lappend margins [expr {[dict get $bounds max] - $value}] }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$least eq "" || $margin < [lindex $least 2]} { set least [list $where $value $margin] }
    }
    return $least
}

# ---------------------------------------------------------------------------
# Quantities
# ---------------------------------------------------------------------------

# A value in the unit of its row, as the datasheet writes it: frequencies
# in kHz or MHz, small voltages in mV
proc nester::views::quantity {value unit} {
    set value [number value $value]
    switch -- $unit {
        Hz {
            if {abs($value) >= 1e6} { return "[format %.3g [expr {$value / 1e6}]] MHz" }
            if {abs($value) >= 1e3} { return "[format %.3g [expr {$value / 1e3}]] kHz" }
        }
        V {
            if {abs($value) < 1} { return "[format %.3g [expr {$value * 1e3}]] mV" }
        }
        um2 { return "[format %.0f $value] um2" }
    }
    return "[format %.4g $value] $unit"
}

proc nester::views::bounds_text {row} {
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[quantity [dict get $row min] $unit] to [quantity [dict get $row max] $unit]"
    }
    if {[dict exists $row min]} { return "at least [quantity [dict get $row min] $unit]" }
    return "at most [quantity [dict get $row max] $unit]"
}

# ---------------------------------------------------------------------------
# reStructuredText
# ---------------------------------------------------------------------------

# A grid table from a header row and body rows
proc nester::views::grid {header body} {
    set widths [lmap cell $header { string length $cell }]
    foreach line $body {
        if {[llength $line] != [llength $header]} { error "table row '$line' has not [llength $header] cells" }
        set index 0
        foreach cell $line {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule "+[join [lmap width $widths { string repeat - [expr {$width + 2}] }] +]+"
    set heavy [string map {- =} $rule]
    set lines [list $rule]
    foreach line [list $header] after [list $heavy] {
        lappend lines "| [join [lmap cell $line width $widths { format %-*s $width $cell }] { | }] |" $after
    }
    foreach line $body {
        lappend lines "| [join [lmap cell $line width $widths { format %-*s $width $cell }] { | }] |" $rule
    }
    return [join $lines \n]
}

proc nester::views::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]"
}

proc nester::views::paragraph {text} {
    return [string trim [regsub -all {\s+} $text " "]]
}

# A paragraph of the design's own words under KEY
proc nester::views::design_words {words key} {
    if {![dict exists $words $key]} { error "the datasheet's words have no $key" }
    return [paragraph [dict get $words $key]]
}

# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

# Columns of a curve that ngspice's wrdata wrote, rounded to five digits so
# that the drawing does not follow the last bits of a run, and thinned to
# at most POINTS rows. wrdata writes the scale before each vector, so
# COLUMNS picks the ones to keep.
proc nester::views::curve {path columns {points 400}} {
    if {![file isfile $path]} { error "curve $path is missing" }
    set rows [split [string trim [nester::util::read_file $path]] \n]
    set step [expr {max(1, int(ceil([llength $rows] / double($points))))}]
    set kept {}
    for {set index 0} {$index < [llength $rows]} {incr index $step} { lappend kept [lindex $rows $index] }
    if {($index - $step) != [llength $rows] - 1} { lappend kept [lindex $rows end] }
    set lines {}
    foreach line $kept {
        set words [regexp -all -inline {\S+} $line]
        set cells {}
        foreach column $columns {
            set word [lindex $words $column]
            if {![nester::util::is_number $word]} { error "$path: cannot read '$line'" }
            lappend cells [format %.5g $word]
        }
        lappend lines [join $cells " "]
    }
    if {[llength $lines] < 2} { error "curve $path has fewer than two points" }
    return [join $lines \n]\n
}

# The gnuplot lines of one plot of CURVES, each {FILE COLUMNS TITLE STYLE}
proc nester::views::plot_line {curves} {
    set parts {}
    foreach curve $curves {
        lassign $curve file using title style
        lappend parts "\"$file\" using $using with lines $style title \"$title\""
    }
    return "plot [join $parts ", \\\n     "]"
}

# Bode and step plots of the extracted netlist and the model at tt and at
# the worst corner of each, from the model bench's curves in RUN, drawn by
# gnuplot as SVG into OUT
proc nester::views::plots {run bode_worst step_worst out} {
    if {[nester::util::which gnuplot] eq ""} { error "gnuplot is not on PATH" }
    set data [file join $out data]
    file delete -force $data
    file mkdir $data
    set colours {tt #1f4e9c worst #c0392b}
    set bode {}
    set step {}
    # The step keeps more points, so that the ringing after each edge shows.
    foreach {bench columns points worst} [list openloop {0 1 3} 400 $bode_worst settle {0 1} 1200 $step_worst] {
        set corners [expr {$worst eq "tt" ? "tt" : [list tt $worst]}]
        foreach corner $corners {
            set colour [dict get $colours [expr {$corner eq "tt" ? "tt" : "worst"}]]
            foreach kind {extracted model} {
                set file data/$kind-$bench-$corner.dat
                nester::util::write_file [file join $out $file] \
                    [curve [file join $run spec model $corner $kind-$bench.txt] $columns $points]
                set style [expr {$kind eq "model" ? "dt 2 lw 1.5 lc rgb \"$colour\"" : "lw 2 lc rgb \"$colour\""}]
                if {$bench eq "openloop"} {
                    lappend bode [list $file @ "$kind, $corner" $style]
                } else {
                    lappend step [list $file {($1*1e6):2} "$kind, $corner" $style]
                }
            }
        }
    }
    set gain [lmap curve $bode { lreplace $curve 1 1 1:2 }]
    set phase [lmap curve $bode { lreplace $curve 1 1 1:3 }]
    set script [join [list \
        "cd \"[file normalize $out]\"" \
        "set terminal svg size 800,640 noenhanced font \"sans,12\" background rgb \"white\"" \
        "set output \"bode.svg\"" \
        "set multiplot layout 2,1" \
        "set logscale x" \
        "set format x \"%.0e\"" \
        "set grid" \
        "set key top right" \
        "set ylabel \"open-loop gain (dB)\"" \
        [plot_line $gain] \
        "set ylabel \"open-loop phase (deg)\"" \
        "set xlabel \"frequency (Hz)\"" \
        [plot_line $phase] \
        "unset multiplot" \
        "set output \"step.svg\"" \
        "unset logscale x" \
        "set format x \"%g\"" \
        "set key right center" \
        "set xlabel \"time (us)\"" \
        "set ylabel \"output (V)\"" \
        [plot_line $step] \
        "set output"] \n]\n
    nester::util::write_file [file join $out plots.gp] $script
    file delete -force [file join $out bode.svg] [file join $out step.svg]
    if {[catch {exec gnuplot [file join $out plots.gp] 2>@1} message]} { error "gnuplot failed: $message" }
    foreach name {bode.svg step.svg} {
        if {![file isfile [file join $out $name]]} { error "gnuplot wrote no $name" }
    }
    return
}

# ---------------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------------

# The specification table of ROWS ({name .. min .. max .. unit ..} dicts)
# from VALUES: limit, typical, worst and where, and the verdict. OWN marks
# the project's own rows.
proc nester::views::spec_table {rows values {own 0}} {
    set body {}
    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $values $name]} { error "the sign-off run has no row $name" }
        set entries [dict get $values $name]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        lassign [worst $row $entries] where value margin
        set typical [lsearch -inline -index 0 -exact $entries tt]
        set typical [expr {$typical eq "" ? "" : [quantity [lindex $typical 1] $unit]}]
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
        lappend body [list $name [bounds_text $row] $typical [quantity $value $unit] $where \
            [expr {$own ? "own" : $stretch ? "stretch" : "binding"}] [expr {$margin >= 0 ? "met" : "missed"}]]
    }
    return [grid {Row Limit Typical Worst {Worst at} Kind Verdict} $body]
}

# The worst corner of row NAME of ROWS in VALUES
proc nester::views::worst_corner {rows values name} {
    foreach row $rows {
        if {[dict get $row name] ne $name} continue
        if {![dict exists $values $name]} { error "the sign-off run has no row $name" }
        return [lindex [worst $row [dict get $values $name]] 0]
    }
    error "the specification has no row $name"
}

proc nester::views::trim_table {run corners} {
    set body {}
    foreach corner $corners {
        set figures [printed [file join $run spec trim $corner command.log] \
            {iq_untrimmed_ua code iq_ua iq_error_pct}]
        dict with figures {
            lappend body [list $corner [format %.1f $iq_untrimmed_ua] $code [format %.1f $iq_ua] [format %.2f $iq_error_pct]]
        }
    }
    return [grid {Corner {Untrimmed (uA)} Code {Trimmed (uA)} {Error (%)}} $body]
}

# The model against the extracted netlist at each corner, from the model
# bench's logs in RUN
proc nester::views::model_table {run corners} {
    variable checks
    set names {}
    foreach {row bench figure kind tolerance printed} $checks { lappend names extracted_$figure model_$figure $printed }
    lappend names offset_plus_mv offset_minus_mv
    set body {}
    foreach corner $corners {
        set figures [printed [file join $run spec model $corner command.log] $names]
        set cells [list $corner]
        foreach {figure scale digits} {gain_db 1 %.1f ugf_hz 1e-6 %.2f phase_margin_deg 1 %.1f idd_ua 1 %.0f low_v 1e3 %.1f high_v 1e3 %.1f} {
            lappend cells "[format $digits [expr {$scale * [dict get $figures extracted_$figure]}]] /\
                [format $digits [expr {$scale * [dict get $figures model_$figure]}]]"
        }
        lappend cells [format "%+.3f / %+.3f" [dict get $figures offset_plus_mv] [dict get $figures offset_minus_mv]]
        lappend body $cells
    }
    return [grid {Corner {Gain (dB)} {UGF (MHz)} {PM (deg)} {IDD (uA)} {Low (mV)} {High (mV)} {Offset at +1 / -1 mV}} $body]
}

# The model bench runs the flow's benches on the extracted netlist once
# more. Its figures must be sign-off's own, FIGURES, at every corner, or the
# two runs did not see the same netlist.
proc nester::views::same_netlist {run figures} {
    variable checks
    dict for {corner values} $figures {
        set names [lmap {row bench figure kind tolerance printed} $checks { string cat extracted_ $figure }]
        set printed [printed [file join $run spec model $corner command.log] $names]
        foreach {row bench figure kind tolerance name} $checks {
            set own [dict get $values $figure]
            set again [dict get $printed extracted_$figure]
            if {abs($again - $own) > 1e-5 * max(abs($own), 1e-3)} {
                error "the model bench read $figure = $again at $corner, where sign-off read $own"
            }
        }
    }
}

proc nester::views::lef_size {path} {
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [nester::util::read_file $path] -> width height]} {
        error "$path has no SIZE line"
    }
    return [list [number width $width] [number height $height]]
}

# The datasheet from the words of WORDS, the sign-off run in RUN with its
# VALUES and FINGERPRINT, the rows of LOCKED and OWN, the corners, the Monte
# Carlo summary MC and the LEF's size
proc nester::views::datasheet {design words run values fingerprint locked own corners mc size} {
    variable pins
    set names [lmap corner $corners { dict get $corner name }]
    set sections {}

    set title [string trim [dict get $words title]]
    lappend sections ".. Written by laz-nester views $design from the sign-off run named below." \
        "[string repeat = [string length $title]]\n$title\n[string repeat = [string length $title]]"
    lappend sections [paragraph [dict get $words summary]]
    lappend sections [paragraph "The figures of this datasheet were measured by the sign-off run\
        (`signoff run signoff/$design.toml`) on the extracted netlist at each corner of section 2. That\
        run's spec/values.csv has the SHA-256 $fingerprint. The mismatch figures of section 6 come from\
        `make mc`, at the commit that its summary names."]

    # Pins
    set described {}
    foreach {pin direction description} [dict get $words pins] {
        if {$pin ni $pins} { error "pin $pin of the datasheet's words is not a pin of the model" }
        dict set described $pin [list $pin $direction $description]
    }
    set body {}
    foreach pin $pins {
        if {![dict exists $described $pin]} { error "the datasheet's words have no pin $pin" }
        lappend body [dict get $described $pin]
    }
    lappend sections [heading "1. Pins" -] \
        "The pins are listed in the order of the symbol, the LEF and the model." \
        [grid {Pin Direction Description} $body]

    # Words of sections 2 and 5
    set conditions [design_words $words conditions]
    set trim [design_words $words trim]

    # Conditions
    set body {}
    foreach corner $corners {
        set passives [expr {[dict exists $corner res] ? "res [dict get $corner res], cap [dict get $corner cap]" : "typical"}]
        lappend body [list [dict get $corner name] [dict get $corner process] "[dict get $corner vdd] V" \
            "[dict get $corner temp] C" $passives]
    }
    lappend sections [heading "2. Operating conditions" -] \
        [paragraph "Every figure holds at the corners below. The output is loaded by 10 kOhm in parallel\
            with 10 pF returned to VDD/2, the input common mode is VDD/2, and ibias carries 5 uA."] \
        [grid {Corner Process VDD Temperature Passives} $body] \
        $conditions

    # Specification
    lappend sections [heading "3. Electrical characteristics" -] \
        [paragraph "Table 3.1 gives each row of the specification with its limit, its value at tt, and its\
            worst value with the corner or sample set where it occurs. A stretch row gates no release."] \
        "**Table 3.1** Specification" \
        [spec_table $locked $values] \
        [paragraph "Table 3.2 gives the design's own rows: the class-AB loop, the pole of the stage-2\
            amplifier, the sizer's predictions against the extracted netlist and the behavioural model\
            against it."] \
        "**Table 3.2** Design rows" \
        [spec_table $own $values 1]

    # Curves
    set bode [worst_corner $locked $values phase_margin]
    set step [worst_corner $locked $values settling]
    lappend sections [heading "4. Frequency and step response" -] \
        [paragraph "Figure 4.1 shows the open-loop gain and phase of the extracted netlist at tt and at\
            $bode, the corner of the least phase margin, with the behavioural model of section 9 dashed."] \
        ".. figure:: datasheet/bode.svg\n   :width: 100%\n\n   **Figure 4.1** Open-loop gain and phase" \
        [paragraph "Figure 4.2 shows the output for a 100 mV input step in unity-gain feedback, rising\
            and falling, at tt and at $step, the corner of the longest settling time."] \
        ".. figure:: datasheet/step.svg\n   :width: 100%\n\n   **Figure 4.2** Step response in unity-gain feedback"

    # Trim
    lappend sections [heading "5. Idle-current trim" -] \
        [paragraph "The calibration runs the amplifier at idle in unity-gain feedback at each of the eight\
            codes and reads the supply current less the reference current. The least-squares slope of\
            that current over the codes, divided by the slope of the simulated typical die at the same\
            supply and temperature, scales the typical die's idle current at each code into an estimate\
            of the block's, and the code whose estimate lies nearest the target is kept. The slope does\
            not see an offset of the minimum selector, which stays in the trimmed current."] \
        $trim \
        [paragraph "Table 5.1 gives the idle current of the output stage at the middle code and after\
            trim."] \
        "**Table 5.1** Trim at each corner" \
        [trim_table $run $names]

    # Mismatch
    lappend sections [heading "6. Mismatch" -] \
        [paragraph "Sign-off runs 30 mismatch samples. `make mc` runs 200 at tt on the schematic, and\
            its summary follows as written."] \
        "::\n\n[join [lmap line [split [string trimright $mc \n] \n] { string cat "    " $line }] \n]"

    # Layout
    lassign $size width height
    set area [lindex [dict get $values area] 0 1]
    lappend sections [heading "7. Layout" -] \
        [paragraph "The layout measures [format %.2f $width] um by [format %.2f $height] um, [format %.0f $area]\
            um2 in all. Figure 7.1 shows the floorplan with the pins, and Figure 7.2 the schematic of the\
            top cell."] \
        ".. figure:: datasheet/floorplan.svg\n   :width: 100%\n\n   **Figure 7.1** Floorplan" \
        ".. figure:: datasheet/schematic.svg\n   :width: 100%\n\n   **Figure 7.2** Schematic of the top cell"

    # Model
    set usage [join [list \
        "    .control" \
        "    pre_osdi $design.osdi" \
        "    .endc" \
        "    .include ${design}_corners.spice" \
        "    .subckt $design [join $pins { }]" \
        "    Nmodel [join $pins { }] ${design}_tt" \
        "    .ends"] \n]
    set body [list \
        [list symbol xschem/$design.sym "xschem, with the repository's xschem folder on the library path"] \
        [list LEF views/lef/$design.lef "placement and routing, pins on their own metal"] \
        [list model views/veriloga/$design.va "ngspice through OSDI, after OpenVAF"] \
        [list {model cards} views/veriloga/${design}_corners.spice "one card of the model for each corner"]]
    lappend sections [heading "8. Views" -] \
        [paragraph "The block is handed over in the views of Table 8.1. A parent schematic finds the symbol\
            once the repository's xschem folder is on xschem's library path, for example through\
            XSCHEM_USER_LIBRARY_PATH, which the kit's xschemrc appends."] \
        "**Table 8.1** Views" \
        [grid {View File Use} $body]
    lappend sections [heading "9. Behavioural model" -] \
        [paragraph "views/veriloga/$design.va is a Verilog-A model of the block with three poles, the DC\
            gain, the output swing, the supply current and an input offset parameter vos. Its defaults\
            are the figures at tt, and views/veriloga/${design}_corners.spice holds a card for each\
            corner. OpenVAF compiles it (`openvaf $design.va`), and ngspice loads it as below."] \
        "::\n\n$usage" \
        [paragraph "The model draws its supply current from vdd to vss, returns the output current at\
            vss and sinks the reference current at ibias through 100 kOhm. It has no slew limit, so it\
            settles faster than the block. Its three poles are real, so it leaves out the resonance of\
            the inner stages above the unity-gain frequency and overstates the gain margin. A load\
            other than that of section 2 must be checked on the extracted netlist. Table 9.1 compares\
            it with the extracted netlist on the same benches, each cell extracted / model, and gives\
            the output of a follower with vos at +1 and -1 mV."] \
        "**Table 9.1** Model against the extracted netlist" \
        [model_table $run $names]

    return [join $sections \n\n]\n
}

# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

proc nester::cmd_model {args} {
    set usage "usage: laz-nester model DESIGN ?-bench?"
    lassign $args design flag
    if {$design eq "" || [llength $args] > 2 || ($flag ne "" && $flag ne "-bench")} { error $usage }
    if {$flag eq "-bench"} { return [views::bench $design] }
    views::compile [file join $nester::root views veriloga $design.va] \
        [file join $nester::root build veriloga $design.osdi]
    return
}

# The model and the datasheet from the last sign-off run, into build
proc nester::cmd_views {args} {
    set design [lindex $args 0]
    if {$design eq "" || [llength $args] != 1} { error "usage: laz-nester views DESIGN" }
    set root $nester::root
    set run [file join $root build signoff $design]
    set limits [file join $root signoff $design.limits.toml]
    set config [file join $root signoff $design.toml]
    set corners [nester::util::corners $limits]
    set names [lmap corner $corners { dict get $corner name }]
    if {"tt" ni $names} { error "$limits has no corner tt" }
    set csv [file join $run spec values.csv]
    if {![file isfile $csv]} { error "$csv is missing (run make signoff)" }
    set fingerprint [views::fingerprint $csv]
    set source "the sign-off run whose spec/values.csv has the SHA-256 $fingerprint"

    # Model
    set sizing [nester::util::read_dict [file join $root build size $design.tcl]]
    if {![dict exists $sizing benches ibias]} { error "build/size/$design.tcl gives no bias current" }
    set values [views::run_values $run]
    set figures [views::corner_figures $values $names]
    set cards {}
    foreach corner $names {
        lappend cards $corner [views::parameters [dict get $figures $corner] [dict get $sizing benches ibias]]
    }
    views::same_netlist $run $figures
    set out [file join $root build views veriloga]
    nester::util::write_file [file join $out $design.va] [views::model_text $design [dict get $cards tt] $source]
    nester::util::write_file [file join $out ${design}_corners.spice] [views::cards_text $design $cards $source]
    views::compile [file join $out $design.va] [file join $out $design.osdi]

    # Drawings
    set doc [file join $root build doc]
    set drawings [file join $doc datasheet]
    file delete -force $drawings
    file mkdir $drawings
    set locked [nester::util::tables $limits spec]
    views::plots $run [views::worst_corner $locked $values phase_margin] \
        [views::worst_corner $locked $values settling] $drawings
    set gds [file join $root build gds $design.gds]
    if {![file isfile $gds]} { error "$gds is missing (run make layout)" }
    if {[catch {exec [nester::layout::python] [file join $nester::libdir floorplan.py] $gds \
            [file join $drawings floorplan.svg] {*}$views::pins 2>@1} message]} {
        error "floorplan.py failed: $message"
    }
    set schematic [file join $root build svg $design.svg]
    if {![file isfile $schematic]} { error "$schematic is missing (run make svg)" }
    file copy $schematic [file join $drawings schematic.svg]

    # Text
    set mc [file join $root doc $design.mc.txt]
    set words [nester::util::read_dict [file join $root designs $design datasheet.tcl]]
    set text [views::datasheet $design $words $run $values $fingerprint $locked \
        [nester::util::tables $config spec] $corners [nester::util::read_file $mc] \
        [views::lef_size [file join $root views lef $design.lef]]]
    nester::util::write_file [file join $doc datasheet_$design.rst] $text
    puts "views: build/views/veriloga/$design.va, ${design}_corners.spice and build/doc/datasheet_$design.rst from $source"
    return
}
