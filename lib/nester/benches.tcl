# ---------------------------------------------------------------------------
# benches.tcl    xschem testbenches of the amplifier
# ---------------------------------------------------------------------------

namespace eval nester::benches {
    variable pins       {vdd vss inp inn out ibias trim0 trim1 trim2}
    variable analog     {vdd vss inp inn out ibias}
    variable trims      {trim0 trim1 trim2}
    variable names      {openloop loop supply swing pole settle offset psrr cmrr}
    variable instance   x1
    variable points     50
    variable defaults   {gain_hz 1 reject_hz 1e3}
    variable required   {load_r load_c ibias ugf}

    # The DC operating point of the open-loop benches is held by these two
    # parts, so the loop opens above a few microhertz.
    variable hold_l     1e9
    variable hold_c     1

    # The pole bench nulls the output current with this transresistance.
    variable servo_r    1e9
    variable servo_c    1

    # The settle bench steps the input by step_v around VDD/2 and waits a
    # window of settle_periods unity-gain periods for each edge, in
    # settle_steps time steps. The band is settle_band of the step, and the
    # input edge takes a tenth of a time step.
    variable step_v          0.1
    variable settle_band     0.01
    variable settle_periods  20
    variable settle_steps    2000

    # pin offsets of the devices library symbols
    variable symbols {
        vsource {file vsource.sym prefix V pins {p {0 -30} m {0 30}}}
        isource {file isource.sym prefix I pins {p {0 -30} m {0 30}}}
        res     {file res.sym     prefix R pins {p {0 -30} m {0 30}}}
        capa    {file capa.sym    prefix C pins {p {0 -30} m {0 30}}}
        ind     {file ind.sym     prefix L pins {p {0 -30} m {0 30}}}
        cccs    {file cccs.sym    prefix F pins {p {0 -30} m {0 30}}}
        vcvs    {file vcvs.sym    prefix E pins {p {0 -30} m {0 30} cp {-40 -20} cm {-40 20}}}
    }
}

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

# The amplifier's pins (pins) and the benches written (only) default to
# those of hnmc_opamp. The trim code is needed only with trim pins, and the
# internal nets and pole only for the pole bench. The psrr and cmrr benches
# read at reject_hz, 1 kHz unless set.
proc nester::benches::settings {raw} {
    variable defaults
    variable required
    variable pins
    variable analog
    variable trims
    variable names

    if {[catch {dict size $raw}]} { error "bench settings are not a dict" }
    set settings [dict merge [dict merge $defaults [dict create pins $pins only $names]] $raw]
    foreach pin $analog {
        if {$pin ni [dict get $settings pins]} { error "bench setting pins lacks $pin" }
    }
    foreach pin [dict get $settings pins] {
        if {$pin ni $analog && $pin ni $trims} { error "bench setting pins: unknown pin '$pin'" }
    }
    foreach bench [dict get $settings only] {
        if {$bench ni $names} { error "bench setting only: unknown bench '$bench'" }
    }
    set keys $required
    set numbers {load_r load_c ibias ugf gain_hz reject_hz}
    if {[llength [trim_pins $settings]]} { lappend keys trim }
    if {"pole" in [dict get $settings only]} {
        lappend keys n1 n2 pole
        lappend numbers pole
    }
    foreach key $keys {
        if {![dict exists $settings $key]} { error "bench settings lack $key" }
    }
    foreach key $numbers {
        set value [dict get $settings $key]
        if {![nester::util::is_number $value] || $value <= 0} {
            error "bench setting $key must be a positive number, not '$value'"
        }
        dict set settings $key [expr {double($value)}]
    }
    if {"trim" in $keys} {
        set code [dict get $settings trim]
        if {![string is integer -strict $code] || $code < 0 || $code > 7} {
            error "bench setting trim must be a code from 0 to 7, not '$code'"
        }
    }
    if {"pole" in $keys} {
        net_name n1 [dict get $settings n1]
        if {[llength [dict get $settings n2]] == 0} { error "bench setting n2 names no net" }
        foreach net [dict get $settings n2] { net_name n2 $net }
    }

    return $settings
}

proc nester::benches::net_name {key net} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $net]} {
        error "bench setting $key is not a net name: '$net'"
    }
    return $net
}

# A probe of a net inside the amplifier
proc nester::benches::inner {net} {
    variable instance
    return "v($instance.[string tolower $net])"
}

# The supply pins are nets of the bench, every other name is inside
proc nester::benches::voltage {net} {
    switch -- $net {
        vss     { return 0 }
        vdd     { return v(vdd) }
        default { return [inner $net] }
    }
}

proc nester::benches::number {value} {
    return [format %.6g $value]
}

# ---------------------------------------------------------------------------
# Schematic text
# ---------------------------------------------------------------------------

# An attribute value in an xschem property string. Braces are escaped, and
# a quote inside a quoted value takes two backslashes.
proc nester::benches::attribute {key value} {
    set value [string map [list \{ \\\{ \} \\\} \" \\\\\"] $value]
    if {[regexp {[\s=]} $value]} { set value "\"$value\"" }
    return $key=$value
}

proc nester::benches::label {x y net index} {
    return "C \{lab_pin.sym\} $x $y 0 0 \{name=l$index sig_type=std_logic lab=$net\}"
}

proc nester::benches::trim_pins {settings} {
    variable trims
    return [lmap pin $trims {
        if {$pin ni [dict get $settings pins]} continue
        set pin
    }]
}

proc nester::benches::dut_pins {cell pins} {
    set symbol [nester::xschem::symbol_text $cell [dict create ports $pins]]
    set offsets {}
    foreach line [split $symbol \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)} $line -> x1 y1 x2 y2 pin]} {
            dict set offsets $pin [list [number [expr {($x1 + $x2) / 2.0}]] \
                [number [expr {($y1 + $y2) / 2.0}]]]
        }
    }
    foreach pin $pins {
        if {![dict exists $offsets $pin]} { error "symbol of $cell has no pin $pin" }
    }
    return $offsets
}

# PARTS is a list of {KIND NAME ATTRIBUTES CONNECTIONS}, with the amplifier
# as kind dut and its connections given pin by pin. The amplifier's symbol
# stands at the left with its pins on its left edge, the sources, loads
# and probes in a row to its right, and every net is one wire below them,
# named by a label on it; each pin reaches its net's wire by a wire of its
# own in a column that no other pin uses. The control script is one code
# block under the drawing.
proc nester::benches::schematic {bench cell parts code} {
    variable symbols
    variable instance

    set lines {}
    lappend lines "v \{$nester::xschem::header" [nester::xschem::banner tb_$bench] "\}"
    lappend lines "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"

    # Pins: {NET X Y PATH}, PATH the points from the pin to its column
    set pins {}
    set x 0
    foreach part $parts {
        lassign $part kind name attributes connections
        if {$kind eq "dut"} {
            set origin_x -400
            set offsets [dut_pins $cell [dict keys $connections]]
            lappend lines "C \{$cell.sym\} $origin_x 0 0 0 \{name=$instance\}"
        } else {
            set symbol [dict get $symbols $kind]
            if {[string index $name 0] ne [dict get $symbol prefix]} {
                error "bench part $name of kind $kind must start with [dict get $symbol prefix]"
            }
            set origin_x $x
            set offsets [dict get $symbol pins]
            set text [list name=$name]
            foreach {key value} $attributes { lappend text [attribute $key $value] }
            lappend lines "C \{[dict get $symbol file]\} $origin_x 0 0 0 \{[join $text]\}"
            incr x 160
        }
        if {[dict size $connections] != [dict size $offsets]} {
            error "bench part $name connects [dict keys $connections], not [dict keys $offsets]"
        }
        set step 0
        dict for {pin offset} $offsets {
            lassign $offset dx dy
            set px [expr {$origin_x + $dx}]
            set py $dy
            if {$kind eq "dut"} {
                # left edge: out to a column of its own, further left the lower
                set column [expr {$px - 20 - 20 * $step}]
                incr step
                set path [list [list $px $py] [list $column $py]]
            } elseif {$dx < 0 && $dy < 0} {
                set column [expr {$px - 20}]
                set path [list [list $px $py] [list $column $py]]
            } elseif {$dy < 0} {
                set column [expr {$px + 30}]
                set path [list [list $px $py] [list $px [expr {$py - 10}]] [list $column [expr {$py - 10}]]]
            } else {
                set column $px
                set path [list [list $px $py]]
            }
            lappend pins [list [dict get $connections $pin] $column $path]
        }
    }

    # Levels below the drawing, one a net in order of first use
    set levels {}
    set y 240
    foreach pin $pins {
        set net [lindex $pin 0]
        if {![dict exists $levels $net]} {
            dict set levels $net $y
            incr y 20
        }
    }
    set columns {}
    foreach pin $pins {
        lassign $pin net column path
        lappend path [list $column [dict get $levels $net]]
        for {set index 1} {$index < [llength $path]} {incr index} {
            lassign [lindex $path $index-1] x1 y1
            lassign [lindex $path $index] x2 y2
            if {$x1 == $x2 && $y1 == $y2} continue
            lappend lines [nester::xschem::wire [number $x1] [number $y1] [number $x2] [number $y2] $net]
        }
        dict lappend columns $net $column
    }
    set index 0
    dict for {net y} $levels {
        set xs [dict get $columns $net]
        set start [tcl::mathfunc::min {*}$xs]
        set end [tcl::mathfunc::max {*}$xs]
        if {$end == $start} { set end [expr {$start + 40}] }
        lappend lines [nester::xschem::wire [number $start] $y [number $end] $y $net]
        lappend lines "C \{lab_wire.sym\} [number $end] $y 0 0 \{name=l[incr index] lab=$net\}"
    }

    set script [attribute value "\n.control\n[join $code \n]\n.endc\n"]
    lappend lines "C \{code_shown.sym\} -400 [expr {$y + 60}] 0 0 \{name=control only_toplevel=false $script\}"
    return [join $lines \n]\n
}

# ---------------------------------------------------------------------------
# Parts
# ---------------------------------------------------------------------------

# Supply, common mode, bias current and trim code. The supply source is
# returned from SUPPLY. With RAILS {HIGH LOW} each trim level is a 0 V source
# from the amplifier's own rail, so that it follows a rippled supply as the
# logic driving it would.
proc nester::benches::pin_sources {settings {supply vdd} {rails {}}} {
    set parts [list \
        [list vsource Vvdd  {value {{vdd}}}   [list p $supply m 0]] \
        [list vsource Vcm   {value {{vdd/2}}} {p cm m 0}] \
        [list isource Ibias [list value [number [dict get $settings ibias]]] {p vdd m ibias}]]
    foreach pin [trim_pins $settings] {
        set bit [string range $pin 4 end]
        set high [expr {([dict get $settings trim] >> $bit) & 1}]
        if {[llength $rails]} {
            set rail [lindex $rails [expr {$high ? 0 : 1}]]
            lappend parts [list vsource Vtrim$bit {value 0} [list p trim$bit m $rail]]
        } else {
            set level [expr {$high ? "{vdd}" : "0"}]
            lappend parts [list vsource Vtrim$bit [list value $level] [list p trim$bit m 0]]
        }
    }
    return $parts
}

proc nester::benches::load {settings {net out}} {
    return [list \
        [list res  Rload [list value [number [dict get $settings load_r]]] [list p $net m cm]] \
        [list capa Cload [list value [number [dict get $settings load_c]]] [list p $net m cm]]]
}

# Every pin but the supply and the inputs is a bench net of its own name
proc nester::benches::dut {settings inp inn {vss 0}} {
    variable instance
    set fixed [dict create vdd vdd vss $vss inp $inp inn $inn]
    set connections {}
    foreach pin [dict get $settings pins] {
        dict set connections $pin [expr {[dict exists $fixed $pin] ? [dict get $fixed $pin] : $pin}]
    }
    return [list dut $instance {} $connections]
}

# Feedback inductor and input capacitor of the open-loop benches, the
# capacitor returned to REFERENCE
proc nester::benches::hold {{reference cm}} {
    variable hold_l
    variable hold_c
    return [list \
        [list ind  Lhold [list value [number $hold_l]] {p out m inn}] \
        [list capa Chold [list value [number $hold_c]] [list p inn m $reference]]]
}

proc nester::benches::sweep {low high} {
    variable points
    return "ac dec $points [number $low] [number $high]"
}

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

proc nester::benches::openloop {cell settings} {
    set parts [list [dut $settings inp inn] {*}[pin_sources $settings] {*}[load $settings] {*}[hold] \
        [list vsource Vinp {value {dc 0 ac 1}} {p inp m cm}]]
    set gain_hz [dict get $settings gain_hz]
    set code [list \
        [sweep [expr {$gain_hz / 10}] [expr {1000 * [dict get $settings ugf]}]] \
        "let gain = db(v(out))" \
        "meas ac gain_db find gain at=[number $gain_hz]" \
        "meas ac ugf_hz when gain=0 fall=1"]
    return [schematic openloop $cell $parts $code]
}

# Tian's probe: a voltage run with the series source, then a current run
# into out. The loop gain is written without a division by the probe
# current, which is zero into an ideal gate.
proc nester::benches::loop {cell settings} {
    set parts [list [dut $settings cm inn] {*}[pin_sources $settings] {*}[load $settings] \
        [list vsource Vprobe {value {dc 0 ac 1}} {p out m inn}] \
        [list isource Iprobe {value {dc 0 ac 0}} {p 0 m out}]]
    set start [expr {[dict get $settings gain_hz] / 10}]
    set range [sweep $start [expr {1000 * [dict get $settings ugf]}]]
    set code [list \
        $range \
        "set voltage_run = \$curplot" \
        "alter vprobe acmag = 0" \
        "alter iprobe acmag = 1" \
        $range \
        "let vx = \{\$voltage_run\}.v(out)" \
        "let vy = \{\$voltage_run\}.v(inn)" \
        "let ip = i(vprobe)" \
        "let tloop = (vx*(ip - 1) - ip*vy)/(vy*(1 + ip) - vx*ip)" \
        "let tdb = db(tloop)" \
        "let tph = cph(tloop)*180/pi" \
        "meas ac xo_first when tdb=0 fall=1 > /dev/null" \
        "meas ac xo_last when tdb=0 fall=last > /dev/null" \
        "meas ac ph_first find tph when tdb=0 fall=1 > /dev/null" \
        "meas ac ph_last find tph when tdb=0 fall=last > /dev/null" \
        "meas ac gain_at_180 find tdb when tph=-180 fall=1 > /dev/null" \
        "* the worse of the first and last crossover" \
        "if ph_last < ph_first" \
        "let crossover_hz = xo_last" \
        "let phase_margin_deg = 180 + ph_last" \
        "else" \
        "let crossover_hz = xo_first" \
        "let phase_margin_deg = 180 + ph_first" \
        "end" \
        "let gain_margin_db = -gain_at_180" \
        "* A sweep start past the second pole would leave the phase a turn off." \
        "if (tph\[0\] > -135) & (tph\[0\] < 45)" \
        "print phase_margin_deg" \
        "print crossover_hz" \
        "print gain_margin_db" \
        "else" \
        "echo \"error: loop gain phase at the sweep start of [number $start] Hz is past the first pole\"" \
        "end"]
    return [schematic loop $cell $parts $code]
}

proc nester::benches::supply {cell settings} {
    set parts [list [dut $settings cm out] {*}[pin_sources $settings] {*}[load $settings]]
    set sources {i(vvdd)}
    foreach pin [trim_pins $settings] {
        set bit [string range $pin 4 end]
        if {([dict get $settings trim] >> $bit) & 1} { lappend sources i(vtrim$bit) }
    }
    set code [list op "let idd_ua = -1e6*([join $sources { + }])" "print idd_ua"]
    return [schematic supply $cell $parts $code]
}

proc nester::benches::swing {cell settings} {
    set parts [list [dut $settings inp cm] {*}[pin_sources $settings] {*}[load $settings] \
        [list vsource Vinp {value {dc 0}} {p inp m cm}]]
    set code [list \
        "alter vinp dc = -0.1" op "let low_v = v(out)" "print low_v" \
        "alter vinp dc = 0.1" op "let high_v = v(vdd) - v(out)" "print high_v"]
    return [schematic swing $cell $parts $code]
}

# out is forced through a 0 V sense source. The servo turns the sensed
# output current into the DC level of the forcing source, so the amplifier
# settles where its own output current is zero. The corner of v(n1)/v(out)
# is read 3 dB below its plateau rather than at +45 degrees, because the
# stage-2 output conductance adds a zero at g2/Cm2 that moves the phase
# reading by about its ratio to the pole and the magnitude reading only by
# the square of that ratio.
proc nester::benches::pole {cell settings} {
    variable servo_r
    variable servo_c
    variable points
    set parts [list [dut $settings cm inn] {*}[pin_sources $settings] {*}[load $settings force] {*}[hold] \
        [list vsource Vsense {value 0}             {p out m force}] \
        [list vsource Vforce {value {dc 0 ac 1}}   {p force m drive}] \
        [list vcvs    Eforce {value 1}             {p drive m 0 cp servo cm 0}] \
        [list cccs    Fservo {vnam vsense value 1} {p 0 m servo}] \
        [list res     Rservo [list value [number $servo_r]] {p servo m cm}] \
        [list capa    Cservo [list value [number $servo_c]] {p servo m cm}]]
    set pole [dict get $settings pole]
    set n1 [inner [dict get $settings n1]]
    # Several n2 nets are averaged: the class-AB loop moves n2a and n2b
    # apart, and only their common mode is the stage-2 voltage amplifier.
    set nets [dict get $settings n2]
    set n2 "([join [lmap net $nets { inner $net }] { + }])/[llength $nets]"
    set code [list \
        [sweep [expr {$pole / 100}] [expr {100 * $pole}]] \
        "let h1 = db($n1/v(out))" \
        "let h2 = db($n2/v(out))" \
        "* plateau at the top of the sweep, flat over its last decade" \
        "let top = length(h1) - 1" \
        "let plateau_db = h1\[top\]" \
        "let rise_db = plateau_db - h1\[top - $points\]" \
        "if abs(rise_db) < 0.2" \
        "let corner_db = plateau_db - 10*log10(2)" \
        "meas ac pole_hz when h1=\$&corner_db rise=last" \
        "let midband_hz = pole_hz/10" \
        "meas ac midband_db find h2 at=\$&midband_hz" \
        "else" \
        "echo \"error: pole: v(n1)/v(out) is not flat at the top of the sweep\"" \
        "end"]
    return [schematic pole $cell $parts $code]
}

# A unity-gain follower steps from VDD/2 - step_v/2 to VDD/2 + step_v/2 and
# back. Each edge's final level is read at the end of its window, and the
# output counts as settled only if it has stayed in the band over the
# second half of both windows, so a slow tail or a ringing output prints
# no figure.
proc nester::benches::settle {cell settings} {
    variable step_v
    variable settle_band
    variable settle_periods
    variable settle_steps
    set window [expr {$settle_periods / [dict get $settings ugf]}]
    set step   [expr {$window / $settle_steps}]
    set edge   [expr {$step / 10}]
    set rise   [expr {$window / 10}]
    set fall   [expr {$rise + $window}]
    set end    [expr {$fall + $window}]
    set stop   [expr {$end + $rise}]
    set band   [number [expr {$settle_band * $step_v}]]
    set half   [number [expr {0.5e9 * $window}]]
    set pulse  "pulse([number [expr {-$step_v / 2}]] [number [expr {$step_v / 2}]] [number $rise]\
        [number $edge] [number $edge] [number [expr {$window - $edge}]] [number [expr {2 * $stop}]])"
    set parts [list [dut $settings inp out] {*}[pin_sources $settings] {*}[load $settings] \
        [list vsource Vinp [list value $pulse] {p inp m cm}]]
    set code [list \
        "tran [number $step] [number $stop] 0 [number $step]" \
        "* final levels at the end of each window" \
        "meas tran high_level find v(out) at=[number $fall] > /dev/null" \
        "meas tran low_level find v(out) at=[number $end] > /dev/null" \
        "let rise_error = abs(v(out) - high_level)" \
        "let fall_error = abs(v(out) - low_level)" \
        "* last entry into the band" \
        "meas tran rise_settled when rise_error=$band fall=last\
            from=[number $rise] to=[number $fall] > /dev/null" \
        "meas tran fall_settled when fall_error=$band fall=last\
            from=[number $fall] to=[number $end] > /dev/null" \
        "let rise_ns = 1e9*(rise_settled - [number $rise])" \
        "let fall_ns = 1e9*(fall_settled - [number $fall])" \
        "if (rise_ns < $half) & (fall_ns < $half)" \
        "if rise_ns > fall_ns" \
        "let t_settle_ns = rise_ns" \
        "else" \
        "let t_settle_ns = fall_ns" \
        "end" \
        "print t_settle_ns" \
        "else" \
        "echo \"error: settle: the output is not settled within half of the\
            [number [expr {1e9 * $window}]] ns window\"" \
        "end"]
    return [schematic settle $cell $parts $code]
}

# A unity-gain follower at idle
proc nester::benches::offset {cell settings} {
    set parts [list [dut $settings cm out] {*}[pin_sources $settings] {*}[load $settings]]
    set code [list op "let vos_mv = 1000*(v(out) - v(cm))" "print vos_mv"]
    return [schematic offset $cell $parts $code]
}

# A unity-gain follower with a 1 V ripple in series with VDD, then with
# VSS. The rejection is read at the output, 20 log10 of ripple over output.
# Inside the loop bandwidth this equals the input-referred ratio of
# differential gain to supply gain.
proc nester::benches::psrr {cell settings} {
    set parts [list [dut $settings cm out vss] {*}[pin_sources $settings supply {vdd vss}] \
        {*}[load $settings] \
        [list vsource Vvdd_ripple {value {dc 0 ac 1}} {p vdd m supply}] \
        [list vsource Vvss_ripple {value {dc 0 ac 0}} {p vss m 0}]]
    set frequency [number [dict get $settings reject_hz]]
    set code [list \
        "ac lin 1 $frequency $frequency" \
        "set vdd_run = \$curplot" \
        "alter vvdd_ripple acmag = 0" \
        "alter vvss_ripple acmag = 1" \
        "ac lin 1 $frequency $frequency" \
        "let vdd_gain = mag(\{\$vdd_run\}.v(out)/(\{\$vdd_run\}.v(vdd) - \{\$vdd_run\}.v(supply)))" \
        "let vss_gain = mag(v(out)/v(vss))" \
        "if (vdd_gain > 0) & (vss_gain > 0)" \
        "let vdd_db = -db(vdd_gain)" \
        "let vss_db = -db(vss_gain)" \
        "print vdd_db" \
        "print vss_db" \
        "else" \
        "echo \"error: psrr: no supply ripple reaches the output\"" \
        "end"]
    return [schematic psrr $cell $parts $code]
}

# The open-loop amplifier held at its DC point as in openloop. A balanced
# 1 V differential drive around the common source, then the common source
# alone drives both inputs.
proc nester::benches::cmrr {cell settings} {
    set parts [list [dut $settings inp inn] {*}[pin_sources $settings] {*}[load $settings] \
        {*}[hold minus] \
        [list vsource Vcommon {value {dc 0 ac 0}}   {p common m cm}] \
        [list vsource Vplus   {value {dc 0 ac 0.5}} {p inp m common}] \
        [list vsource Vminus  {value {dc 0 ac 0.5}} {p common m minus}]]
    set frequency [number [dict get $settings reject_hz]]
    set code [list \
        "ac lin 1 $frequency $frequency" \
        "set differential_run = \$curplot" \
        "alter vplus acmag = 0" \
        "alter vminus acmag = 0" \
        "alter vcommon acmag = 1" \
        "ac lin 1 $frequency $frequency" \
        "let differential_out = \{\$differential_run\}.v(out)" \
        "let differential_in = \{\$differential_run\}.v(inp) - \{\$differential_run\}.v(inn)" \
        "let differential_gain = mag(differential_out/differential_in)" \
        "let common_gain = mag(v(out)/((v(inp) + v(inn))/2))" \
        "if (differential_gain > 0) & (common_gain > 0)" \
        "let cmrr_db = db(differential_gain/common_gain)" \
        "print cmrr_db" \
        "else" \
        "echo \"error: cmrr: a gain is zero\"" \
        "end"]
    return [schematic cmrr $cell $parts $code]
}

# ---------------------------------------------------------------------------
# Public
# ---------------------------------------------------------------------------

proc nester::benches::texts {cell settings} {
    set settings [settings $settings]
    set texts {}
    foreach bench [dict get $settings only] {
        dict set texts tb_$bench.sch [$bench $cell $settings]
    }
    return $texts
}
