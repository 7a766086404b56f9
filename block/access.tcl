# lists every signal pin of a placed instance that has no preferred access point, as the detailed router
# stored them in its database
read_db $::env(ACCESS_ODB)
set out [open $::env(ACCESS_OUT) w]
puts $out "# instance pins without a preferred access point in $::env(ACCESS_ODB)"
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    set type [[$iterm getMTerm] getSigType]
    if {$type == "POWER" || $type == "GROUND"} {
      continue
    }
    if {[llength [$iterm getPrefAccessPoints]] == 0} {
      set net [$iterm getNet]
      set net_name [expr {$net eq "NULL" ? "-" : [$net getName]}]
      puts $out "[[$inst getMaster] getName] [[$iterm getMTerm] getName] [$inst getName] $net_name"
    }
  }
}
close $out
