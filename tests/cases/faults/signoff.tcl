# Stands in for signoff sim in tests/integrator_faults.test: keeps its
# arguments and gives the copy's stand/values.csv as its values. A patch
# sets the exit status in stand/exit and drops the verdict with
# stand/no_verdict.
set out [lindex $argv [lsearch -exact $argv --out]+1]
file delete -force $out
file mkdir [file join $out spec]
set channel [open [file join $out arguments.txt] w]
puts $channel $argv
close $channel

if {[file exists stand/values.csv]} {
    file copy stand/values.csv [file join $out spec values.csv]
}
set status 0
if {[file exists stand/exit]} {
    set channel [open stand/exit]
    set status [string trim [read $channel]]
    close $channel
}
puts "stand: [lrange $argv 0 2]"
if {![file exists stand/no_verdict]} {
    puts "Not a sign-off. Stand-in for signoff sim; runs in $out"
}
exit $status
