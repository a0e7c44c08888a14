# ----------------------------------------------------------------------------
# pins.tcl  cell pins kept by OpenROAD against the CDL ports
# ----------------------------------------------------------------------------
# OpenROAD takes no script arguments, so the inputs come in PINS_TECH (the
# technology LEF), PINS_CDL (the CDL folder) and PINS_LEFS (the cell LEFs).
# Exit 0 when every CDL port has a shape, 1 when one has none, 2 when an
# input is missing or unreadable.

proc fail_input {message} {
    puts "ERROR pins: $message"
    exit 2
}

# Ports of every .SUBCKT of a CDL file, as a dict cell -> port list
proc cdl_ports {path} {
    if {![file readable $path]} { fail_input "cannot read $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set cells [dict create]
    set open ""
    foreach line [split $text "\n"] {
        set words [regexp -inline -all {\S+} $line]
        set keyword [string toupper [lindex $words 0]]
        if {$keyword eq ".SUBCKT"} {
            if {$open ne ""} { fail_input "$path: .SUBCKT $open has no .ENDS" }
            if {[llength $words] < 2} { fail_input "$path: .SUBCKT without a name" }
            set open [lindex $words 1]
            dict set cells $open [lrange $words 2 end]
        } elseif {$keyword eq ".ENDS"} {
            if {$open eq ""} { fail_input "$path: .ENDS without .SUBCKT" }
            set open ""
        }
    }
    if {$open ne ""} { fail_input "$path: .SUBCKT $open has no .ENDS" }
    if {[dict size $cells] == 0} { fail_input "$path holds no .SUBCKT" }
    return $cells
}

# ============================================================================
# Inputs
# ============================================================================

foreach name {PINS_TECH PINS_CDL PINS_LEFS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail_input "$name is not set" }
}
set tech $::env(PINS_TECH)
set cdl_folder $::env(PINS_CDL)
set lefs $::env(PINS_LEFS)
foreach path [list $tech {*}$lefs] {
    if {![file readable $path]} { fail_input "cannot read $path" }
}
if {![file isdirectory $cdl_folder]} { fail_input "no CDL folder $cdl_folder" }

if {[catch {read_lef -tech $tech} message]} { fail_input "$tech: $message" }
foreach path $lefs {
    if {[catch {read_lef -library $path} message]} { fail_input "$path: $message" }
}

set masters [dict create]
foreach lib [[ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
        dict set masters [$master getName] $master
    }
}

# ============================================================================
# Pins
# ============================================================================

set missing 0
set checked 0
foreach name [lsort [dict keys $masters]] {
    set cdl [file join $cdl_folder $name.cdl]
    if {![file exists $cdl]} { fail_input "no CDL for $name in $cdl_folder" }
    set ports [dict get [cdl_ports $cdl] $name]
    set master [dict get $masters $name]
    set found {}
    foreach port $ports {
        set mterm [$master findMTerm $port]
        set shapes 0
        if {$mterm ne "NULL" && $mterm ne ""} {
            foreach mpin [$mterm getMPins] {
                incr shapes [llength [$mpin getGeometry]]
            }
        }
        if {$shapes == 0} {
            puts "MISSING $name $port"
            incr missing
        } else {
            lappend found "$port:$shapes"
        }
        incr checked
    }
    puts "KEPT $name [join $found { }]"
}
if {$checked == 0} { fail_input "no cell was checked" }
puts "pins: $checked ports, $missing without a shape"
exit [expr {$missing > 0 ? 1 : 0}]
