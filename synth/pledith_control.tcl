yosys -import

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cell_spice $kit/spice/sg13g2_stdcell.spice
file mkdir build

# Yosys takes a cell's pin order from the Liberty, which lists no supply and
# puts an internal pin first in sg13g2_lgcp_1. Blackboxes written from the
# .subckt lines of the kit SPICE set the order that write_spice follows.
set stubs build/sg13g2_stdcell_ports.v
set in [open $cell_spice]
set text [regsub -all {\n\+} [read $in] { }]
close $in
set out [open $stubs w]
foreach line [split $text \n] {
  if {![regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} continue
  set pins [regsub -all {\S+=\S+} $pins {}]
  puts $out "(* blackbox *)"
  puts $out "module $cell ([join $pins {, }]);"
  foreach pin $pins {
    if {$pin in {VDD VSS}} {
      puts $out "  input $pin;"
    } else {
      puts $out "  inout $pin;"
    }
  }
  puts $out "endmodule"
}
close $out

read_liberty -lib $liberty
read_slang rtl/pledith_dither.sv rtl/pledith_control.sv --top pledith_control

synth -flatten -top pledith_control
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
stat -liberty $liberty

# supplies and bus names for ngspice
read_verilog -lib -overwrite $stubs
splitnets -ports -format _
opt_clean -purge
yosys rename -enumerate pledith_control
add -inout VDD 1 pledith_control
add -inout VSS 1 pledith_control

proc selected {pattern} {
  select -write build/selection.txt $pattern
  set in [open build/selection.txt]
  set names {}
  foreach line [split [string trim [read $in]] \n] {
    if {$line ne ""} {
      lappend names [lindex [split $line /] end]
    }
  }
  close $in
  file delete build/selection.txt
  return $names
}

# add -global_input skips blackboxes, so every cell is tied one by one
set cells [selected pledith_control/t:sg13g2_*]
set wires [selected pledith_control/w:*.*]
yosys cd pledith_control
foreach cell $cells {
  connect -port $cell VDD VDD
  connect -port $cell VSS VSS
}
foreach wire $wires {
  yosys rename $wire [string map {. _} $wire]
}
yosys cd ..

# write_spice puts no .subckt around its top, so an empty top is given
add -mod spice_deck
set netlist build/pledith_control.spice
write_spice -neg VSS -pos VDD -top spice_deck $netlist

# port order of the block table, count from its top bit
set ports {clk reset_n test dither_enable bit dither_up dither_down test_select}
for {set i 10} {$i >= 0} {incr i -1} {
  lappend ports count_$i
}
lappend ports count_valid VDD VSS

set in [open $netlist]
set lines [split [read $in] \n]
close $in
set header [lsearch -regexp $lines {^\.SUBCKT pledith_control }]
set written [lrange [lindex $lines $header] 2 end]
if {[lsort $written] ne [lsort $ports]} {
  error "pledith_control ports are $written"
}
set lines [lreplace $lines $header $header ".SUBCKT pledith_control [join $ports]"]
set out [open $netlist w]
puts -nonewline $out [join $lines \n]
close $out
