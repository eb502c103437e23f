# Deep n-well tub in Magic
crashbackups stop
drc off

# paint a box of layers in um, with a label on the last layer
proc draw_box {layers x0 y0 x1 y1 {text ""}} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    foreach layer $layers {
        paint $layer
    }
    if {$text ne ""} {
        label $text center [lindex $layers end]
    }
}

# put a label at a point in um
proc draw_label {text x y layer} {
    box ${x}um ${y}um ${x}um ${y}um
    label $text center $layer
}

proc draw_tub {name with_dnwell} {
    load $name

    # tub, n-well ring and the p-well inside it
    if {$with_dnwell} {
        draw_box dnwell 0 0 70.71 70.71
    }
    draw_box nwell -0.4 -0.4 71.11 71.11
    box 2um 2um 68.71um 68.71um
    erase nwell
    paint pwell

    # taps and the device
    draw_box {mvnsd mvnsc li} 0.5 30 1.5 40 DNW
    draw_box {mvpsd mvpsc li} 10 30 11 40 PW
    draw_box mvndiff 20 30 23 35
    draw_box poly 21.25 29.5 21.75 36
    draw_label S 20.2 32 mvndiff
    draw_label D 22.8 32 mvndiff
    draw_label G 21.5 35.8 poly
    draw_box {mvpsd mvpsc li} -5 30 -4 40 VSS

    # make every label a port; port makeall takes only the labels under the box
    box -10um -10um 80um 80um
    port makeall
    save $name

    # netlist with every capacitance, then the LVS netlist
    extract all
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $name.spice
    ext2spice lvs
    ext2spice -o ${name}_lvs.spice
}

if {[catch {
    draw_tub tub 1
    draw_tub nodnw 0
} problem]} {
    puts "Error: $problem"
} else {
    puts "SCRIPT FINISHED"
}
quit -noprompt
