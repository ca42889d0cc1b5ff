# Buffers between an input and an output port

# mark each one do-not-touch
# The flow's buffer removal would leave a bare wire from pin to pin where an output copies an input
# (flat_en, slope), so the MCU's register would drive the level shifter across the block, unlike the gate
# netlist that the benches simulate.
set block [ord::get_db_block]
set kept 0
foreach inst [$block getInsts] {
  if { ![string match sg13g2_buf_* [[$inst getMaster] getName]] } {
    continue
  }
  set from_input 0
  set to_output 0
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net == "NULL" } {
      continue
    }
    foreach bterm [$net getBTerms] {
      if { [$iterm isInputSignal] && [$bterm getIoType] == "INPUT" } {
        set from_input 1
      }
      if { [$iterm isOutputSignal] && [$bterm getIoType] == "OUTPUT" && [llength [$net getITerms]] == 1 } {
        set to_output 1
      }
    }
  }
  if { $from_input && $to_output } {
    $inst setDoNotTouch 1
    incr kept
  }
}
puts "feedthrough buffers kept: $kept"
