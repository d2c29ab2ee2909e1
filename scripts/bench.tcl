# bench.tcl - what the project's command benches (benches/*.tcl) share: failing under the bench's
# own name, and reading what signoff hands them in the environment.
#
#   set bench_name model.tcl
#   source [file join $root scripts bench.tcl]
#
#   fail MSG               prints "BENCH_NAME: MSG" on stderr and exits 1
#   env_of NAME ?EMPTY?    the variable's value; fails when it is not set, or when it is empty
#                          unless EMPTY is 1 (SIGNOFF_SEED is empty at a corner run)
#   need_file PATH         PATH, or fails when it can't be read

if {![info exists bench_name]} { set bench_name bench }

proc fail {msg} {
    puts stderr "$::bench_name: $msg"
    exit 1
}

proc env_of {name {empty 0}} {
    if {![info exists ::env($name)]} { fail "$name is not set (run through signoff)" }
    if {!$empty && $::env($name) eq ""} { fail "$name is empty (run through signoff)" }
    return $::env($name)
}

proc need_file {path} {
    if {![file readable $path]} { fail "missing file: $path" }
    return $path
}
