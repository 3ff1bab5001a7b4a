# builds the Verilator bench into WORK/obj and returns the binary; every caller
# gives its own WORK, since corners build at once. PREFIX goes ahead of the
# command, for example a timer.
proc verilate_bench {root work {prefix {}}} {
    set objdir [file join [file normalize $work] obj]
    file mkdir $objdir
    set sources [list [file join $root tb tb_byte.sv] [file join $root tb analog_twin.sv]]
    lappend sources {*}[lsort [glob -directory [file join $root rtl] *.sv]]
    set log [file join [file normalize $work] verilate.log]
    # the C++ is built unoptimised: a run takes under a second, while -O2
    # tripled the build, which every corner and sample repeats
    # loops are kept rolled and the model and runtime are compiled as one
    # unit, because unrolling the testbench's loops gave 10 MB of C++ and the
    # separate units parsed the runtime headers six times (54 CPU-s a build
    # against 13)
    set make_flags [list OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0 VM_PARALLEL_BUILDS=0 \
        VM_GLOBAL_FAST= "VM_SUPPORT_FAST='verilated verilated_timing verilated_threads'"]
    set command [list verilator --binary --timing -j 1 --timescale 1ps/1ps -Wno-lint -Wno-style \
        --unroll-count 1 -MAKEFLAGS [join $make_flags] \
        --top-module tb_byte -Mdir $objdir -o tb_byte {*}$sources]
    if {[catch {exec {*}$prefix {*}$command >& $log}]} {
        set fd [open $log r]
        set lines [split [read $fd] \n]
        close $fd
        puts stderr [join [lrange $lines end-20 end] \n]
        error "verilator build failed, see $log"
    }
    set binary [file join $objdir tb_byte]
    if {![file executable $binary]} {error "verilator left no $binary"}
    return $binary
}
