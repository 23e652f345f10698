# markdown results table from a signoff run: the tt figure and the worst corner of every row
package require csv

proc fail {message} {
    puts stderr "results_table: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

if {$argc != 3 && $argc != 4} {
    puts stderr "usage: tclsh scripts/results_table.tcl CONFIG LIMITS RUN_FOLDER ?VIEW?"
    exit 2
}
lassign $argv config limits run view

# spec rows in the order signoff lists them: the locked limits, then the project's own
set rows {}
set benches [dict create]
foreach path [list $limits $config] {
    set block {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\[\[?([a-z_.]+)\]\]?} $line -> block]} {
            continue
        }
        if {$block eq "spec" && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend rows $name
        }
        if {$block eq "spec" && [regexp {^figure\s*=\s*"([a-z_]+)\.} $line -> bench]} {
            dict set benches [lindex $rows end] $bench
        }
    }
}

# table.md carries the limit, the worst corner and the status
set table {}
foreach line [split [slurp [file join $run spec table.md]] \n] {
    if {[string match "| Row *" $line] || [string match "|---*" $line] || $line eq ""} {
        continue
    }
    # an escaped bar belongs to the row's text
    set line [string map [list "\\|" "\x01"] $line]
    lappend table [split [string trim $line |] |]
}
if {[llength $table] != [llength $rows]} {
    fail "table.md has [llength $table] rows, the configuration [llength $rows]"
}

# values.csv carries each corner's figure
set values [dict create]
set lines [split [string trim [slurp [file join $run spec values.csv]]] \n]
foreach line [lrange $lines 1 end] {
    lassign [csv::split $line] row where value
    # a row held at a set supply runs at the typical corner as "tt vhv=12.6"
    if {$where eq "tt" || [regexp {^tt [a-z_]+=[-0-9.]+$} $where]} {
        dict set values $row $value
    }
}

# signoff words a run with any schematic cell as on the schematic, so the view is given apart
if {$view eq ""} {
    puts "| row | limit | tt | worst | where | unit | status |"
    puts "|---|---|---|---|---|---|---|"
} else {
    puts "| row | limit | tt | worst | where | unit | status | view |"
    puts "|---|---|---|---|---|---|---|---|"
}
foreach name $rows fields $table {
    lassign [lmap field $fields {string trim $field}] about limit worst unit where least greatest status
    set typical [expr {[dict exists $values $name] ? [format %.4g [dict get $values $name]] : "-"}]
    if {$worst ne ""} {
        set worst [format %.4g $worst]
    }
    if {$view eq ""} {
        puts "| $name | $limit | $typical | $worst | $where | $unit | $status |"
    } else {
        # the sequencer's rows judge RTL and the routed block, the model's rows the model against the transistors
        set bench [expr {[dict exists $benches $name] ? [dict get $benches $name] : ""}]
        if {$status eq "not measured"} {
            set shown -
        } elseif {$bench eq "logic"} {
            set shown RTL
        } elseif {$bench eq "flow"} {
            set shown routed
        } elseif {$bench eq "model"} {
            set shown "model, $view"
        } else {
            set shown $view
        }
        puts "| $name | $limit | $typical | $worst | $where | $unit | $status | $shown |"
    }
}
