if {[catch {

# SETTINGS

set cell $env(WIRE_CELL)
set layer $env(WIRE_LAYER)
set width $env(WIRE_WIDTH_UM)
set length $env(WIRE_LENGTH_UM)

# WIRE
# One straight wire along x with nothing else in the cell, so that all of
# its capacitance goes to the substrate

load $cell -quiet
box 0um 0um ${length}um ${width}um
paint $layer

# port A on the left end
box 0um 0um ${width}um ${width}um
label A c $layer
select area label
port make
select clear

# OUTPUT

gds write $cell.gds

} message]} {
    puts stderr "wire: $message"
    exit 1
}
quit -noprompt
