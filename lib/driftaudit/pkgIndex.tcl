package ifneeded driftaudit 0.1 [list apply {{dir} {
    foreach file {
        liberty netlist models corners cells table power decks runner measure plan rails writer leftout report checks centres cycle findings synth pgaudit bare
        study/context study/envelope study/worst study/classes study/leakage study/crossing study/powerdown study/report
        full
    } {
        source [file join $dir $file.tcl]
    }
    package provide driftaudit 0.1
}} $dir]
