# Liberty function expressions: parse, evaluate, Boolean difference.
#
# Operators, from the tightest: ! and ' (not), ^ (xor), & * and a space
# (and), | and + (or); parentheses; the constants 0 and 1. A parsed
# expression is a list: {var NAME}, {const 0|1}, {not X}, {and X Y},
# {or X Y}, {xor X Y}.

namespace eval vacap::func {}

proc vacap::func::parse { text } {
  set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]\.]*|[01]|[!'^&*|+()]|\S} $text]
  if { [llength $tokens] == 0 } {
    error "func: empty expression"
  }
  set pos 0
  set ast [parse_or $tokens pos $text]
  if { $pos < [llength $tokens] } {
    error "func: unexpected '[lindex $tokens $pos]' in \"$text\""
  }
  return $ast
}

proc vacap::func::parse_or { tokens pos_var text } {
  upvar 1 $pos_var pos
  set left [parse_and $tokens pos $text]
  while { [lindex $tokens $pos] in {| +} } {
    incr pos
    set left [list or $left [parse_and $tokens pos $text]]
  }
  return $left
}

# A space between two operands is an and: an operand may start right away.
proc vacap::func::parse_and { tokens pos_var text } {
  upvar 1 $pos_var pos
  set left [parse_xor $tokens pos $text]
  while { 1 } {
    set tok [lindex $tokens $pos]
    if { $tok in {& *} } {
      incr pos
    } elseif { !([starts_operand $tok]) } {
      break
    }
    set left [list and $left [parse_xor $tokens pos $text]]
  }
  return $left
}

proc vacap::func::parse_xor { tokens pos_var text } {
  upvar 1 $pos_var pos
  set left [parse_not $tokens pos $text]
  while { [lindex $tokens $pos] eq "^" } {
    incr pos
    set left [list xor $left [parse_not $tokens pos $text]]
  }
  return $left
}

proc vacap::func::parse_not { tokens pos_var text } {
  upvar 1 $pos_var pos
  set tok [lindex $tokens $pos]
  if { $tok eq "!" } {
    incr pos
    return [list not [parse_not $tokens pos $text]]
  }
  set operand [parse_primary $tokens pos $text]
  while { [lindex $tokens $pos] eq "'" } {
    incr pos
    set operand [list not $operand]
  }
  return $operand
}

proc vacap::func::parse_primary { tokens pos_var text } {
  upvar 1 $pos_var pos
  set tok [lindex $tokens $pos]
  if { $tok eq "(" } {
    incr pos
    set inner [parse_or $tokens pos $text]
    if { [lindex $tokens $pos] ne ")" } {
      error "func: missing ')' in \"$text\""
    }
    incr pos
    return $inner
  }
  if { $tok in {0 1} } {
    incr pos
    return [list const $tok]
  }
  if { [regexp {^[A-Za-z_]} $tok] } {
    incr pos
    return [list var $tok]
  }
  if { $tok eq "" } {
    error "func: expression ends early: \"$text\""
  }
  error "func: unexpected '$tok' in \"$text\""
}

proc vacap::func::starts_operand { tok } {
  return [expr {$tok eq "(" || $tok eq "!" || $tok in {0 1} || [regexp {^[A-Za-z_]} $tok]}]
}

# The variables of an expression, in order of first use.
proc vacap::func::vars { ast } {
  set found {}
  vars_walk $ast found
  return $found
}

proc vacap::func::vars_walk { ast found_var } {
  upvar 1 $found_var found
  switch -- [lindex $ast 0] {
    var {
      if { [lindex $ast 1] ni $found } {
        lappend found [lindex $ast 1]
      }
    }
    const {}
    default {
      foreach operand [lrange $ast 1 end] {
        vars_walk $operand found
      }
    }
  }
}

# Value (0 or 1) under env, a dict pin -> 0|1. A pin missing from env is
# an error, never a default.
proc vacap::func::evaluate { ast env } {
  switch -- [lindex $ast 0] {
    var {
      set name [lindex $ast 1]
      if { ![dict exists $env $name] } {
        error "func: no value for $name"
      }
      return [expr {[dict get $env $name] ? 1 : 0}]
    }
    const {
      return [lindex $ast 1]
    }
    not {
      return [expr {1 - [evaluate [lindex $ast 1] $env]}]
    }
    and {
      return [expr {[evaluate [lindex $ast 1] $env] & [evaluate [lindex $ast 2] $env]}]
    }
    or {
      return [expr {[evaluate [lindex $ast 1] $env] | [evaluate [lindex $ast 2] $env]}]
    }
    xor {
      return [expr {[evaluate [lindex $ast 1] $env] ^ [evaluate [lindex $ast 2] $env]}]
    }
  }
  error "func: bad expression node [lindex $ast 0]"
}

# Boolean difference df/dpin under the side state env (pin itself absent
# from env or ignored): 1 when a change of pin changes the function.
proc vacap::func::difference { ast pin env } {
  set high [evaluate $ast [dict replace $env $pin 1]]
  set low [evaluate $ast [dict replace $env $pin 0]]
  return [expr {$high ^ $low}]
}

# The sense of pin in that side state: positive_unate, negative_unate, or
# "" where the function does not switch.
proc vacap::func::sense { ast pin env } {
  set high [evaluate $ast [dict replace $env $pin 1]]
  set low [evaluate $ast [dict replace $env $pin 0]]
  if { $high == $low } {
    return ""
  }
  return [expr {$high ? "positive_unate" : "negative_unate"}]
}
