# Magic's box, paint and erase as records, so that the drawn cell's words
# run in tclsh; each painted or erased rectangle prints in nm
set recorded {}
proc box {args} {
    global current
    set current [lmap value [lrange $args 1 end] {expr {round($value * 1000)}}]
}
proc paint {layer} {
    global current
    puts "paint $layer $current"
}
proc erase {layer} {
    global current
    puts "erase $layer $current"
}
set taysize::layout::drawn::size {3420 1180}
proc words {script} {
    namespace eval ::taysize::layout::drawn::words $script
}
