read_db $::env(FINAL_ODB)
foreach library $::env(LIBERTY) {
  read_liberty $library
}

# parasitics at this corner
define_process_corner -ext_model_index 0 $::env(CORNER)
extract_parasitics -ext_model_file $::env(RC_RULES)
set spef $::env(REPORTS)/$::env(CORNER).spef
write_spef $spef
read_spef $spef

read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers left without parasitics must be those that drive no load
set floating [open $::env(REPORTS)/$::env(CORNER)_floating.txt w]
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm isOutputSignal] && [$iterm getNet] eq "NULL"} {
      puts $floating "[$inst getName]/[[$iterm getMTerm] getName]"
    }
  }
}
foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL"} continue
  set iterms [$net getITerms]
  set bterms [$net getBTerms]
  if {[llength $iterms] + [llength $bterms] != 1} continue
  foreach iterm $iterms {
    puts $floating "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]"
  }
  foreach bterm $bterms {
    puts $floating [$bterm getName]
  }
}
close $floating

set prefix $::env(REPORTS)/$::env(CORNER)
report_parasitic_annotation -report_unannotated > ${prefix}_annotation.rpt
check_setup -verbose > ${prefix}_check.rpt
report_checks -path_delay max -digits 4 > ${prefix}_setup.rpt
report_checks -path_delay min -digits 4 > ${prefix}_hold.rpt
