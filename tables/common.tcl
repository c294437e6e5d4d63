# Shared by the table scripts: files and ngspice start-up

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# As sign-off sets it for sky130: ngbehavior=hsa moves the 5 V devices'
# currents and conductances slightly, so the tables must share it
proc spice_init {} {
    return "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
}
