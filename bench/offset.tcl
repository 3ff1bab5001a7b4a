#!/usr/bin/env tclsh
# usage: tclsh bench/offset.tcl ?CORNER?
# Under signoff the header, netlist and run folder come from SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR; alone, from build/hdr and build/xschem.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bench lib]
package require threshold
package require padlevels

proc fail {message} {
    puts stderr "offset: $message"
    exit 1
}

proc slurp {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc spit {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# search window in mV about the nominal Vref and its steps, 0.16 mV at the end
set span 80
set steps 10
set trial_stop 2.4e-9

# models, cells and run folder
if {[info exists env(SIGNOFF_HEADER)] && [info exists env(SIGNOFF_NETLIST)]} {
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
} else {
    set corner [expr {$argc ? [lindex $argv 0] : "tt"}]
    set header [file join $root build hdr $corner.spice]
    set dir [file join $root build run offset $corner]
    file mkdir $dir
    set netlist [file join $dir netlist.spice]
    set cells {drv_pre pu_leg pd_leg esd_pad esd_sec bias_gen vref_dac preamp tail_dac fine_stage restore coarse_buf mux4 databuf clkbuf strongarm}
    spit $netlist [join [lmap cell $cells {slurp [file join $root build xschem $cell.spice]}] \n]
}
foreach path [list $header $netlist] {
    if {![file readable $path]} {fail "cannot read $path"}
}
if {![regexp {\.param\s+vdd\s*=\s*([0-9.eE+-]+)} [slurp $header] -> vdd]} {fail "no vdd in $header"}
if {[info exists env(SIGNOFF_VDD)]} {set vdd $env(SIGNOFF_VDD)}
set low [expr {-$span}]
set high $span

# decks run one after another under /usr/bin/time; each ends on its marker
set cost [dict create cpu 0.0 memory 0 iterations 0]
proc run_deck {name marker} {
    global dir cost
    set deckfile [file join $dir $name.sp]
    set logfile [file join $dir $name.log]
    set usage [file join $dir $name.time]
    file delete -force $logfile $usage
    if {[catch {exec /usr/bin/time -f "%U %S %M" -o $usage ngspice -b $deckfile > $logfile 2>@1} message]} {
        fail "$name: ngspice failed: $message (log in $logfile)"
    }
    set log [slurp $logfile]
    if {![regexp -line "^$marker\\s*$" $log]} {fail "$name: the deck did not finish (log in $logfile)"}
    if {[catch {threshold::iterations $log} iterations]} {fail "$name: $iterations (log in $logfile)"}
    lassign [lindex [split [string trim [slurp $usage]] \n] end] user system memory
    dict set cost cpu [expr {[dict get $cost cpu] + $user + $system}]
    dict set cost memory [expr {max([dict get $cost memory], $memory)}]
    dict incr cost iterations $iterations
    return $log
}

# trim codes from the replica legs, as ZQ calibration settles
set text [legs::deck [file normalize $header] [list [file normalize $netlist]]]
spit [file join $dir legs.sp] [string map [list ".endc" "rusage totiter\necho legs_deck_done\n.endc"] $text]
if {[catch {padlevels::trim_codes [legs::parse [run_deck legs legs_deck_done]]} codes]} {fail "leg table: $codes"}

# Vref code from the receive pad levels at those codes
set library [file join $dir levels_library.spice]
spit $library [join [list ".include [file normalize $netlist]" \
    ".include [file join $root spice drv6.sp]" ".include [file join $root spice odt.sp]" \
    ".include [file join $root spice channel.sp]"] \n]\n
padlevels::levels_deck $dir $library [file normalize $header] $codes
run_deck levels lane_deck_done
if {[catch {padlevels::vref_code $dir $vdd} result]} {fail "pad levels: $result"}
lassign $result vref_code pad_low pad_high
set vref_tie [lmap bit [padlevels::bits_msb $vref_code 5] {expr {$bit ? "VDDQ" : "0"}}]
set centre [padlevels::vref_fraction $vref_code]

# pad through esd_pad and esd_sec, preamp against the operating vref code, line at its mid code,
# data buffers and both samplers; the even sampler's decision is read
set deck [string map [list @HEADER@ [file normalize $header] @NETLIST@ [file normalize $netlist] \
    @ROOT@ $root @LOW@ $low @HIGH@ $high @STEPS@ $steps @VREF@ $vref_tie @CENTRE@ $centre \
    @STOP@ [format %.4g $trial_stop]] {* receiver offset against vref
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/deskew_line.sp
.include @ROOT@/spice/data_buf_pair.sp

.param shift=0
vddq VDDQ 0 {vdd}
vsource source 0 {@CENTRE@*vdd + shift/1000}
rsource source pad 40
xpad pad core VDDQ 0 esd_pad

vpd pd 0 0
xbias pd ib_pre ib_pre_dqs ib_line ib_line_dqs VDDQ 0 bias_gen
xdiode1 ib_pre_dqs ib_pre_dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
xdiode2 ib_line_dqs ib_line_dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
xvref @VREF@ vref VDDQ 0 vref_dac

xsec core gate VDDQ 0 esd_sec
xpre gate vref ib_pre pre_p pre_n VDDQ 0 preamp
xline pre_p pre_n VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ 0 VDDQ ib_line line_p line_n VDDQ 0 deskew_line
xbuf line_p line_n data_p data_n VDDQ 0 data_buf_pair

* sampler clocks from 50 ohm sources through clkbuf
vclock clock 0 pulse(0 {vdd} 0.6n 50p 50p 450p 1n)
vclockb clockb 0 pulse({vdd} 0 0.6n 50p 50p 450p 1n)
rclock clock clock_in 50
rclockb clockb clockb_in 50
xclk clock_in clk VDDQ 0 clkbuf
xclkb clockb_in clkb VDDQ 0 clkbuf
xeven data_p data_n clk even_p even_n VDDQ 0 strongarm
xodd data_p data_n clkb odd_p odd_n VDDQ 0 strongarm
cw_even_p even_p 0 5f
cw_even_n even_n 0 5f
cw_odd_p odd_p 0 5f
cw_odd_n odd_n 0 5f

.control
set num_threads=1
option klu
set low = @LOW@
set high = @HIGH@
repeat @STEPS@
  let mid = ($low + $high) / 2
  set mid = "$&mid"
  alterparam shift = $mid
  reset
  tran 10p @STOP@
  rusage totiter
  let pad_v = -1
  let vref_v = -1
  let first_p = -1
  let first_n = -1
  let last_p = -1
  let last_n = -1
  meas tran pad_v avg v(pad) from=2n to=2.4n
  meas tran vref_v avg v(vref) from=2n to=2.4n
  meas tran first_p find v(even_p) at=1.45n
  meas tran first_n find v(even_n) at=1.45n
  meas tran last_p find v(even_p) at=2.4n
  meas tran last_n find v(even_n) at=2.4n
  if pad_v lt 0 | vref_v lt 0 | first_p lt -0.5 | first_n lt -0.5 | last_p lt -0.5 | last_n lt -0.5
    echo offset: a measurement failed at $mid
    quit 1
  end
  let decision = last_p gt last_n
  let agree = decision eq (first_p gt first_n)
  if agree eq 0
    echo offset: the two decisions at $mid differ
    quit 1
  end
  echo trial $mid $&pad_v $&vref_v $&decision
  if decision eq 1
    set high = "$mid"
  else
    set low = "$mid"
  end
end
echo search done
quit 0
.endc
.end
}]
spit [file join $dir offset.sp] $deck
set log [run_deck offset "search done"]

if {[catch {
    set trials [threshold::parse_trials $log]
    lassign [threshold::replay $low $high $steps $trials] level vref
    set offset [threshold::pad_referred_mv $level $vref]
} message]} {
    fail $message
}
puts "pu_code = [dict get $codes pu]"
puts "pd_code = [dict get $codes pd]"
puts "odt_code = [dict get $codes odt]"
puts [format "pad_low_v = %.4f" $pad_low]
puts [format "pad_high_v = %.4f" $pad_high]
puts "vref_code = $vref_code"
puts [format "threshold_v = %.5f" $level]
puts [format "vref_v = %.5f" $vref]
puts [format "pad_referred_mv = %.3f" $offset]
puts "trials = $steps"
puts [format "cpu_s = %.1f" [dict get $cost cpu]]
puts "peak_memory_kb = [dict get $cost memory]"
puts "iterations = [dict get $cost iterations]"
puts [format "simulated_ns = %.1f" [expr {$steps * $trial_stop * 1e9}]]
puts "bit_times = [expr {round($steps * $trial_stop / 500e-12)}]"
