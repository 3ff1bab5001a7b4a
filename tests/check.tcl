set passed 0
set failed 0

proc report {name ok detail} {
    if {$ok} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: $detail"
    }
}

proc near {name got want tolerance} {
    set ok [expr {[string is double -strict $got] && abs($got - $want) <= $tolerance}]
    report $name $ok "got $got, want $want within $tolerance"
}

proc same {name got want} {
    report $name [expr {$got eq $want}] "got '$got', want '$want'"
}

proc fails {name script pattern} {
    set code [catch {uplevel 1 $script} message]
    report $name [expr {$code == 1 && [string match $pattern $message]}] \
        "expected an error matching '$pattern', got code $code: $message"
}

proc summary {} {
    puts "$::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}
