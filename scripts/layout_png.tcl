# Draws build/layout/ldo.gds into doc/ldo_layout.png with Magic and ImageMagick

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set layout build/layout/ldo.gds
set picture doc/ldo_layout.png
set work build/png
set width 900

foreach tool {magic convert} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "layout_png: $tool is not on PATH"
        exit 1
    }
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "layout_png: PDK_ROOT is not set"
    exit 1
}
if {![file exists $layout]} {
    puts stderr "layout_png: $layout is missing, run layout/ldo.tcl in Magic first"
    exit 1
}
file mkdir $work
set techdir $env(PDK_ROOT)/sky130A/libs.tech/magic

# Plot colours
# Magic takes PNM colours from the display styles, which it never loads
# under -dnull, so the plot comes out blank. We give it a colour map and a
# style file of our own through a copy of the kit's tech file.
set colours {
    nwell   {238 232 196}
    diff    {168 214 150}
    poly    {226 120 108}
    resist  {236 150 205}
    li      {206 186 228}
    metal1  {128 166 238}
    metal2  {236 196 118}
    mim     {214 214 214}
}
set layers {
    nwell nwell
    ndiff diff  pdiff diff  nsd diff  psd diff  ndc diff  pdc diff  nsc diff  psc diff
    nfet poly  pfet poly  pfetlvt poly  poly poly  pc poly
    xhrpoly resist  xpc resist
    li li  mcon li
    metal1 metal1  via1 metal1
    metal2 metal2
    mimcap mim
}

set cmap [open $work/plot.cmap w]
set dstyle [open $work/plot.dstyle w]
set index 0
foreach {name rgb} $colours {
    puts $cmap $rgb
    puts $dstyle "[expr {$index + 1}] 1 $index 0 solid 0 - plot_$name"
    incr index
}
close $cmap
close $dstyle

set plot "plot\n style pnm\n  color $work/plot.cmap\n  dstyle $work/plot.dstyle\n"
foreach {type name} $layers {
    append plot "  draw $type plot_$name\n"
}
append plot "end\n"

set in [open $techdir/sky130A.tech]
set text [read $in]
close $in
set start [string first "\nplot\n" $text]
set stop [string first "\nend\n" $text [expr {$start + 1}]]
set out [open $work/sky130A_plot.tech w]
puts -nonewline $out "[string range $text 0 $start]$plot[string range $text [expr {$stop + 5}] end]"
close $out

# Plot and leaf outlines
set script [open $work/plot.tcl w]
puts $script [join [list \
    "tech load $work/sky130A_plot.tech -noprompt" \
    "gds read $layout" \
    "load ldo" \
    "units microns" \
    "select top cell" \
    "set out \[open $work/leaves.txt w\]" \
    "puts \$out \[box values\]" \
    "foreach id {xbias xea xdrv xpass xfb} {" \
    "    if {\[instance list exists \$id\] ne {}} {" \
    "        select cell \$id" \
    "        puts \$out \"\$id \[box values\]\"" \
    "    }" \
    "}" \
    "close \$out" \
    "select top cell" \
    "expand" \
    "plot pnm $work/ldo.pnm $width" \
    "quit -noprompt"] \n]
close $script
exec magic -dnull -noconsole -rcfile $techdir/sky130A.magicrc $work/plot.tcl >& $work/plot.log

set in [open $work/ldo.pnm rb]
gets $in
gets $in size
close $in
lassign $size pixels_x pixels_y

set in [open $work/leaves.txt]
lassign [gets $in] x0 y0 x1 y1
set scale [expr {double($pixels_x) / ($x1 - $x0)}]
set draw {}
while {[gets $in line] >= 0} {
    lassign $line id left bottom right top
    set px1 [expr {round(($left - $x0) * $scale)}]
    set px2 [expr {round(($right - $x0) * $scale) - 1}]
    set py1 [expr {round(($y1 - $top) * $scale)}]
    set py2 [expr {round(($y1 - $bottom) * $scale) - 1}]
    lappend draw -fill none -stroke black -strokewidth 2 -draw "rectangle $px1,$py1 $px2,$py2"
    lappend draw -fill black -stroke none -pointsize 18 -annotate +[expr {$px1 + 6}]+[expr {$py1 + 22}] $id
}
close $in

exec convert $work/ldo.pnm {*}$draw -colors 64 $picture
puts "layout_png: wrote $picture ([file size $picture] bytes, $pixels_x x $pixels_y)"
