# modelfit.tcl: the parameter extraction of aretank's Verilog-A model
# (model/aretank.va), used by the model bench (benches/model.tcl).
#
# Every block run gives admittances at one frequency, the product's centre
# f0 (w0 = 2*pi*f0; 5.5 GHz unless fit::set_f0 sets another, as the model bench
# does with its --f0), as complex numbers {re im} (the helpers of rfmeas.tcl):
#
#   fit::set_f0 F           the block runs' frequency F (hertz): fit::f0 and
#                           fit::w0; fails unless F is a positive number
#   fit::series_rc Y        a MIM: R and C in series,  1/Y = R + 1/(jwC)
#                           returns {r c}; fails unless R >= 0 and C > 0
#   fit::parallel_gc Y      a resistor, a wire load, a cell's port:
#                           Y = G + jwC; returns {g c}; fails unless G >= 0
#   fit::twoport Y11 Y21 Y22   an element between two signal nodes: its series
#                           admittance -Y21 and the shunts Y11 + Y21 and
#                           Y22 + Y21 to the ground; returns {ys y1 y2}
#   fit::coupled Y11 Y21 Y22   a cell of two ports, each a shunt to its rail,
#                           coupled by its wiring: the same split, but the
#                           coupling -Y21 may be zero (a schematic has no
#                           wiring between the ports)
#   fit::bank YS            the trim bank: YS is the series admittance of the
#                           bank (-Y21 from A to B) for the codes 0..7 in
#                           order. The units are in parallel, so
#                             Y(code) = Ybase + sum_k b_k(code) dY_k,
#                           b_k the bits of the code and dY_k = Yon_k - Yoff_k,
#                           Ybase = jwC0 + G0 + sum_k Yoff_k. The eight codes are
#                           a full two-level design, so the least-squares fit is
#                             dY_k  = mean(Y | b_k = 1) - mean(Y | b_k = 0)
#                             Ybase = mean(Y) - sum_k dY_k / 2.
#                           Returns {ybase {dy0 dy1 dy2} resid}, resid the
#                           largest |Y - fit| over the codes relative to |Y|.
#   fit::unit DY CU         one unit, Cu (from its MIM run) in series with its
#                           switch: closed Ron, Yon = 1/(Ron + 1/(jwCu)); open
#                           Coff, Yoff = jw Cu Coff/(Cu + Coff). From
#                           Re DY = Re Yon: Ron; then Im Yoff = Im Yon - Im DY
#                           gives Coff. Returns {ron coff yoff}; fails unless
#                           both are positive (a sign or a port swapped).
#   fit::spice_num S       a SPICE number with its scale suffix (60f, 1.25n, 1meg)
#   fit::read_levels ROOT FILES   the elements of the hand-written SPICE levels
#   fit::resolve_value WORD CTX WHAT   a value of an element line in the
#                           parameters CTX of its level: {name} is CTX's value
#                           of name, a number is itself; fails on a name that
#                           CTX lacks (unresolved), an expression or a word
#                           that is no number
#   fit::level_ctx LV SUB WORDS WHAT   the parameters of level SUB: its
#                           defaults, over them the "name=number" WORDS (those
#                           that the level above gives it); fails on a name
#                           that SUB does not take or a value that is no number
#   fit::instance_params LV SUB INST CTX   the parameters of element INST of
#                           level SUB, whose parameters are CTX: its line's
#                           values resolved in CTX, over its subckt's defaults
#                           where its subckt is one of LV (a coil, a level)
#   fit::level_params LV ROOT CTX LEVELS   the parameters of every level
#                           reached from ROOT (parameters CTX) through
#                           instances of the subckts LEVELS, as a dict level ->
#                           its parameters: each level's values passed down from
#                           the one above, over its own defaults; fails on a
#                           level reached twice (the model holds each once)
#   fit::resolve_line LINE CTX WHAT   an element line with each value resolved
#                           in CTX (fit::resolve_value): what the block runs
#                           copy; fails on any brace left
#   fit::va_params FILE     the names of the parameters that a Verilog-A file
#                           declares (parameter real|integer a = .., b = ..;),
#                           in order; fails on a missing file or none declared
#   fit::y_at FILE VECS     reads a one-point wrdata file (frequency w0) of
#                           complex vectors and returns their values in the
#                           order of VECS; fails on a missing file or vector,
#                           a garbled row or a frequency other than w0.

namespace eval fit {
    variable f0 5.5e9
    variable w0 [expr {2.0*acos(-1.0)*5.5e9}]
}

proc fit::set_f0 {f} {
    variable f0
    variable w0
    if {![finite $f] || $f <= 0} { error "modelfit: the block runs' frequency '$f' is no positive number" }
    set f0 [expr {double($f)}]
    set w0 [expr {2.0*acos(-1.0)*$f0}]
    return $f0
}

proc fit::finite {x} {
    expr {[string is double -strict $x] && ![regexp -nocase {nan|inf} $x]}
}

proc fit::check {y what} {
    if {[llength $y] != 2 || ![finite [lindex $y 0]] || ![finite [lindex $y 1]]} {
        error "modelfit: $what is no complex number: '$y'"
    }
}

proc fit::series_rc {y {what "a MIM"}} {
    variable w0
    check $y $what
    set z [rf::c/ {1 0} $y]
    lassign $z r x
    if {$x >= 0} { error "modelfit: $what is not capacitive (Im 1/Y = [format %.4g $x] ohm)" }
    if {$r < 0} { error "modelfit: $what has a negative series resistance ([format %.4g $r] ohm)" }
    list $r [expr {-1.0/($w0*$x)}]
}

proc fit::parallel_gc {y {what "an element"}} {
    variable w0
    check $y $what
    lassign $y g b
    if {$g < 0} { error "modelfit: $what has a negative conductance ([format %.4g $g] S)" }
    list $g [expr {$b/$w0}]
}

proc fit::twoport {y11 y21 y22 {what "an element"}} {
    lassign [coupled $y11 $y21 $y22 $what] ys y1 y2
    if {[lindex $ys 1] == 0 && [lindex $ys 0] <= 0} { error "modelfit: $what has no series path (Y21 = $y21)" }
    list $ys $y1 $y2
}

proc fit::coupled {y11 y21 y22 {what "a cell"}} {
    foreach v [list $y11 $y21 $y22] n {Y11 Y21 Y22} { check $v "$what $n" }
    list [rf::cscale $y21 -1.0] [rf::c+ $y11 $y21] [rf::c+ $y22 $y21]
}

proc fit::bank {ys} {
    if {[llength $ys] != 8} { error "modelfit: the bank needs its eight codes, got [llength $ys]" }
    set i 0
    foreach y $ys { check $y "the bank at code $i"; incr i }
    set mean {0 0}
    foreach y $ys { set mean [rf::c+ $mean [rf::cscale $y 0.125]] }
    set dys {}
    foreach k {0 1 2} {
        set on {0 0}; set off {0 0}
        foreach code {0 1 2 3 4 5 6 7} y $ys {
            if {($code >> $k) & 1} { set on [rf::c+ $on [rf::cscale $y 0.25]] } else { set off [rf::c+ $off [rf::cscale $y 0.25]] }
        }
        lappend dys [rf::c- $on $off]
    }
    set ybase $mean
    foreach dy $dys { set ybase [rf::c- $ybase [rf::cscale $dy 0.5]] }
    set resid 0.0
    foreach code {0 1 2 3 4 5 6 7} y $ys {
        set fitted $ybase
        foreach k {0 1 2} dy $dys {
            if {($code >> $k) & 1} { set fitted [rf::c+ $fitted $dy] }
        }
        set r [expr {[rf::cabs [rf::c- $y $fitted]]/[rf::cabs $y]}]
        if {$r > $resid} { set resid $r }
    }
    list $ybase $dys $resid
}

proc fit::unit {dy cu {what "a unit"}} {
    variable w0
    check $dy $what
    if {![finite $cu] || $cu <= 0} { error "modelfit: $what has no unit capacitance: '$cu'" }
    lassign $dy gd bd
    # Re Yon = a Ron / (1 + a Ron^2), a = (w Cu)^2: the root with w Cu Ron < 1
    set a [expr {($w0*$cu)**2}]
    if {$gd <= 0} { error "modelfit: $what loses nothing when closed (Re dY = [format %.4g $gd] S): a swapped sign or state" }
    # a Ron^2 gd - a Ron + gd = 0  ->  Ron = (a - sqrt(a^2 - 4 a gd^2)) / (2 a gd)
    set disc [expr {$a*$a - 4.0*$a*$gd*$gd}]
    if {$disc < 0} { error "modelfit: $what has more loss than a series R and Cu can give (Re dY = [format %.4g $gd] S)" }
    set ron [expr {($a - sqrt($disc))/(2.0*$a*$gd)}]
    set yon [rf::c/ {1 0} [list $ron [expr {-1.0/($w0*$cu)}]]]
    set boff [expr {[lindex $yon 1] - $bd}]
    set cs [expr {$boff/$w0}]
    if {$cs <= 0 || $cs >= $cu} { error "modelfit: $what open gives [format %.4g $cs] F in series, not between 0 and Cu ([format %.4g $cu] F)" }
    set coff [expr {$cs*$cu/($cu - $cs)}]
    list $ron $coff [list 0.0 $boff]
}

proc fit::y_at {file vecs} {
    variable f0
    set t [rf::read_wrdata $file]
    set fs [dict get $t freq]
    if {[llength $fs] != 1 || abs([lindex $fs 0] - $f0) > 1.0} {
        error "modelfit: $file is not one point at $f0 Hz: '$fs'"
    }
    set out {}
    foreach v $vecs {
        set v [string tolower $v]
        if {![dict exists $t $v]} { error "modelfit: $file has no vector $v" }
        lappend out [lindex [dict get $t $v] 0]
    }
    return $out
}

# SPICE numbers with the scale suffixes
proc fit::spice_num {s} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $s -> m suf]} {
        error "modelfit: '$s' is no SPICE number"
    }
    set scale [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    set suf [string tolower $suf]
    expr {$suf eq "" ? double($m) : $m * [dict get $scale $suf]}
}

# Reads the SPICE levels (FILES relative to ROOT): a dict
#   subckt -> {file F ports P params {k v ..} elements {name {nodes model params line} ..}}
# Takes subckts of X (subcircuit or kit device), R and L lines; fails on any
# other element (an ideal source in the IP's levels), on a dot line other than
# .include, .subckt and .ends, and on a subckt defined twice. As ngspice does,
# it joins a continuation line (+) to the line before it (comment lines between
# them dropped), drops an inline comment ($ or ; after a blank) and takes
# "name = value" as "name=value"; parameter names are taken in lower case.
proc fit::read_levels {root files} {
    set out [dict create]
    foreach f $files {
        set fh [open $root/$f]; set text [read $fh]; close $fh
        set cur ""
        foreach line [rf::netlist_lines $text "modelfit: $f"] {
            if {[regexp -nocase {^\.include} $line]} continue
            set w [regexp -all -inline {\S+} $line]
            if {[string tolower [lindex $w 0]] eq ".subckt"} {
                set cur [lindex $w 1]; set ports {}; set params {}
                if {[dict exists $out $cur]} { error "modelfit: $f defines subckt $cur, which [dict get $out $cur file] defines too" }
                foreach t [lrange $w 2 end] {
                    if {[regexp {^(\w+)=(\S+)$} $t -> k v]} { dict set params [string tolower $k] $v } else { lappend ports [string toupper $t] }
                }
                dict set out $cur [dict create file $f ports $ports params $params elements {}]
                continue
            }
            if {[string tolower [lindex $w 0]] eq ".ends"} { set cur ""; continue }
            if {[string index $line 0] eq "."} { error "modelfit: $f has a line this reader does not take: '$line'" }
            if {$cur eq ""} { error "modelfit: $f has an element outside a subckt: '$line'" }
            set name [lindex $w 0]
            set nodes {}; set model ""; set params {}
            switch -- [string toupper [string index $name 0]] {
                X {
                    set rest [lrange $w 1 end]
                    set i 0
                    while {$i < [llength $rest] && ![string match *=* [lindex $rest $i]]} { incr i }
                    set nodes [lrange $rest 0 [expr {$i - 2}]]
                    set model [lindex $rest [expr {$i - 1}]]
                    foreach t [lrange $rest $i end] {
                        if {![regexp {^(\w+)=(\S+)$} $t -> k v]} { error "modelfit: $f: '$t' is no parameter in '$line'" }
                        dict set params [string tolower $k] $v
                    }
                }
                R - L {
                    set kind [string toupper [string index $name 0]]
                    if {[llength $w] != 4} { error "modelfit: $f: a line of $kind this reader does not take: '$line'" }
                    set nodes [lrange $w 1 2]; set model $kind; set params [dict create value [lindex $w 3]]
                }
                default { error "modelfit: $f has an element the model does not know: '$line' (an ideal source or other element in the IP's levels)" }
            }
            set dl [dict get $out $cur elements]
            if {[dict exists $dl $name]} { error "modelfit: $f: subckt $cur has two elements $name" }
            dict set dl $name [dict create nodes [string toupper $nodes] model $model params $params line [join $w " "]]
            dict set out $cur elements $dl
        }
    }
    return $out
}

# ---- the levels' parameters, resolved through the hierarchy ----
# A value of an element line: {name} in the parameters CTX of its level (a dict
# name -> SPICE number), or a number; anything else is refused, loudly: a name
# that no level gives, an expression ({2*x}) and a bare word (x), which this
# reader does not evaluate and the model would not follow.
proc fit::resolve_value {word ctx what} {
    if {[regexp {^\{\s*(\w+)\s*\}$} $word -> name]} {
        set name [string tolower $name]
        if {![dict exists $ctx $name]} {
            error "modelfit: $what: the parameter $name is not resolved: its level has no parameter $name and no level above gives it"
        }
        return [dict get $ctx $name]
    }
    if {[string first "\{" $word] >= 0 || [string first "\}" $word] >= 0} {
        error "modelfit: $what: '$word' is an expression, which the model bench does not evaluate"
    }
    if {[catch {spice_num $word}]} { error "modelfit: $what: '$word' is no number and no {parameter}" }
    return $word
}

proc fit::level_ctx {lv sub words what} {
    if {![dict exists $lv $sub]} { error "modelfit: $what: no subckt $sub in the levels" }
    set ctx [dict create]
    dict for {k v} [dict get $lv $sub params] {
        dict set ctx $k [resolve_value $v {} "$sub's default $k"]
    }
    foreach t $words {
        if {![regexp {^(\w+)=(\S+)$} $t -> k v]} { error "modelfit: $what: '$t' is no name=value" }
        set k [string tolower $k]
        if {![dict exists $ctx $k]} { error "modelfit: $what gives $sub the parameter $k, which $sub does not take" }
        dict set ctx $k [resolve_value $v {} "$what, $k"]
    }
    return $ctx
}

proc fit::instance_params {lv sub inst ctx} {
    if {![dict exists $lv $sub elements $inst]} { error "modelfit: no element $sub/$inst in the levels" }
    set e [dict get $lv $sub elements $inst]
    set model [dict get $e model]
    if {[dict exists $lv $model]} {
        set words {}
        dict for {k v} [dict get $e params] { lappend words "$k=[resolve_value $v $ctx $sub/$inst]" }
        return [level_ctx $lv $model $words $sub/$inst]
    }
    set out [dict create]
    dict for {k v} [dict get $e params] { dict set out $k [resolve_value $v $ctx $sub/$inst] }
    return $out
}

proc fit::level_params {lv root ctx levels} {
    set out [dict create $root $ctx]
    set todo [list $root]
    while {[llength $todo]} {
        set todo [lassign $todo sub]
        dict for {inst e} [dict get $lv $sub elements] {
            set model [dict get $e model]
            if {$model ni $levels} continue
            if {[dict exists $out $model]} { error "modelfit: level $model is reached twice (again as $sub/$inst): the model holds each level once" }
            dict set out $model [instance_params $lv $sub $inst [dict get $out $sub]]
            lappend todo $model
        }
    }
    return $out
}

proc fit::resolve_line {line ctx what} {
    set w [regexp -all -inline {\S+} $line]
    switch -- [string toupper [string index [lindex $w 0] 0]] {
        X {
            set out {}
            foreach t $w {
                if {[regexp {^(\w+)=(\S+)$} $t -> k v]} { set t "$k=[resolve_value $v $ctx $what]" }
                lappend out $t
            }
        }
        R - L { set out [lreplace $w 3 3 [resolve_value [lindex $w 3] $ctx $what]] }
        default { error "modelfit: $what: a line this reader does not resolve: '$line'" }
    }
    set out [join $out " "]
    if {[regexp {[\{\}]} $out]} { error "modelfit: $what: '$out' keeps a brace after resolution" }
    return $out
}

# The parameters a Verilog-A file declares: every name of each
# "parameter real|integer NAME = VALUE [from RANGE], NAME = ...;" statement,
# comments (// and /* */) stripped, a statement over several lines joined.
proc fit::va_params {file} {
    if {![file readable $file]} { error "modelfit: no Verilog-A file $file" }
    set fh [open $file]; set text [read $fh]; close $fh
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text "" text
    set names {}
    foreach {all body} [regexp -all -inline {\mparameter\s+(?:real|integer)\s+([^;]*);} $text] {
        foreach {m name} [regexp -all -inline {(?:^|,)\s*([A-Za-z_]\w*)\s*=} $body] {
            if {$name in $names} { error "modelfit: $file declares parameter $name twice" }
            lappend names $name
        }
    }
    if {$names eq {}} { error "modelfit: $file declares no parameter" }
    return $names
}
