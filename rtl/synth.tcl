# Yosys: naktu_cal onto sg13g2_stdcell, written as the SPICE subcircuit naktu_cal_cells

yosys -import

proc setting {name fallback} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  return $fallback
}

set kit_cells "$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell"
set liberty [setting LOGIC_LIBERTY "$kit_cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib"]
set cell_spice "$kit_cells/spice/sg13g2_stdcell.spice"
set out_dir [setting LOGIC_DIR build/logic]
set rtl_dir [setting RTL_DIR rtl]
file mkdir $out_dir

foreach needed [list $liberty $cell_spice "$rtl_dir/naktu_cal.sv"] {
  if {![file exists $needed]} { error "missing $needed" }
}

# Synthesis and mapping
# The kit cells are read first as blackboxes, because the clock gate is an sg13g2_lgcp_1 instance.
read_liberty -lib $liberty
read_slang $rtl_dir/naktu_cal.sv --top naktu_cal
hierarchy -check -top naktu_cal
synth -top naktu_cal -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
select -assert-none t:\$*
tee -o $out_dir/naktu_cal_stat.txt stat -liberty $liberty

# Subcircuit ports
# Scalar ports in the order that the benches instantiate, supplies first.
set subckt_inputs {vdd vss clk en bias_ok data thr0 thr1 thr2}
set subckt_outputs {run ready search trim0 trim1 trim2 trim3 trim4 trim5}
set subckt_ports [concat $subckt_inputs $subckt_outputs]
set declarations {}
foreach port $subckt_inputs { lappend declarations "input $port" }
foreach port $subckt_outputs { lappend declarations "output $port" }
set wrapper [open $out_dir/naktu_cal_cells.v w]
puts $wrapper "module naktu_cal_cells ([join $declarations {, }]);"
puts $wrapper {  naktu_cal cal (
    .clk(clk), .en(en), .bias_ok(bias_ok), .data(data), .thr({thr2, thr1, thr0}),
    .run(run), .ready(ready), .search(search), .trim({trim5, trim4, trim3, trim2, trim1, trim0})
  );
endmodule}
close $wrapper
read_verilog $out_dir/naktu_cal_cells.v
hierarchy -top naktu_cal_cells
flatten
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
write_verilog -noattr $out_dir/naktu_cal_cells.gate.v

# Stdcell port order
# write_spice takes pin order from the cell modules, so every kit cell is declared as a blackbox
# in its SPICE pin order, with the supplies last as in every kit subcircuit.
set stubs [open $out_dir/sg13g2_stubs.v w]
set spice_in [open $cell_spice]
while {[gets $spice_in line] >= 0} {
  if {![regexp -nocase {^\.subckt\s+(sg13g2_\S+)\s+(.*)$} $line -> cell pins]} { continue }
  set pins [regexp -all -inline {\S+} $pins]
  if {[lrange $pins end-1 end] ne {VDD VSS}} { error "$cell does not end in VDD VSS" }
  set ports [lrange $pins 0 end-2]
  set declarations {}
  foreach pin $ports {
    if {[lsearch -exact {X Y Q Q_N Z L_HI L_LO GCLK} $pin] >= 0} {
      lappend declarations "  output $pin;"
    } else {
      lappend declarations "  input $pin;"
    }
  }
  lappend ports vdd vss
  lappend declarations "  input vdd;" "  input vss;"
  puts $stubs "(* blackbox *)\nmodule $cell ([join $ports {, }]);\n[join $declarations "\n"]\nendmodule"
}
close $spice_in
close $stubs
read_verilog -lib -overwrite $out_dir/sg13g2_stubs.v
hierarchy -top naktu_cal_cells

# Supplies on every cell
tee -q -o $out_dir/cells.txt select -list naktu_cal_cells/t:sg13g2_*
set listing [open $out_dir/cells.txt]
set instances [regexp -all -inline {naktu_cal_cells/\S+} [read $listing]]
close $listing
if {[llength $instances] == 0} { error "no stdcells mapped" }
yosys cd naktu_cal_cells
foreach instance $instances {
  set name [string range $instance [string length naktu_cal_cells/] end]
  connect -port $name vdd vdd
  connect -port $name vss vss
}
yosys cd ..
check -assert

write_spice -top naktu_cal_cells $out_dir/naktu_cal_body.spice

# Subcircuit wrapper
# write_spice leaves the top module at top level, so its instances are wrapped here. A jumper
# source between two nets would be an ideal element in the IP, so any line but a cell stops the run.
set body [open $out_dir/naktu_cal_body.spice]
set netlist [open $out_dir/naktu_cal.spice w]
puts $netlist "* naktu_cal on sg13g2_stdcell, mapped by Yosys from rtl/naktu_cal.sv"
puts $netlist ".subckt naktu_cal_cells [join $subckt_ports]"
while {[gets $body line] >= 0} {
  if {[string match X* $line]} {
    puts $netlist $line
  } elseif {$line ne "" && ![string match {\**} $line]} {
    error "unexpected line from write_spice: $line"
  }
}
puts $netlist ".ends naktu_cal_cells"
close $body
close $netlist
