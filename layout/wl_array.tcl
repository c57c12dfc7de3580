# SYLMAC wordline array layout

# Run from the project root as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/wl_array.tcl
# It writes wl_driver and wl_array into build/layout, beside the column.

set out build/layout
file mkdir $out
cd $out

# Start from empty cells, because load would paint over an earlier run
file delete -force wl_driver.mag wl_array.mag

# Row pitch and the first row, as in the column
set pitch 11.52
set first_row 4.20
set width 11.00

# Well of the VDD-side rail switch
set rail_vdd_well VDD

# Source and drain length beyond a gate, room for one contact
set sd 0.36

# Paint one rectangle, in um
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Contact of 0.17 um centred on a point
proc cut {layer x y} {
    rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Contact, metal 1 and via 1 stacked on a point, from local interconnect to metal 2
proc up_to_m2 {x y} {
    cut mcon $x $y
    rect m1 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
    rect v1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Label a port on metal
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# Driver: NOR of the two enables on VDD, output inverter on the local rail
load wl_driver

# NOR pull-ups in series, on their own VDD well
rect nwell 0.20 5.90 3.00 9.20
rect pdiff 1.40 6.50 2.78 7.50
rect ndiff 1.40 4.00 2.78 4.42
rect poly 1.76 3.87 1.91 7.80
rect poly 1.67 7.80 2.00 8.13
rect poly 2.27 3.87 2.42 8.50
rect poly 2.18 8.50 2.51 8.83
rect pdc 1.46 6.56 1.63 7.44
rect pdc 2.55 6.56 2.72 7.44
rect li 1.46 6.48 1.63 7.52
rect li 2.55 5.53 2.72 7.52

# NOR pull-downs in parallel, sharing the WLB contact
foreach x {1.545 2.09 2.635} { cut ndc $x 4.21 }
rect li 1.46 3.20 1.63 4.38
rect li 2.55 3.20 2.72 4.38
rect li 2.005 4.04 2.175 5.70
rect li 2.005 5.53 4.61 5.70

# enable inputs from the left edge
cut pc 1.835 7.965
rect li 1.75 7.80 1.92 8.13
cut mcon 1.835 7.965
rect m1 0.0 7.85 1.98 8.08
cut pc 2.345 8.665
rect li 2.26 8.50 2.43 8.83
cut mcon 2.345 8.665
rect m1 0.0 8.55 2.49 8.78

# VDD: pull-up source and well tap to the rail
rect nsd 0.45 6.75 0.95 7.25
cut nsc 0.70 7.00
rect li 0.535 6.915 1.63 7.085
up_to_m2 0.70 7.00
rect m2 0.50 0.0 0.90 $pitch

# VSS: pull-down sources and the substrate tap to the rail
rect li 1.46 3.20 4.23 3.37
rect psd 3.10 3.035 3.60 3.535
cut psc 3.35 3.285
up_to_m2 3.35 3.285
rect m2 3.15 0.0 3.55 $pitch

# Output pull-down, long and weak, gate joined to the pull-up's in poly
rect ndiff 4.00 4.00 6.72 4.42
rect poly 4.36 3.87 6.36 4.55
rect poly 4.36 1.00 4.66 3.87
rect poly 4.36 4.55 4.69 5.23
cut pc 4.525 5.065
rect li 4.44 4.90 4.61 5.70
cut ndc 4.145 4.21
rect li 4.06 3.20 4.23 4.38
cut ndc 6.575 4.21
rect li 6.49 4.04 6.66 4.38
rect li 6.49 4.125 7.83 4.295
rect poly 4.36 1.00 8.31 1.30

# Output pull-up, low Vt, in the VWLR well that runs along the array
rect nwell 7.30 0.0 10.50 $pitch
rect pdiff 7.60 1.76 8.67 9.76
rect poly 7.96 1.00 8.31 9.89
rect pfetlvt 7.96 1.76 8.31 9.76
rect pdc 7.66 1.82 7.83 9.70
rect li 7.66 1.74 7.83 9.78
rect pdc 8.44 1.82 8.61 9.70
rect li 8.44 1.74 8.61 9.78

# VWLR: pull-up source and well tap to the rail
rect nsd 9.00 2.60 9.40 3.40
cut nsc 9.20 3.00
rect li 9.115 2.835 9.285 3.165
foreach y {3.00 5.50 9.30} {
    cut mcon 8.525 $y
    rect m1 8.40 [expr {$y - 0.20}] 10.30 [expr {$y + 0.20}]
    rect v1 9.82 [expr {$y - 0.13}] 10.08 [expr {$y + 0.13}]
}
cut mcon 9.20 3.00
rect m2 9.60 0.0 10.30 $pitch

# wordline out to the right edge
cut mcon 7.745 8.00
rect m1 7.60 7.885 $width 8.115

# ports
pin RWL_EN m1 0.0 7.85 0.40 8.08
pin WWL_EN m1 0.0 8.55 0.40 8.78
pin WL m1 [expr {$width - 0.40}] 7.885 $width 8.115
pin VWLR m2 9.60 0.0 10.30 0.40
pin VDD m2 0.50 0.0 0.90 0.40
pin VSS m2 3.15 0.0 3.55 0.40
save wl_driver

# Array: sixteen drivers at the column's row pitch, rail switches and decoupling below
load wl_array
set top [expr {$first_row + 16 * $pitch}]
for {set row 0} {$row < 16} {incr row} {
    set y [expr {$first_row + $row * $pitch}]
    box values 0um 0um 0um 0um
    getcell wl_driver child 0 0 parent 0um ${y}um
    identify xdriver$row
    pin RWL_EN$row m1 0.0 [expr {$y + 7.85}] 0.40 [expr {$y + 8.08}]
    pin WWL_EN$row m1 0.0 [expr {$y + 8.55}] 0.40 [expr {$y + 8.78}]
    pin WL$row m1 [expr {$width - 0.40}] [expr {$y + 7.885}] $width [expr {$y + 8.115}]
}

# WRITE inverter on its own VDD well, gate on the left, output to the right
rect nwell 0.15 1.32 2.15 2.52
rect pdiff 1.10 1.50 1.97 2.34
rect ndiff 1.10 -0.30 1.97 0.12
rect poly 1.46 -0.43 1.61 2.60
rect poly 1.37 2.60 1.70 2.93
cut pc 1.535 2.765
rect li 1.45 2.60 1.62 2.93
cut mcon 1.535 2.765
rect m1 1.33 2.58 2.56 2.95
rect pdc 1.16 1.56 1.33 2.28
rect li 1.16 1.48 1.33 2.36
rect pdc 1.74 1.56 1.91 2.28
cut ndc 1.245 -0.085
cut ndc 1.825 -0.085
rect li 1.74 -0.25 1.91 2.36
rect li 1.74 1.75 3.25 1.92

# inverter source and VDD well tap to the VDD rail
rect nsd 0.34 1.69 0.76 2.11
cut nsc 0.55 1.90
rect li 0.385 1.815 1.41 1.985
up_to_m2 0.70 1.90
rect m2 0.50 1.40 0.90 $top

# inverter source and substrate tap to the VSS rail
rect psd 0.35 -0.385 0.75 0.215
cut psc 0.55 -0.085
rect li 0.385 -0.17 1.41 0.00
cut mcon 0.55 -0.085
rect m1 0.35 -0.25 3.55 0.08
rect v1 3.22 -0.215 3.48 0.045

# VDD-side rail switch, on a well of its own
rect nwell 3.45 0.90 8.60 2.70
rect pdiff 3.70 1.40 7.70 2.27
rect poly 3.57 1.76 7.83 1.91
rect poly 3.00 1.67 3.57 2.00
cut pc 3.165 1.835
rect li 3.08 1.67 3.25 2.00
rect pdc 3.76 1.46 7.64 1.63
rect pdc 3.76 2.04 7.64 2.21

# source to VDD along metal 1
rect li 3.68 1.46 7.72 1.63
rect m1 0.50 1.40 7.60 1.69
rect m1 0.50 1.40 0.90 2.10
foreach x {4.0 5.0 6.0 7.0} { cut mcon $x 1.545 }

# drain to VWLR along metal 1
rect li 3.68 2.04 7.72 2.21
rect m1 3.70 1.96 10.30 2.29
foreach x {4.0 5.0 6.0 7.0} { cut mcon $x 2.125 }
rect v1 9.82 1.995 10.08 2.255

# well tap beside the source row, strapped to VDD or up to the VWLR strap
rect nsd 8.00 1.295 8.40 1.795
cut nsc 8.20 1.545
if {$rail_vdd_well eq "VDD"} {
    rect li 7.72 1.46 8.365 1.63
} else {
    rect li 8.115 1.38 8.285 1.71
    cut mcon 8.20 1.545
    rect m1 8.05 1.415 8.35 2.29
}

# VWL-side rail switch: twelve fingers of 8 um, low Vt, in a VWLR well
set fingers 12
set diff_top -1.30
set diff_bottom [expr {$diff_top - 2 * $sd - $fingers * 0.35 - ($fingers - 1) * $sd}]
rect nwell 1.10 [expr {$diff_bottom - 0.30}] 10.30 -1.05
rect pdiff 1.40 $diff_bottom 9.40 $diff_top
for {set finger 0} {$finger < $fingers} {incr finger} {
    set gate_y [expr {$diff_bottom + $sd + $finger * 0.71}]
    rect poly 0.97 $gate_y 9.53 [expr {$gate_y + 0.35}]
    rect pfetlvt 1.40 $gate_y 9.40 [expr {$gate_y + 0.35}]
}
rect poly 0.97 [expr {$diff_bottom + $sd}] 1.27 -0.75
rect poly 0.97 -1.07 2.52 -0.73
cut pc 2.35 -0.90
rect li 2.265 -1.065 2.435 -0.735
up_to_m2 2.35 -0.90
rect m2 2.15 -1.10 2.55 2.95
rect v1 2.22 2.635 2.48 2.895

# source rows to VWL on the left, drain rows to VWLR on the right
for {set region 0} {$region <= $fingers} {incr region} {
    set y [expr {$diff_bottom + 0.18 + $region * 0.71}]
    rect pdc 1.46 [expr {$y - 0.085}] 9.34 [expr {$y + 0.085}]
    if {$region % 2 == 0} {
        rect li -0.50 [expr {$y - 0.085}] 9.42 [expr {$y + 0.085}]
        cut mcon -0.35 $y
        rect v1 -0.48 [expr {$y - 0.13}] -0.22 [expr {$y + 0.13}]
    } else {
        rect li 1.38 [expr {$y - 0.085}] 10.00 [expr {$y + 0.085}]
        cut mcon 9.90 $y
        rect v1 9.82 [expr {$y - 0.13}] 10.08 [expr {$y + 0.13}]
    }
}
rect m1 -0.60 [expr {$diff_bottom + 0.03}] -0.10 [expr {$diff_top - 0.03}]
rect m1 9.70 [expr {$diff_bottom + 0.5}] 10.30 [expr {$diff_top - 0.5}]

# VWLR well tap along the drain side
rect nsd 9.69 $diff_bottom 10.11 $diff_top
rect nsc 9.815 [expr {$diff_bottom + 0.10}] 9.985 [expr {$diff_top - 0.10}]
rect li 9.815 [expr {$diff_bottom + 0.02}] 9.985 [expr {$diff_top + 0.02}]
rect m2 9.60 [expr {$diff_bottom}] 10.30 $top

# VWL decoupling: five 10 x 10 um nfets, gate on VWL, source, drain and body on VSS
set decaps 5
set decap_pitch 11.80
set decap_top [expr {$diff_bottom - 0.70}]
for {set decap 0} {$decap < $decaps} {incr decap} {
    set y1 [expr {$decap_top - $decap * $decap_pitch}]
    set y0 [expr {$y1 - 10.72}]
    rect ndiff 0.20 $y0 10.20 $y1
    rect poly -0.70 [expr {$y0 + 0.36}] 10.33 [expr {$y1 - 0.36}]
    rect pc -0.45 [expr {$y0 + 0.60}] -0.28 [expr {$y1 - 0.60}]
    rect li -0.45 [expr {$y0 + 0.52}] -0.28 [expr {$y1 - 0.52}]
    for {set y [expr {$y0 + 1.0}]} {$y < $y1 - 0.9} {set y [expr {$y + 1.0}]} {
        cut mcon -0.365 $y
    }
    rect m1 -0.60 [expr {$y0 + 0.55}] -0.13 [expr {$y1 - 0.55}]
    for {set y [expr {$y0 + 1.0}]} {$y < $y1 - 0.9} {set y [expr {$y + 2.0}]} {
        rect v1 -0.48 [expr {$y - 0.13}] -0.22 [expr {$y + 0.13}]
    }

    # source and drain rows and the substrate tap below, all on VSS
    foreach y [list [expr {$y0 + 0.18}] [expr {$y1 - 0.18}]] {
        rect ndc 0.26 [expr {$y - 0.085}] 10.14 [expr {$y - 0.085 + 0.17}]
        rect li 0.18 [expr {$y - 0.085}] 10.22 [expr {$y + 0.085}]
        foreach x {1.0 3.35 5.0 7.0 9.0} { cut mcon $x $y }
        rect m1 0.20 [expr {$y - 0.175}] 10.20 [expr {$y + 0.175}]
        rect v1 3.22 [expr {$y - 0.13}] 3.48 [expr {$y + 0.13}]
    }
    set tap_y [expr {$y0 - 0.50}]
    rect psd 0.15 [expr {$tap_y - 0.21}] 10.25 [expr {$tap_y + 0.21}]
    rect psc 0.30 [expr {$tap_y - 0.085}] 10.10 [expr {$tap_y + 0.085}]
    rect li 0.22 [expr {$tap_y - 0.085}] 10.18 [expr {$tap_y + 0.085}]
    foreach x {1.0 3.35 5.0 7.0 9.0} { cut mcon $x $tap_y }
    rect m1 0.20 [expr {$tap_y - 0.175}] 10.20 [expr {$tap_y + 0.175}]
    rect v1 3.22 [expr {$tap_y - 0.13}] 3.48 [expr {$tap_y + 0.13}]
}
set bottom [expr {$decap_top - $decaps * $decap_pitch + 0.30}]

# supply rails down to the decoupling
rect m2 3.15 $bottom 3.55 $top
rect m2 -0.60 $bottom -0.10 [expr {$diff_top - 0.03}]

# ports and the local rail, named for probes
pin VWL m2 -0.60 $bottom -0.10 [expr {$bottom + 0.40}]
pin VSS m2 3.15 $bottom 3.55 [expr {$bottom + 0.40}]
pin VDD m2 0.50 [expr {$top - 0.40}] 0.90 $top
pin WRITE m1 1.33 2.63 1.73 2.90
box values 9.60um [expr {$top - 0.40}]um 10.30um ${top}um
label VWLR FreeSans 0.2um 0 0 0 c m2
save wl_array

quit -noprompt
