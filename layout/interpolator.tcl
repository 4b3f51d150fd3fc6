# interpolator layout

# Run from the project's root with the kit's magicrc, then run layout/rhigh_marks.py
# on the GDS, because Magic leaves the rhigh markers out.
drc off
snap internal
set out build/layout
file mkdir $out

# paint in um
proc fmt {value} { return [format %.3f $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# cut from metal level to the next, with 0.3 um landings on both
proc cut {level x y} {
    square m$level $x $y 0.3
    square m[expr {$level + 1}] $x $y 0.3
    square via$level $x $y 0.2
}

# stack cuts from one metal up to another; the landings between are 0.4 um
# squares, since a bare landing's 0.09 um2 misses the area rules
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} { square m$level $x $y 0.4 }
        cut $level $x $y
    }
}

# drop TopVia1 with its TopMetal1 landing
proc topvia {x y} {
    square m5 $x $y 0.82
    square via5 $x $y 0.62
    square m6 $x $y 1.64
}

# drop TopVia2, TopMetal1 up to TopMetal2
proc topvia2 {x y} {
    square via6 $x $y 2.0
}

# place a cell by its origin
proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [fmt $x] [fmt $y]
}

# label a port on a patch of metal in the top cell, inside the wire that it names
proc pin {name layer x y {size 0.2}} {
    square $layer $x $y $size
    label $name c $layer
    port make
}

# draw one kit device in a cell of its own
proc device {name generator params} {
    cellname create $name
    load $name
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $params]
}

# draw the devices
puts "interpolator layout: devices"

# Gate contacts on one side only leave the other side free for the drain and source
# wires. The switches' drains and sources get their vias where the wiring wants them,
# because the generator's stubs run beside each other and couple a plate to its lines.
device sw_pmos sg13_lv_pmos {w 1.0 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0}
device inv_pmos sg13_lv_pmos {w 0.6 l 0.13 nf 1 topc 0 botc 1}
# The generator's vias on a 0.3 um nmos break M1.b and M2.b, so this one is wired in Metal1.
device inv_nmos sg13_lv_nmos {w 0.3 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
# Without a surround the cut fits the 1.14 um plate, and the plate meets MIM.f.
device unit_cap cap_cmim {w 1.15 l 1.14 cap_surround 0}
device mid_side_cap cap_cmim {w 4.89 l 4.89}
device mid_series_cap cap_cmim {w 4.91 l 4.91}
device own_cap cap_cmim {w 6.47 l 6.47}
device ground_cap cap_cmim {w 3.11 l 3.11}
device pure_series_cap cap_cmim {w 3.60 l 3.60}
device decoupling_cap cap_cmim {w 10 l 10}
device bias_res rhigh {w 0.5 l 30 bar 0 guard 0}
device sum_res rhigh {w 0.5 l 9 bar 0 guard 0}
device top_res rhigh {w 0.5 l 27 bar 0 guard 0}
device strap_res rsil {w 2 l 0.5 bar 0 guard 0}

# set the cell geometry
set width 61.0
set ynmos 2.0
set ypmos 5.0
set ytb 3.0
set yt 3.6
set ylead 6.1
set ylag 7.3
set yplate 8.0
set yunit 9.55
set ysum 10.85
set bus {ip 13.4 qp 17.3 in 21.2 qn 25.1}
set shields {11.45 15.35 19.25 23.15 27.05}
set yjog_lead 27.75
set yjog_lag 28.35
set yriser 28.75
set ycaps 32.8
set yres 38.0
set ystrap 39.9
set ybias 41.1
set xlead 54.0
set xlag 58.0
set xown 60.0
set xriser 56.0
set xa 36.0
set xb 45.0
set xs 53.5
set xout 29.8
set xrb 16.0
set xrs 48.0
set xstrap 31.28

# list the inverter slots and switch slices along the cell: bit, slot start, slice starts
set groups {
    0 0.0 {2.4}
    1 5.2 {7.6 10.4}
    2 13.2 {15.6 18.4 21.2 24.0}
    3 26.8 {29.2 32.0 34.8 37.6 40.4 43.2 46.0 48.8}
}
set xfixed 51.6

# draw the inverter of one trim bit, trim in on the T track and its complement out on the TB track
proc inverter {x} {
    global ynmos ypmos yt ytb
    set centre [expr {$x + 0.9}]
    place inv_pmos $centre $ypmos
    place inv_nmos $centre $ynmos

    # join the drains on a riser at the slot's left side
    rect m2 [expr {$x + 0.15}] [expr {$ypmos - 0.07}] [expr {$x + 0.745}] [expr {$ypmos + 0.26}]
    rect m2 [expr {$x + 0.15}] [expr {$ynmos - 0.245}] [expr {$x + 0.45}] [expr {$ypmos + 0.26}]
    rect m1 [expr {$x + 0.15}] [expr {$ynmos - 0.175}] [expr {$x + 0.775}] [expr {$ynmos - 0.015}]
    cut 1 [expr {$x + 0.3}] [expr {$ynmos - 0.095}]
    cut 2 [expr {$x + 0.3}] $ytb

    # take the nmos gate up to the pmos gate
    rect m1 [expr {$x + 0.77}] [expr {$ynmos + 0.195}] [expr {$x + 1.03}] [expr {$ynmos + 0.6}]
    rect m2 [expr {$x + 0.75}] [expr {$ynmos + 0.2}] [expr {$x + 1.05}] [expr {$ynmos + 0.5}]
    square via1 $centre [expr {$ynmos + 0.35}] 0.2
    rect m2 [expr {$x + 0.8}] [expr {$ynmos + 0.2}] [expr {$x + 1.0}] [expr {$ypmos - 0.28}]
    cut 2 $centre $yt

    # tie the sources to the rails
    rect m1 [expr {$x + 1.025}] 1.4 [expr {$x + 1.285}] [expr {$ynmos - 0.015}]
    rect m1 [expr {$x + 1.025}] [expr {$ypmos + 0.2}] [expr {$x + 1.285}] 6.3
    rect m2 [expr {$x + 1.055}] [expr {$ypmos - 0.07}] [expr {$x + 1.255}] [expr {$ypmos + 0.75}]

    # run the trim line down to the cell's lower edge
    rect m2 [expr {$x + 1.6}] 0 [expr {$x + 1.8}] [expr {$yt + 0.15}]
    cut 2 [expr {$x + 1.7}] $yt
}

# draw one unit capacitor over its lead and lag switches; the drains face each
# other in the middle and the sources keep to the slice's sides
proc slice {x} {
    global ypmos yt ytb ylead ylag yplate yunit
    place sw_pmos [expr {$x + 0.8}] $ypmos
    place sw_pmos [expr {$x + 2.0}] $ypmos

    # take the gates down to the T and TB tracks
    rect m2 [expr {$x + 0.7}] [expr {$yt - 0.15}] [expr {$x + 0.9}] [expr {$ypmos - 0.5}]
    cut 2 [expr {$x + 0.8}] $yt
    rect m2 [expr {$x + 1.9}] [expr {$ytb - 0.15}] [expr {$x + 2.1}] [expr {$ypmos - 0.5}]
    cut 2 [expr {$x + 2.0}] $ytb

    # take the sources up to the lead and lag tracks; both run on to the upper
    # track so that the plate sees the two alike
    foreach {xsource ytrack} [list [expr {$x + 0.545}] $ylead [expr {$x + 2.255}] $ylag] {
        rect m1 [expr {$xsource - 0.13}] [expr {$ypmos + 0.13}] [expr {$xsource + 0.13}] [expr {$ypmos + 0.43}]
        square via1 $xsource [expr {$ypmos + 0.28}] 0.2
        rect m2 [expr {$xsource - 0.15}] [expr {$ypmos + 0.13}] [expr {$xsource + 0.15}] [expr {$ylag + 0.15}]
        cut 2 $xsource $ytrack
    }

    # join the drains above the pair and take them up to the plate
    rect m1 [expr {$x + 0.925}] [expr {$ypmos + 0.4}] [expr {$x + 1.185}] [expr {$ypmos + 0.95}]
    rect m1 [expr {$x + 1.615}] [expr {$ypmos + 0.4}] [expr {$x + 1.875}] [expr {$ypmos + 0.95}]
    rect m1 [expr {$x + 0.925}] [expr {$ypmos + 0.65}] [expr {$x + 1.875}] [expr {$ypmos + 0.95}]
    cut 1 [expr {$x + 1.4}] [expr {$ypmos + 0.8}]
    rect m2 [expr {$x + 1.25}] [expr {$ypmos + 0.65}] [expr {$x + 1.55}] $yplate
    stack 2 5 [expr {$x + 1.4}] $yplate
    rect m5 [expr {$x + 1.1}] [expr {$yplate - 0.15}] [expr {$x + 1.7}] $yunit
    place unit_cap [expr {$x + 1.4}] $yunit
}

# draw one interpolator cell, kind mid or pure
proc cell {kind} {
    global width groups xfixed ytb yt ylead ylag yplate yunit ysum shields
    global yjog_lead yjog_lag yriser ycaps yres ystrap ybias
    global xlead xlag xown xriser xa xb xs xout xrb xrs xstrap
    puts "interpolator layout: $kind cell"
    cellname create interpolator_$kind
    load interpolator_$kind

    # draw the wells and rails
    rect nwell 0 4.0 $width 7.1
    rect psd 0.4 0.8 [expr {$width - 0.4}] 1.4
    rect psc 0.5 0.87 [expr {$width - 0.5}] 1.33
    rect m1 0 0.8 $width 1.4
    rect nsd 0.4 6.25 [expr {$width - 0.4}] 6.75
    rect nsc 0.5 6.32 [expr {$width - 0.5}] 6.68
    rect m1 0 6.25 $width 6.75

    # draw the switches and trim units
    foreach {bit slot slices} $groups {
        inverter $slot
        foreach x $slices { slice $x }
        set last [lindex $slices end]
        rect m3 [expr {$slot + 0.75}] [expr {$yt - 0.15}] [expr {$last + 0.85}] [expr {$yt + 0.15}]
        rect m3 [expr {$slot + 0.15}] [expr {$ytb - 0.15}] [expr {$last + 2.25}] [expr {$ytb + 0.15}]
    }
    place unit_cap [expr {$xfixed + 1.4}] $yunit
    rect m3 0.2 [expr {$ylead - 0.15}] [expr {$xlead + 0.3}] [expr {$ylead + 0.15}]
    rect m3 0.2 [expr {$ylag - 0.15}] [expr {$xlag + 0.3}] [expr {$ylag + 0.15}]

    # take sum, the units' top plates, down to Metal4 beside the row
    rect m6 2.6 [expr {$yunit - 0.82}] [expr {$xriser + 0.82}] [expr {$yunit + 0.82}]
    rect m5 [expr {$xriser - 1.2}] [expr {$yunit - 1.17}] [expr {$xriser + 1.2}] [expr {$ysum + 0.3}]
    topvia $xriser $yunit
    cut 4 $xriser $ysum
    rect m4 [expr {$xriser - 0.3}] [expr {$ysum - 0.15}] [expr {$xriser + 0.3}] [expr {$yriser + 0.15}]

    # The sum riser runs midway between the lead and lag lanes, so that it couples
    # to both alike and the trim stays centred.
    set top [expr {[lindex $shields end] + 0.15}]
    set bottom [expr {[lindex $shields 0] - 0.15}]
    rect m4 [expr {$xlead - 0.3}] [expr {$ylead - 0.15}] [expr {$xlead + 0.3}] $top
    cut 3 $xlead $ylead
    cut 4 $xlead $yplate
    rect m5 [expr {$xlead - 0.25}] [expr {$yplate - 0.15}] [expr {$xlead + 0.15}] $yunit
    rect m4 [expr {$xlag - 0.3}] [expr {$ylag - 0.15}] [expr {$xlag + 0.3}] $top
    cut 3 $xlag $ylag

    # place the side and series capacitors and feed their bottom plates
    if {$kind eq "mid"} {
        place mid_side_cap $xa $ycaps
        place mid_side_cap $xb $ycaps
        place mid_series_cap $xs $ycaps
        rect m4 [expr {$xlead - 0.3}] $top [expr {$xlead + 0.3}] [expr {$yjog_lead + 0.15}]
        rect m3 [expr {$xa - 0.15}] [expr {$yjog_lead - 0.15}] [expr {$xlead + 0.3}] [expr {$yjog_lead + 0.15}]
        cut 3 $xlead $yjog_lead
        rect m4 [expr {$xlag - 0.3}] $top [expr {$xlag + 0.3}] [expr {$yjog_lag + 0.15}]
        rect m3 [expr {$xb - 0.15}] [expr {$yjog_lag - 0.15}] [expr {$xlag + 0.3}] [expr {$yjog_lag + 0.15}]
        cut 3 $xlag $yjog_lag
        set feeds [list $xa $yjog_lead $xb $yjog_lag]
    } else {
        place own_cap $xa $ycaps
        place ground_cap $xb $ycaps
        place pure_series_cap $xs $ycaps
        rect m4 [expr {$xown - 0.3}] $bottom [expr {$xown + 0.3}] [expr {$yjog_lead + 0.15}]
        rect m3 [expr {$xa - 0.15}] [expr {$yjog_lead - 0.15}] [expr {$xown + 0.3}] [expr {$yjog_lead + 0.15}]
        cut 3 $xown $yjog_lead
        set ground [lindex $shields end]
        set feeds [list $xa $yjog_lead $xb $ground]
    }
    foreach {x y} $feeds {
        stack 3 5 $x $y
        rect m5 [expr {$x - 0.4}] [expr {$y - 0.15}] [expr {$x + 0.4}] $ycaps
    }
    cut 4 $xriser $yriser
    rect m5 [expr {$xriser - 0.4}] [expr {$yriser - 0.15}] [expr {$xriser + 0.4}] $ycaps

    # join the top plates as out and take it up to the port; TopMetal2 joins them,
    # because Magic's MIM.e counts any TopMetal1 that leaves a plate as foreign
    foreach x [list $xout $xa $xb $xs] { topvia2 $x $ycaps }
    rect m7 $xout [expr {$ycaps - 1.0}] $xs [expr {$ycaps + 1.0}]
    rect m6 [expr {$xout - 0.82}] $ycaps [expr {$xout + 0.82}] [expr {$ybias + 0.4}]

    # bias out through its resistor
    place bias_res $xrb $yres 90
    set near [expr {$xrb + 15.28}]
    set far [expr {$xrb - 15.28}]
    stack 2 5 $near $yres
    square m2 $near $yres 0.4
    rect m5 [expr {$xout - 0.41}] [expr {$yres - 0.31}] [expr {$near + 0.15}] [expr {$yres + 0.31}]
    topvia $xout $yres
    rect m2 [expr {$far - 0.15}] $yres [expr {$far + 0.15}] $ybias

    # strap out to the opposite cell's complement port
    place strap_res $xstrap $ystrap
    rect m1 [expr {$near - 0.15}] $yres [expr {$near + 0.15}] [expr {$ystrap - 0.45}]
    stack 2 3 32.0 [expr {$ystrap + 0.45}]
    rect m3 31.85 [expr {$ystrap + 0.45}] 32.15 [expr {$ybias + 0.4}]

    # give sum its dc path to bias
    place sum_res $xrs $yres 90
    set near [expr {$xrs + 4.78}]
    set far [expr {$xrs - 4.78}]
    stack 2 5 $near $yres
    square m2 $near $yres 0.4
    rect m5 [expr {$near - 0.4}] [expr {$ycaps}] [expr {$near + 0.4}] [expr {$yres + 0.15}]
    rect m2 [expr {$far - 0.15}] $yres [expr {$far + 0.15}] $ybias

    # run the bias line
    rect m2 0 [expr {$ybias - 0.2}] $width [expr {$ybias + 0.2}]
}

cell mid
cell pure

# place the eight cells and tap each lane onto its bus
puts "interpolator layout: top"
cellname create interpolator
load interpolator
set end [expr {8 * $width}]
set inputs {
    0 pure {own ip lead qn lag qp}
    1 mid {lead ip lag qp}
    2 pure {own qp lead ip lag in}
    3 mid {lead qp lag in}
    4 pure {own in lead qp lag qn}
    5 mid {lead in lag qn}
    6 pure {own qn lead in lag ip}
    7 mid {lead qn lag ip}
}
foreach {k kind taps} $inputs {
    set x0 [expr {$k * $width}]
    place interpolator_$kind $x0 0
    foreach {lane line} $taps {
        set xlane [dict get [list own $xown lead $xlead lag $xlag] $lane]
        cut 3 [expr {$x0 + $xlane}] [dict get $bus $line]
    }
}

# run the buses between their shields
foreach {line y} $bus {
    rect m3 0 [expr {$y - 0.2}] [expr {$end - 0.6}] [expr {$y + 0.2}]
}
foreach y $shields {
    rect m3 0 [expr {$y - 0.15}] [expr {$end + 1.5}] [expr {$y + 0.15}]
}
rect m3 [expr {$end + 0.9}] [expr {[lindex $shields 0] - 0.15}] [expr {$end + 1.5}] [expr {[lindex $shields end] + 0.15}]

# join vss from the tap rail to the shields, and bring vdd and bias out to the divider
rect m1 $end 0.8 [expr {$end + 5.0}] 1.4
cut 1 [expr {$end + 1.2}] 1.1
rect m2 [expr {$end + 1.05}] 1.1 [expr {$end + 1.35}] [lindex $shields 0]
cut 2 [expr {$end + 1.2}] [lindex $shields 0]
rect m1 $end 6.25 [expr {$end + 3.5}] 6.75
rect m2 $end [expr {$ybias - 0.2}] [expr {$end + 12.0}] [expr {$ybias + 0.2}]

# draw the bias divider
set xtop [expr {$end + 3.0}]
place top_res $xtop [expr {6.5 + 13.78}]
rect m1 [expr {$xtop - 0.23}] 6.25 [expr {$xtop + 0.23}] 6.75
square m2 $xtop 6.5 0.4
rect m2 [expr {$xtop - 0.15}] [expr {6.5 + 27.56}] [expr {$xtop + 0.15}] $ybias
set xbottom [expr {$end + 4.5}]
place sum_res $xbottom [expr {1.1 + 4.78}]
rect m1 [expr {$xbottom - 0.23}] 0.8 [expr {$xbottom + 0.23}] 1.4
square m2 $xbottom 1.1 0.4
rect m2 [expr {$xbottom - 0.15}] [expr {1.1 + 9.56}] [expr {$xbottom + 0.15}] $ybias

# decouple bias to vss
set xdec [expr {$end + 11.8}]
place decoupling_cap $xdec 17.6
rect m5 [expr {$end + 0.9}] 17.3 [expr {$xdec - 5.0}] 17.9
stack 3 5 [expr {$end + 1.2}] 17.6
topvia2 $xdec 17.6
rect m7 [expr {$xdec - 1.0}] 17.6 [expr {$xdec + 1.0}] 33.8
topvia2 $xdec 32.8
topvia $xdec 32.8
rect m5 [expr {$xdec - 0.41}] 32.8 [expr {$xdec + 0.41}] [expr {$ybias + 0.15}]
stack 2 5 $xdec $ybias

# label the ports
foreach {line y} $bus { pin $line m3 0.3 $y 0.4 }
pin vdd m1 0.3 6.5 0.4
pin vss m1 0.3 1.1 0.4
for {set k 0} {$k < 8} {incr k} {
    set x0 [expr {$k * $width}]
    foreach {bit slot slices} $groups {
        pin trim[expr {4 * $k + $bit}] m2 [expr {$x0 + $slot + 1.7}] 0.1
    }
    pin op$k m6 [expr {$x0 + $xout}] [expr {$ybias - 0.42}] 1.64
    pin on[expr {($k + 4) % 8}] m3 [expr {$x0 + 32.0}] [expr {$ybias + 0.25}] 0.3
}

# write the GDS
select top cell
gds write $out/interpolator.gds
puts "interpolator layout: wrote $out/interpolator.gds"
quit -noprompt
