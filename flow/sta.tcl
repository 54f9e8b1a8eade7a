# Timing and area of clkgen at one corner

read_liberty $env(STA_LIB)
read_db $env(STA_ODB)
read_sdc $env(STA_SDC)
read_spef $env(STA_SPEF)
set_propagated_clock [all_clocks]

# slack
foreach {name bound} {setup_slack_ns max hold_slack_ns min} {
  set slack [worst_slack -$bound]
  if { abs($slack) > 1e20 } {
    puts stderr "sta: no $bound path is constrained"
    exit 1
  }
  puts [format "%s = %.4f" $name $slack]
}

# standard cells
# Fill and tap cells are left out, because they only follow the core's size.
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set area 0.0
set count 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set type [$master getType]
  if { [$master isFiller] || $type eq "CORE_WELLTAP" || [string match ENDCAP* $type] } {
    continue
  }
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
  incr count
}
puts [format "area_um2 = %.2f" $area]
puts "cell_count = $count"
