# OpenSTA means for the SLEEP rule

# read the routed block
puts "step: read the block"
source [file join [file dirname [info script]] read_block.tcl]

# report text of one command
proc captured {args} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $args} message]
    set text [sta::redirect_string_end]
    if {$failed} {
        error $message
    }
    return $text
}

proc cell_pin {instance name} {
    return [get_pins -of_objects [get_cells $instance] -filter "lib_pin_name == $name"]
}

proc ns {value} {
    return [format %.4f $value]
}

# split a report_checks text into its paths
proc paths_of {text} {
    set paths {}
    foreach part [lrange [split [string map [list "Startpoint:" \x01] $text] \x01] 1 end] {
        lappend paths "Startpoint:$part"
    }
    return $paths
}

# launch and capture edges, times and slack of one path text
proc path_fields {text} {
    set fields [dict create kind library launch_edge - launch_time - capture_edge - capture_time - \
        sleep_edge - arrival - required - slack - borrow -]
    if {[string match "*data to data check*" $text]} {
        dict set fields kind data_check
    }
    if {[regexp {\n\s*[-0-9.]+\s+[-0-9.]+\s+max_delay\n} $text]} {
        dict set fields kind max_delay
    }
    set edges [regexp -all -inline {(-?[0-9.]+)\s+clock \S+ \((rise|fall) edge\)} $text]
    if {[llength $edges] >= 3} {
        dict set fields launch_time [lindex $edges 1]
        dict set fields launch_edge [lindex $edges 2]
    }
    if {[llength $edges] >= 6} {
        dict set fields capture_time [lindex $edges 4]
        dict set fields capture_edge [lindex $edges 5]
    }
    if {[regexp {([\^v]) \S+/SLEEP \(} $text -> edge]} {
        dict set fields sleep_edge [expr {$edge eq "v" ? "fall" : "rise"}]
    }
    if {[regexp {(-?[0-9.]+)\s+data arrival time} $text -> value]} {
        dict set fields arrival $value
    }
    if {[regexp {(-?[0-9.]+)\s+data required time} $text -> value]} {
        dict set fields required $value
    }
    if {[regexp {(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)} $text -> value state]} {
        dict set fields slack "$value ($state)"
    }
    if {[regexp {(-?[0-9.]+)\s+[-0-9.]+\s+time given to startpoint} $text -> value]} {
        dict set fields borrow $value
    }
    return $fields
}

# first edge of a transition after a time, as a normal setup pairs it
proc next_edge {clock edge after} {
    set period [expr {[$clock period] * 1e9}]
    set offset [expr {[lindex [$clock waveform] [expr {$edge eq "rise" ? 0 : 1}]] * 1e9}]
    set time [expr {$offset + ceil(($after - $offset) / $period + 1e-6) * $period}]
    return $time
}

# clocked row of a report_arrival text
proc arrival_row {text} {
    foreach line [split $text \n] {
        if {[regexp {^\((\S+) (\S)\) r (\S+):(\S+) f (\S+):(\S+)} $line -> clock edge rise_min rise_max fall_min fall_max]} {
            return [list $rise_min $rise_max $fall_min $fall_max]
        }
    }
    return {- - - -}
}

proc clockless_row {text} {
    foreach line [split $text \n] {
        if {[regexp {^ r (\S+):(\S+) f (\S+):(\S+)} $line -> rise_min rise_max fall_min fall_max]} {
            return [list $rise_min $rise_max $fall_min $fall_max]
        }
    }
    return {}
}

set clock [lindex [all_clocks] 0]
set period [expr {[$clock period] * 1e9}]
if {![info exists legal_instance]} {
    set legal_instance {counter[0].bit_register}
}
if {![info exists borrow_instances]} {
    set borrow_instances {counter[0].bit_register counter[5].bit_register}
}
if {![info exists retimed_delay]} {
    set retimed_delay 0.5
}
set gated {}
foreach cell [get_cells * -filter "ref_name == $gated_cell"] {
    lappend gated [get_full_name $cell]
}
set gated [lsort -dictionary $gated]
puts "summary: [llength $gated] gated instances, clock [get_name $clock] period [ns $period]"

# 4: check_setup and the clockless SLEEP arrival
puts "section: 4 check_setup"
set text [captured check_setup]
puts -nonewline $text
regexp {There are (\d+) unclocked register/latch pins} $text -> unclocked
if {![info exists unclocked]} {
    set unclocked 0
}
puts "means: 4 check_setup: $unclocked unclocked register/latch pins"
set text [captured check_setup -verbose]
puts -nonewline $text
set listed {}
foreach line [split $text \n] {
    if {[regexp {^  (\S+)$} $line -> name]} {
        lappend listed $name
    }
}
set sleeps 0
foreach name $listed {
    set pin [get_pins $name]
    if {[get_property $pin lib_pin_name] eq "SLEEP"
        && [get_property [get_cells -of_objects $pin] ref_name] eq $gated_cell} {
        incr sleeps
    }
}
puts "means: 4 check_setup -verbose: [llength $listed] pins listed, $sleeps of them SLEEP pins of $gated_cell, of [llength $gated] instances"

set sleep_pin [cell_pin $legal_instance SLEEP]
set output_pin [cell_pin $legal_instance Q]
foreach name {CLK SLEEP D} {
    set pin [cell_pin $legal_instance $name]
    puts "means: 4 $name of $gated_cell: is_clock [get_property $pin is_clock] is_register_clock [get_property $pin is_register_clock]"
}
foreach edge [get_timing_edges -from $sleep_pin] {
    puts "means: 4 timing edge [get_property $edge full_name]"
}

puts "step: report_arrival of SLEEP and Q of $legal_instance"
set sleep_text [captured report_arrival $sleep_pin -digits 4]
set output_text [captured report_arrival $output_pin -digits 4]
puts "$legal_instance/SLEEP:"
puts -nonewline $sleep_text
puts "$legal_instance/Q:"
puts -nonewline $output_text
set sleep_row [clockless_row $sleep_text]
set output_row [clockless_row $output_text]
puts "means: 4 report_arrival SLEEP clockless row: rise [lindex $sleep_row 1] fall [lindex $sleep_row 3]; Q clockless row: rise [lindex $output_row 1] fall [lindex $output_row 3]"

# 1: set_data_check from CLK to SLEEP
puts "section: 1 set_data_check"
set clock_pin [cell_pin $legal_instance CLK]
set variants {
    {-from -to}
    {-fall_from -to}
    {-fall_from -fall_to}
    {-fall_from -rise_to}
    {-rise_from -to}
}
foreach variant $variants {
    lassign $variant from_option to_option
    set command "set_data_check $from_option CLK $to_option SLEEP -setup 0"
    puts "step: $command on $legal_instance"
    set_data_check $from_option $clock_pin $to_option $sleep_pin -setup 0
    set text [captured report_checks -to $sleep_pin -path_delay max -group_path_count 8 -endpoint_path_count 8 -digits 4]
    unset_data_check $from_option $clock_pin $to_option $sleep_pin -setup
    set found 0
    foreach path [paths_of $text] {
        set fields [path_fields $path]
        if {[dict get $fields kind] ne "data_check"} {
            continue
        }
        incr found
        if {$variant eq {-fall_from -fall_to}} {
            puts -nonewline $path
        }
        set normal [next_edge $clock [dict get $fields capture_edge] [dict get $fields launch_time]]
        set shift [expr {round(([dict get $fields capture_time] - $normal) / $period)}]
        set direction [expr {$shift < 0 ? "before" : "after"}]
        set normal_slack [expr {[lindex [dict get $fields slack] 0] + $normal - [dict get $fields capture_time]}]
        puts "means: 1 $command: SLEEP [dict get $fields sleep_edge] launched by the [dict get $fields launch_edge] at [dict get $fields launch_time] is checked against the CLK [dict get $fields capture_edge] at [dict get $fields capture_time], [expr {abs($shift)}] period $direction the [ns $normal] of a normal setup; slack [dict get $fields slack], [ns $normal_slack] with the normal pairing"
    }
    if {$found == 0} {
        puts "means: 1 $command: no data check path"
    }
}

# data check shifted by an explicit multicycle
# OpenSTA pairs a data check with the capture edge one period before a normal setup's.
# An explicit multicycle of 1 on the SLEEP fall moves it to the CLK fall of the same cycle.
set command "set_data_check -fall_from CLK -fall_to SLEEP -setup 0 with set_multicycle_path 1 -setup -fall_to SLEEP"
puts "step: $command on $legal_instance"
set_data_check -fall_from $clock_pin -fall_to $sleep_pin -setup 0
set_multicycle_path 1 -setup -fall_to $sleep_pin
set text [captured report_checks -fall_to $sleep_pin -path_delay max -digits 4]
unset_path_exceptions -setup -fall_to $sleep_pin
unset_data_check -fall_from $clock_pin -fall_to $sleep_pin -setup
puts -nonewline $text
set fields [path_fields $text]
puts "means: 1 $command: SLEEP [dict get $fields sleep_edge] launched by the [dict get $fields launch_edge] at [dict get $fields launch_time] is checked against the CLK [dict get $fields capture_edge] at [dict get $fields capture_time]; slack [dict get $fields slack]"

# 2: set_max_delay to SLEEP
puts "section: 2 set_max_delay"
set half [ns [expr {$period / 2}]]
foreach {option value} [list -to $half -rise_to $half -fall_to $half -to 0.1 -fall_to 0.1] {
    set command "set_max_delay $value $option SLEEP"
    puts "step: $command on $legal_instance"
    set_max_delay $value $option $sleep_pin
    set rise_text [captured report_checks -rise_to $sleep_pin -path_delay max -digits 4]
    set fall_text [captured report_checks -fall_to $sleep_pin -path_delay max -digits 4]
    set free_text [captured report_checks -unconstrained -fall_to $sleep_pin -path_delay max -digits 4]
    unset_path_exceptions $option $sleep_pin
    puts -nonewline $rise_text
    set rise [path_fields $rise_text]
    if {[dict get $rise kind] eq "max_delay"} {
        regexp {max_delay\n\s*(-?[0-9.]+)\s+[-0-9.]+\s+clock network delay} $rise_text -> latency
        regexp {(-?[0-9.]+)\s+[-0-9.]+\s+library setup time} $rise_text -> setup
        set rise_check "max_delay $value + CLK latency $latency + library setup $setup"
    } else {
        set rise_check "the library setup only"
    }
    if {[regexp {No paths found} $fall_text]} {
        set free [path_fields $free_text]
        set fall_result "no constrained path, its arrival [dict get $free arrival] stays unconstrained"
    } else {
        set fall [path_fields $fall_text]
        set fall_result "checked, required [dict get $fall required], slack [dict get $fall slack]"
    }
    puts "means: 2 $command: SLEEP rise checked by $rise_check, required [dict get $rise required], slack [dict get $rise slack]; SLEEP fall: $fall_result"
}

# rule check of every SLEEP pin
proc rule_check {label} {
    global gated
    set sleep_pins {}
    foreach name $gated {
        set sleep_pin [cell_pin $name SLEEP]
        set clock_pin [cell_pin $name CLK]
        set_data_check -fall_from $clock_pin -fall_to $sleep_pin -setup 0
        set_multicycle_path 1 -setup -fall_to $sleep_pin
        lappend sleep_pins $sleep_pin
    }
    set text [captured report_checks -fall_to $sleep_pins -path_delay max -group_path_count [llength $gated] -format end -digits 4]
    foreach name $gated {
        set sleep_pin [cell_pin $name SLEEP]
        unset_path_exceptions -setup -fall_to $sleep_pin
        unset_data_check -fall_from [cell_pin $name CLK] -fall_to $sleep_pin -setup
    }
    puts -nonewline $text
    set rows [regexp -all -inline {\n(\S+)/SLEEP \(\S+\)\s+\S+\s+\S+\s+(-?[0-9.]+) \((MET|VIOLATED)\)} $text]
    set violated 0
    set worst {}
    foreach {- name slack state} $rows {
        if {$state eq "VIOLATED"} {
            incr violated
        }
        if {$worst eq ""} {
            set worst "$name $slack"
        }
    }
    puts "means: rule $label: [expr {[llength $rows] / 4}] SLEEP falls checked, $violated violated, worst [lindex $worst 0] slack [lindex $worst 1]"
}

puts "section: rule check with the block's SDC"
puts "step: set_data_check -fall_from CLK -fall_to SLEEP -setup 0 and set_multicycle_path 1 -setup -fall_to SLEEP on every gated instance"
rule_check "with the block's SDC"

# 5: report_arrival against report_checks while the latch borrows
puts "section: 5 report_arrival"
puts "step: set_input_delay $retimed_delay -clock [get_name $clock] EN CLEAR"
set_input_delay $retimed_delay -clock $clock [get_ports {EN CLEAR}]

# report_arrival before any report_checks
# report_arrival searches only up to the level of its pin, short of the latch D, so it must come first.
set before {}
foreach name $borrow_instances {
    set text [captured report_arrival [cell_pin $name SLEEP] -digits 4]
    puts "$name/SLEEP before a full search:"
    puts -nonewline $text
    dict set before $name [lindex [arrival_row $text] 3]
}
set checked {}
foreach name $borrow_instances {
    puts "step: report_checks -unconstrained -fall_to $name/SLEEP"
    set text [captured report_checks -unconstrained -fall_to [cell_pin $name SLEEP] -path_delay max -digits 4]
    puts -nonewline $text
    dict set checked $name [path_fields $text]
}
foreach name $borrow_instances {
    set text [captured report_arrival [cell_pin $name SLEEP] -digits 4]
    puts "$name/SLEEP after report_checks:"
    puts -nonewline $text
    set after [lindex [arrival_row $text] 3]
    set fields [dict get $checked $name]
    set start [expr {[dict get $fields borrow] eq "-" ? "GATE" : "D, time given to startpoint [dict get $fields borrow]"}]
    puts "means: 5 $name SLEEP fall: report_arrival [dict get $before $name] before a full search; report_checks -unconstrained [dict get $fields arrival] from latch $start; report_arrival $after after report_checks"
}

puts "section: rule check with EN and CLEAR against the CLK rise"
rule_check "with EN and CLEAR against the CLK rise"
puts "section: end"
