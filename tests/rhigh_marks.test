# Known answers for layout/rhigh_marks.py (nSD and EXTBlock over rhigh), on small
# GDS files made here with klayout.db ($PYTHON_EXE, python3 if unset).
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set py python3
if {[info exists ::env(PYTHON_EXE)]} { set py $::env(PYTHON_EXE) }
set tmp /tmp
if {[info exists ::env(TMPDIR)]} { set tmp $::env(TMPDIR) }
set dir [file join $tmp rhigh_marks.[pid]]
file mkdir $dir

# A GDS with top cell TOP holding the cell CELL (pSD boxes PSD, each {x1 y1 x2 y2}
# in nm) at each of PLACES ({rot x y}, rot in quarter turns).
proc fixture {path cell psd places} {
    set code {
import sys, json, klayout.db as db
path, cell, psd, places = sys.argv[1], sys.argv[2], json.loads(sys.argv[3]), json.loads(sys.argv[4])
ly = db.Layout()
top = ly.create_cell("TOP")
c = ly.create_cell(cell)
for b in psd:
    c.shapes(ly.layer(14, 0)).insert(db.Box(*b))
c.shapes(ly.layer(5, 0)).insert(db.Box(-100, -100, 100, 100))
for rot, x, y in places:
    top.insert(db.CellInstArray(c.cell_index(), db.Trans(rot, False, x, y)))
ly.write(path)
}
    set j [lmap b $psd {string cat "\[" [join $b ,] "\]"}]
    set k [lmap p $places {string cat "\[" [join $p ,] "\]"}]
    exec $::py -c $code $path $cell "\[[join $j ,]\]" "\[[join $k ,]\]"
}

# The marker boxes of OUT as a sorted list of "layer/dt x1 y1 x2 y2".
proc markers {path} {
    set code {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
out = []
for ln in (7, 111):
    li = ly.find_layer(ln, 0)
    if li is None: continue
    for it in ly.top_cell().begin_shapes_rec(li).each():
        b = it.shape().box.transformed(it.trans())
        out.append(f"{ln}/0 {b.left} {b.bottom} {b.right} {b.top}")
print("\n".join(sorted(out)))
}
    return [split [exec $::py -c $code $path] "\n"]
}

proc run {in out {mark MARKS}} {
    exec $::py $::root/layout/rhigh_marks.py $in $out $mark 2>@1
}

test placed {each rhigh's pSD, moved and turned with its instance, on nSD and EXTBlock} -body {
    fixture $dir/a.gds rhigh_T {{-430 -6610 430 6610}} {{0 5000 -2000} {1 1000 2000}}
    run $dir/a.gds $dir/a_out.gds
    markers $dir/a_out.gds
} -result {{111/0 -5610 1570 7610 2430} {111/0 4570 -8610 5430 4610} {7/0 -5610 1570 7610 2430} {7/0 4570 -8610 5430 4610}}

test no-rhigh {a top cell without rhigh fails} -body {
    fixture $dir/b.gds cap_T {{-430 -6610 430 6610}} {{0 0 0}}
    run $dir/b.gds $dir/b_out.gds
} -returnCodes error -match glob -result {*no rhigh instance*}

test split-psd {an rhigh whose pSD is not one rectangle fails} -body {
    fixture $dir/c.gds rhigh_T {{-430 -6610 430 0} {-430 100 430 6610}} {{0 0 0}}
    run $dir/c.gds $dir/c_out.gds
} -returnCodes error -match glob -result {*2 pSD pieces*}

test mark-exists {a marker cell of that name already there fails} -body {
    fixture $dir/d.gds rhigh_T {{-430 -6610 430 6610}} {{0 0 0}}
    run $dir/d.gds $dir/d_out.gds rhigh_T
} -returnCodes error -match glob -result {*exists already*}

test no-file {a missing GDS fails and writes nothing} -body {
    catch {run $dir/none.gds $dir/e_out.gds}
    file exists $dir/e_out.gds
} -result 0

test garbled {a file that is no GDS fails} -body {
    set fh [open $dir/f.gds w]; puts $fh "not a layout"; close $fh
    run $dir/f.gds $dir/f_out.gds
} -returnCodes error -match glob -result {*f.gds*format*}

file delete -force $dir
cleanupTests
