# Procs of the study's OpenSTA scripts

# Return what a command reports, so that it prints in order with puts. An
# error stops the script, so that no report is read as empty.
proc captured { args } {
  sta::redirect_string_begin
  set status [catch {uplevel 1 $args} message]
  set text [sta::redirect_string_end]
  if { $status } {
    error $message
  }
  return $text
}
