package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts integrator_fit.tcl]

# ideal first-order loop with a known leak, gain coefficient and offset
proc loop_samples {fraction offset {alpha 0.9985} {gain 0.2} {vdd 1.2} {clocks 36} {start 0.013}} {
    set state [expr {$vdd / 2.0 + $start}]
    set rows {}
    for {set clock 0} {$clock < $clocks} {incr clock} {
        set bit [expr {$state > $vdd / 2.0 ? 1 : 0}]
        lappend rows [list $clock $fraction $vdd $state $bit]
        set state [expr {$state + ($alpha - 1.0) * ($state - $vdd / 2.0) + $gain * ($fraction * $vdd - $vdd * $bit + $offset)}]
    }
    return $rows
}

proc write_samples {path inputs} {
    set handle [open $path w]
    foreach input $inputs {
        puts $handle " clock             clock             fraction          vdd               state             bit"
        foreach row [loop_samples {*}$input] {
            lassign $row clock fraction vdd state bit
            puts $handle [format " %.10e  %.10e  %.10e  %.10e  %.10e  %.10e" $clock $clock $fraction $vdd $state $bit]
        }
    }
    close $handle
}

set scratch [makeDirectory integrator_fit_scratch]
set cases [file join [file dirname [file normalize [info script]]] cases]

test known_loop {offsets, leak and gain of a known loop come back} -body {
    write_samples $scratch/known.dat {{0.1 1.5e-3} {0.5 -2.0e-3} {0.9 0.7e-3}}
    set result [integrator_fit::fit [integrator_fit::read_samples $scratch/known.dat 36]]
    set found {}
    foreach offset [dict get $result offsets] {
        lappend found [format %.4f [expr {$offset * 1e3}]]
    }
    list $found [format %.5f [dict get $result alpha]] [format %.4f [dict get $result gain]]
} -result {{1.5000 -2.0000 0.7000} 0.99850 0.2000}

test reversed_order {each offset stays with its own input in either order} -body {
    write_samples $scratch/reversed.dat {{0.9 0.7e-3} {0.5 -2.0e-3} {0.1 1.5e-3}}
    set result [integrator_fit::fit [integrator_fit::read_samples $scratch/reversed.dat 36]]
    lmap offset [dict get $result offsets] {format %.4f [expr {$offset * 1e3}]}
} -result {0.7000 -2.0000 1.5000}

test half_scale_alone {half scale alone, exactly periodic, leaves the fit singular} -body {
    # started on its two-state cycle, u = g*VDD/2/(1 + alpha)
    write_samples $scratch/half.dat [list [list 0.5 0 0.9985 0.2 1.2 36 [expr {0.12 / 1.9985}]]]
    integrator_fit::fit [integrator_fit::read_samples $scratch/half.dat 36]
} -returnCodes error -match glob -result {the fit is singular*}

test printed_figures {the report prints one offset for each input, in mV} -body {
    write_samples $scratch/printed.dat {{0.1 1.5e-3} {0.5 -2.0e-3} {0.9 0.7e-3}}
    exec tclsh [file join [file dirname [file normalize [info script]]] .. scripts integrator_fit.tcl] 36 $scratch/printed.dat
} -match glob -result "offset_mv = 1.5000\noffset_mv = -2.0000\noffset_mv = 0.7000\n*"

test truncated_file {a file cut inside a row fails} -body {
    integrator_fit::read_samples $cases/integrator_truncated.dat 36
} -returnCodes error -match glob -result {*a row of 3 fields*}

test short_input {an input with fewer clocks than asked fails} -body {
    write_samples $scratch/short.dat {{0.1 0 0.9985 0.2 1.2 20}}
    integrator_fit::read_samples $scratch/short.dat 36
} -returnCodes error -match glob -result {*has 20 clocks, not 36}

test garbled_number {a field that is no number fails} -body {
    integrator_fit::read_samples $cases/integrator_garbled.dat 4
} -returnCodes error -match glob -result {*is not a number}

test missing_file {a missing file fails} -body {
    integrator_fit::read_samples $scratch/none.dat 36
} -returnCodes error -match glob -result {no sample file*}

test missing_file_exit {the script exits non-zero on a missing file} -body {
    catch {exec tclsh [file join [file dirname [file normalize [info script]]] .. scripts integrator_fit.tcl] 36 $scratch/none.dat} output options
    list [lindex [dict get $options -errorcode] 0] [string match "Error: *" $output]
} -result {CHILDSTATUS 1}

test test_mode_offset {the test-mode offset of a known loop comes back with the fitted alpha and g} -body {
    write_samples $scratch/normal.dat {{0.1 1.5e-3} {0.5 -2.0e-3} {0.9 0.7e-3}}
    write_samples $scratch/test_mode.dat [list [list 0.5 -3.1e-3 0.9985 0.2 1.2 36 0.021]]
    exec tclsh [file join [file dirname [file normalize [info script]]] .. scripts integrator_fit.tcl] 36 $scratch/normal.dat $scratch/test_mode.dat
} -match glob -result "*\ntest_mode_offset_mv = -3.1000"

test test_mode_missing {a missing test-mode file fails the script} -body {
    write_samples $scratch/normal2.dat {{0.1 1.5e-3} {0.5 -2.0e-3} {0.9 0.7e-3}}
    catch {exec tclsh [file join [file dirname [file normalize [info script]]] .. scripts integrator_fit.tcl] 36 $scratch/normal2.dat $scratch/none.dat} output options
    list [lindex [dict get $options -errorcode] 0] [string match "Error: *no sample file*" $output]
} -result {CHILDSTATUS 1}

test test_mode_two_inputs {a test-mode file with two inputs fails} -body {
    write_samples $scratch/normal3.dat {{0.1 1.5e-3} {0.5 -2.0e-3} {0.9 0.7e-3}}
    write_samples $scratch/test_two.dat {{0.5 0} {0.5 0}}
    catch {exec tclsh [file join [file dirname [file normalize [info script]]] .. scripts integrator_fit.tcl] 36 $scratch/normal3.dat $scratch/test_two.dat} output options
    list [lindex [dict get $options -errorcode] 0] [string match "*holds 2 inputs*" $output]
} -result {CHILDSTATUS 1}

cleanupTests
