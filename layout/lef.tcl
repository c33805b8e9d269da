# LEF abstract of the filter macro

proc fail {message} {
    puts stderr "lef: error: $message"
    exit 1
}

# check the PDK
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set, so the sky130A technology cannot be found"
}
if {[tech name] ne "sky130A"} {
    fail "the technology is [tech name], not sky130A; start magic with -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
}

# Magic reports a failed command and goes on, so every step runs under catch.
if {[catch {
    # read the assembled macro
    set gds build/gds/prism_biquad.gds
    if {![file exists $gds]} {
        fail "$gds is missing, run make layout first"
    }
    gds read $gds
    if {[cellname list exists prism_biquad] eq 0} {
        fail "$gds holds no cell prism_biquad"
    }
    load prism_biquad

    # make the pin labels ports, in the schematic's order
    readspice cells/prism_biquad.spice
    set ports {}
    for {set index [port first]} {$index != -1} {set index [port $index next]} {
        lappend ports [port $index name]
    }
    if {$ports ne {vdd vss iin iout trim0 trim1 trim2 trim3 iref_p iref_n}} {
        fail "the ports of prism_biquad are '$ports'"
    }

    # mark the supplies and the pin directions
    foreach {name use class} {vdd power inout vss ground inout iin signal input iout signal output
                              trim0 signal input trim1 signal input trim2 signal input trim3 signal input
                              iref_p signal output iref_n signal output} {
        port $name use $use
        port $name class $class
    }

    # write the abstract, every detail but the pins hidden under obstructions
    file mkdir build/lef
    lef write build/lef/prism_biquad.lef -hide
    puts "lef: wrote build/lef/prism_biquad.lef, ports $ports"
} problem]} {
    fail $problem
}
quit -noprompt
