# SYLMAC column layout

# Run from the project root as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/column.tcl
# It writes bitcell10t, precharge and column into build/layout.

set out build/layout
file delete -force $out
file mkdir $out
cd $out

# Device sizes, as in the schematics (um)
set access_l 10.0
set access_w 0.42
set load_l 8.0
set load_w 0.42
set diode_l 2.0
set diode_w 0.42
set driver_w 1.0
set driver_l 1.0
set foot_w 0.42
set foot_l 6.0

# Source and drain length beyond a gate, room for one contact
set sd 0.36

# Cell outline: mirror axis at half the width, rows stacked in y
set width 13.80
set axis [expr {$width / 2.0}]
set bottom 0.40
set long_l [expr {max($access_l, $load_l)}]
set height [expr {$bottom + 2 * $sd + $long_l + 0.40}]
set top [expr {$bottom + 2 * $sd + $long_l}]

# Paint one rectangle, in um, mirrored about the axis when side is -1
proc paint_um {layer x0 y0 x1 y1 {side 1}} {
    global width
    if {$side < 0} {
        set left [expr {$width - $x1}]
        set x1 [expr {$width - $x0}]
        set x0 $left
    }
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Contact of 0.17 um centred on a point
proc contact_um {layer x y {side 1}} {
    paint_um $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] $side
}

# Label a port on metal, painted in the cell that carries the label
proc port_um {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# Label the vertical metal 2 rails at the bottom edge
proc rail_ports {names} {
    global width axis
    set places [dict create BL {1.22 1.60} BLB [list [expr {$width - 1.60}] [expr {$width - 1.22}]] \
        VDD [list [expr {$axis - 0.20}] [expr {$axis + 0.20}]] VSS {0.0 0.40}]
    foreach name $names {
        lassign [dict get $places $name] x0 x1
        port_um $name m2 $x0 0.0 $x1 0.40
    }
}

# Vertical transistor: channel along y, gate band across the strip
proc strip_fet {diff x w y0 l side {channel ""}} {
    global sd
    set y1 [expr {$y0 + 2 * $sd + $l}]
    paint_um $diff $x $y0 [expr {$x + $w}] $y1 $side
    paint_um poly [expr {$x - 0.13}] [expr {$y0 + $sd}] [expr {$x + $w + 0.13}] [expr {$y0 + $sd + $l}] $side
    if {$channel ne ""} {
        paint_um $channel $x [expr {$y0 + $sd}] [expr {$x + $w}] [expr {$y0 + $sd + $l}] $side
    }
    return $y1
}

# Half of the 10T cell; side 1 is the BL half, side -1 the BLB half
proc cell_half {side pad_y stub_y} {
    global access_l access_w load_l load_w diode_l diode_w driver_w driver_l foot_w foot_l
    global sd bottom top height axis
    set contact_low [expr {$bottom + 0.145}]
    set contact_high [expr {$top - 0.145}]

    # access device, drain to the bitline at the top
    set access_x 1.10
    set access_mid [expr {$access_x + $access_w / 2}]
    strip_fet ndiff $access_x $access_w $bottom $access_l $side
    contact_um ndc $access_mid $contact_low $side
    contact_um ndc $access_mid $contact_high $side

    # driver, drain to the stored node, source to VSS
    set driver_x 2.40
    set driver_top [strip_fet ndiff $driver_x $driver_w $bottom $driver_l $side]
    contact_um ndc 2.90 $contact_low $side
    contact_um ndc 2.575 [expr {$driver_top - 0.145}] $side

    # driver gate pad toward the axis, for the cross-coupled node
    set gate_x1 [expr {$driver_x + $driver_w + 0.13}]
    paint_um poly [expr {$gate_x1 - 0.01}] [expr {$pad_y - 0.165}] [expr {$gate_x1 + 0.32}] [expr {$pad_y + 0.165}] $side
    contact_um pc 3.685 $pad_y $side
    paint_um li 3.52 [expr {$pad_y - 0.085}] 3.85 [expr {$pad_y + 0.085}] $side
    contact_um mcon 3.685 $pad_y $side

    # divider foot above the driver, gate on the wordline, drain to the divider node at the top
    set foot_y 3.155
    set foot_top [strip_fet ndiff $driver_x $foot_w $foot_y $foot_l $side]
    set foot_mid [expr {$driver_x + $foot_w / 2}]
    contact_um ndc $foot_mid [expr {$foot_y + 0.145}] $side
    contact_um ndc $foot_mid [expr {$foot_top - 0.145}] $side

    # stored node along the bottom, with a stub up to its crossing line
    paint_um li 1.145 [expr {$contact_low - 0.085}] 4.675 [expr {$contact_low + 0.085}] $side
    paint_um li 1.85 [expr {$contact_low - 0.085}] 2.02 [expr {$stub_y + 0.085}] $side
    contact_um mcon 1.935 $stub_y $side

    # VSS: driver and foot sources to the substrate tap
    paint_um li 2.41 [expr {$driver_top - 0.23}] 2.78 3.385 $side
    paint_um li 0.185 3.215 2.70 3.385 $side
    paint_um psd 0.10 3.00 0.60 3.60 $side
    contact_um psc 0.35 3.30 $side
    contact_um mcon 0.35 3.30 $side
    paint_um v1 0.07 3.17 0.33 3.43 $side
    paint_um m2 0.0 0.0 0.40 $height $side

    # wordline: access and foot gates joined in poly, up to metal 1
    paint_um poly [expr {$access_x + $access_w + 0.12}] 7.85 [expr {$driver_x - 0.12}] 8.15 $side
    contact_um pc 1.96 8.0 $side
    paint_um li 1.795 7.915 2.125 8.085 $side
    contact_um mcon 1.96 8.0 $side

    # bitline: access drain up to metal 2
    paint_um li 1.145 [expr {$contact_high - 0.085}] 1.475 [expr {$contact_high + 0.085}] $side
    contact_um mcon $access_mid $contact_high $side
    paint_um m1 1.14 [expr {$contact_high - 0.175}] 1.60 [expr {$contact_high + 0.175}] $side
    paint_um v1 1.28 [expr {$contact_high - 0.13}] 1.54 [expr {$contact_high + 0.13}] $side
    paint_um m2 1.22 0.0 1.60 $height $side

    # n-well with the low-Vt load and the divider diode
    paint_um nwell 3.80 0.0 $axis $height $side
    set load_x 4.30
    set load_top [strip_fet pdiff $load_x $load_w $bottom $load_l $side pfetlvt]
    contact_um pdc 4.51 $contact_low $side
    contact_um pdc 4.51 [expr {$load_top - 0.145}] $side
    set diode_x 5.60
    set diode_top [strip_fet pdiff $diode_x $diode_w $bottom $diode_l $side]
    contact_um pdc 5.81 $contact_low $side
    contact_um pdc 5.81 [expr {$diode_top - 0.145}] $side

    # divider node: foot drain down the side of the n-well to the load and diode gates and the diode drain
    set foot_drain [expr {$foot_top - 0.145}]
    paint_um li [expr {$foot_mid - 0.165}] [expr {$foot_drain - 0.085}] 3.27 [expr {$foot_drain + 0.085}] $side
    paint_um li 3.10 2.00 3.27 [expr {$foot_drain + 0.085}] $side
    paint_um li 3.10 2.00 5.325 2.17 $side
    paint_um poly 4.85 1.92 5.47 2.25 $side
    contact_um pc 5.16 2.085 $side
    paint_um li 5.075 [expr {$contact_low - 0.085}] 5.245 2.17 $side
    paint_um li 5.075 [expr {$contact_low - 0.085}] 5.975 [expr {$contact_low + 0.085}] $side

    # VDD: load and diode sources, n-well tap, up to metal 2 on the axis
    set load_source [expr {$load_top - 0.145}]
    set diode_source [expr {$diode_top - 0.145}]
    paint_um li 4.345 [expr {$load_source - 0.085}] $axis [expr {$load_source + 0.085}] $side
    paint_um li 5.645 [expr {$diode_source - 0.085}] $axis [expr {$diode_source + 0.085}] $side
    paint_um li [expr {$axis - 0.20}] [expr {$diode_source - 0.085}] $axis 4.30 $side
    paint_um li 5.645 [expr {$contact_high - 0.085}] $axis [expr {$contact_high + 0.085}] $side
    paint_um nsd 6.40 [expr {$contact_high - 0.29}] $axis [expr {$contact_high + 0.25}] $side
    contact_um nsc 6.585 $contact_high $side
    foreach y [list 4.13 $load_source $contact_high] {
        contact_um mcon $axis $y $side
        paint_um m1 [expr {$axis - 0.20}] [expr {$y - 0.175}] $axis [expr {$y + 0.175}] $side
        paint_um v1 [expr {$axis - 0.13}] [expr {$y - 0.13}] $axis [expr {$y + 0.13}] $side
    }
    paint_um m2 [expr {$axis - 0.20}] 0.0 $axis $height $side
}

# Bitcell: two mirrored halves, then the lines that cross the axis
load bitcell10t
cell_half 1 1.26 1.675
cell_half -1 1.675 1.26

# cross-coupling: Q to the right driver gate, QB to the left one
paint_um m1 1.79 1.56 [expr {$width - 3.54}] 1.79
paint_um m1 3.54 1.145 [expr {$width - 1.79}] 1.375

# wordline and VSS strap across the whole cell
paint_um m1 0.0 7.885 $width 8.115
paint_um m1 0.0 3.13 $width 3.47

# stored nodes, named for probes
box values 1.145um 0.46um 1.475um 0.63um
label Q FreeSans 0.1um 0 0 0 c li
box values [expr {$width - 1.475}]um 0.46um [expr {$width - 1.145}]um 0.63um
label QB FreeSans 0.1um 0 0 0 c li

# ports
rail_ports {BL BLB}
port_um WL m1 0.0 7.885 0.40 8.115
rail_ports {VDD VSS}
save bitcell10t

# Half of the precharge; the equalizer straddles the axis
proc precharge_half {side} {
    global axis height_pre

    # pull-up from the bitline to VDD, laid across with three contacts a side
    set base 1.20
    paint_um pdiff 2.00 $base 2.87 [expr {$base + 2.0}] $side
    paint_um poly 2.36 [expr {$base - 0.13}] 2.51 3.70 $side
    foreach x {2.18 2.69} {
        foreach y {0.4 1.0 1.6} { contact_um pdc $x [expr {$base + $y}] $side }
        paint_um li [expr {$x - 0.085}] [expr {$base + 0.235}] [expr {$x + 0.085}] [expr {$base + 1.765}] $side
    }

    # equalizer half: its left source and drain goes to this side's bitline
    paint_um pdiff [expr {$axis - 0.435}] $base $axis [expr {$base + 1.0}] $side
    paint_um poly [expr {$axis - 0.075}] [expr {$base - 0.13}] $axis 3.70 $side
    contact_um pdc [expr {$axis - 0.255}] [expr {$base + 0.5}] $side
    paint_um li [expr {$axis - 0.42}] [expr {$base + 0.415}] [expr {$axis - 0.09}] [expr {$base + 0.585}] $side
    contact_um mcon [expr {$axis - 0.255}] [expr {$base + 0.5}] $side

    # PRE_N gate bar and its contact
    paint_um poly 2.36 3.40 $axis 3.70 $side
    contact_um pc 4.50 3.55 $side
    paint_um li 4.335 3.465 4.665 3.635 $side
    contact_um mcon 4.50 3.55 $side

    # bitline strap in metal 1 from the metal 2 line to both devices
    paint_um m1 1.14 [expr {$base + 0.34}] [expr {$axis - 0.11}] [expr {$base + 0.66}] $side
    paint_um v1 1.28 [expr {$base + 0.37}] 1.54 [expr {$base + 0.63}] $side
    contact_um mcon 2.18 [expr {$base + 0.5}] $side
    paint_um m2 1.22 0.0 1.60 $height_pre $side

    # VDD strap from the pull-up source to the axis
    paint_um m1 2.54 [expr {$base + 1.34}] $axis [expr {$base + 1.66}] $side
    contact_um mcon 2.69 [expr {$base + 1.5}] $side
    paint_um v1 [expr {$axis - 0.13}] [expr {$base + 1.37}] $axis [expr {$base + 1.63}] $side

    # n-well and its tap on the axis
    paint_um nwell 0.80 0.0 $axis $height_pre $side
    paint_um nsd [expr {$axis - 0.50}] 0.30 $axis 0.80 $side
    contact_um nsc [expr {$axis - 0.25}] 0.55 $side
    paint_um li [expr {$axis - 0.42}] 0.465 $axis 0.635 $side
    contact_um mcon $axis 0.55 $side
    paint_um m1 [expr {$axis - 0.20}] 0.375 $axis 0.725 $side
    paint_um v1 [expr {$axis - 0.13}] 0.42 $axis 0.68 $side
    paint_um m2 [expr {$axis - 0.20}] 0.0 $axis $height_pre $side

    # substrate tap to VSS
    paint_um psd 0.10 1.40 0.60 2.00 $side
    contact_um psc 0.35 1.70 $side
    paint_um li 0.185 1.615 0.515 1.785 $side
    contact_um mcon 0.35 1.70 $side
    paint_um m1 0.0 1.55 0.55 1.85 $side
    paint_um v1 0.07 1.57 0.33 1.83 $side
    paint_um m2 0.0 0.0 0.40 $height_pre $side
}

# Precharge and equalizer
set height_pre 4.20
load precharge
precharge_half 1
precharge_half -1
paint_um m1 0.0 3.435 $width 3.665
rail_ports {BL BLB}
port_um PRE_N m1 0.0 3.435 0.40 3.665
rail_ports {VDD}
save precharge

# Column: precharge next to the sampling switches, then rows 0 to 15
load column
box values 0um 0um 0um 0um
getcell precharge child 0 0 parent 0um 0um
identify xprecharge
for {set row 0} {$row < 16} {incr row} {
    set y [expr {$height_pre + $row * $height}]
    getcell bitcell10t child 0 0 parent 0um ${y}um
    identify xcell$row
    port_um WL$row m1 0.0 [expr {$y + 7.885}] 0.40 [expr {$y + 8.115}]
}
rail_ports {BL BLB}
port_um PRE_N m1 0.0 3.435 0.40 3.665
rail_ports {VDD VSS}
save column

quit -noprompt
