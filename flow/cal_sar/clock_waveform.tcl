# The reference SDC that the flow writes after global routing recreates each clock without its
# waveform, which turns the 45% duty back into 50% for every later step. This hook runs before
# and after global routing: the first call records the waveforms and the second restores them.
if {![info exists ::cal_sar_waveforms]} {
  set ::cal_sar_waveforms {}
  foreach clock [all_clocks] {
    set edges {}
    foreach edge [$clock waveform] { lappend edges [sta::time_sta_ui $edge] }
    dict set ::cal_sar_waveforms [get_name $clock] [list [get_property $clock period] $edges [$clock sources]]
  }
} else {
  dict for {name saved} $::cal_sar_waveforms {
    lassign $saved period edges sources
    create_clock -name $name -period $period -waveform $edges $sources
  }
  set_propagated_clock [all_clocks]
}
