# DIVIDED CLOCK BUFFERS
# The clock tree builder crashes on a generated clock at a divider's own output, so each divider
# reaches its registers' clock pins through a buffer of its own, and the SDC puts the generated
# clock on that buffer's output. Data loads stay on the register's output. The buffer is a plain
# buf_4, because the tree builder skips a net that a clkbuf cell already drives (CTS-0105).
foreach {net buffer} {osc_div osc_div_buffer ref_prescale[1] ref_div_buffer} {
  set loads {}
  foreach pin [get_pins -of_objects [get_nets $net]] {
    if { [get_property $pin is_register_clock] } {
      lappend loads $pin
    }
  }
  if { [llength $loads] == 0 } {
    error "net $net drives no register clock pin"
  }
  set inserted [insert_buffer -buffer_cell sky130_fd_sc_hd__buf_4 -net [get_nets $net] \
    -load_pins $loads -buffer_name $buffer -net_name ${buffer}_out]

  # insert_buffer adds a suffix to the name, and the flow's buffer removal would take the buffer
  # out again, so it is renamed and kept.
  set instance [[ord::get_db_block] findInst [get_full_name $inserted]]
  $instance rename $buffer
  $instance setDoNotTouch 1
}

read_sdc $::env(GAMIL_SDC)
