# runs every tests/*.test in its own tclsh and fails if any test fails
set folder [file dirname [file normalize [info script]]]
set failed 0
set files [lsort [glob -directory $folder *.test]]
if {![llength $files]} {
    puts "Error: no test files in $folder"
    exit 1
}
foreach file $files {
    if {[catch {exec tclsh $file 2>@1} output]} {
        puts $output
        puts "Error: [file tail $file] did not finish"
        incr failed
        continue
    }
    puts $output
    if {![regexp {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> count]} {
        puts "Error: [file tail $file] printed no summary"
        incr failed
    } elseif {$count > 0} {
        incr failed
    }
}
exit [expr {$failed > 0}]
