drv6 transient check at tt
.include build/hdr/tt.spice
.include build/xschem/drv_pre.spice
.include build/xschem/pu_leg.spice
.include build/xschem/pd_leg.spice
.include spice/drv6.sp
.include build/review/sc_hd.spice

* supplies
vdrv VDDQ 0 {vdd}
vterm VTT 0 {vdd}
vstd VSTD 0 {vdd}
vground VSS 0 0

* first 60 bits of prbs7 at 2 Gb/s through two standard cells
vpat pat 0 pwl(
+ 0 0 3000p 0 3040p 'vdd' 3500p 'vdd' 3540p 0 6000p 0 6040p 'vdd' 7000p 'vdd'
+ 7040p 0 9000p 0 9040p 'vdd' 9500p 'vdd' 9540p 0 10000p 0 10040p 'vdd' 10500p 'vdd'
+ 10540p 0 12000p 0 12040p 'vdd' 14000p 'vdd' 14040p 0 15000p 0 15040p 'vdd' 15500p 'vdd'
+ 15540p 0 17000p 0 17040p 'vdd' 17500p 'vdd' 17540p 0 18000p 0 18040p 'vdd' 19000p 'vdd'
+ 19040p 0 20000p 0 20040p 'vdd' 21500p 'vdd' 21540p 0 22000p 0 22040p 'vdd' 22500p 'vdd'
+ 22540p 0 23000p 0 23040p 'vdd' 23500p 'vdd' 23540p 0 24500p 0 24540p 'vdd' 27000p 'vdd'
+ 27040p 0 27500p 0 27540p 'vdd' 28000p 'vdd' 28040p 0)
xsrc1 pat VSS VSS VSTD VSTD pat_n sky130_fd_sc_hd__inv_2
xsrc2 pat_n VSS VSS VSTD VSTD din sky130_fd_sc_hd__inv_4

* codes nearest 240 ohm at tt: pull-up 14, pull-down 13
xdut din VSS VDDQ VDDQ VDDQ VSS VSS VDDQ VDDQ VSS VDDQ pad VDDQ VSS drv6

* pads of 200 fF at both ends of a 50 ohm line, 60 ohm termination to VDDQ
* the 150 ps line is 20 lc sections, because ngspice's lossless line stopped
* this transient with a time step too small at ss, -40 C and at ss with low poly
.subckt line_section a b
ca a 0 75f
l1 a b 0.375n
cb b 0 75f
.ends line_section
cpad pad 0 200f
xline1 pad line1 line_section
xline2 line1 line2 line_section
xline3 line2 line3 line_section
xline4 line3 line4 line_section
xline5 line4 line5 line_section
xline6 line5 line6 line_section
xline7 line6 line7 line_section
xline8 line7 line8 line_section
xline9 line8 line9 line_section
xline10 line9 line10 line_section
xline11 line10 line11 line_section
xline12 line11 line12 line_section
xline13 line12 line13 line_section
xline14 line13 line14 line_section
xline15 line14 line15 line_section
xline16 line15 line16 line_section
xline17 line16 line17 line_section
xline18 line17 line18 line_section
xline19 line18 line19 line_section
xline20 line19 far line_section
cfar far 0 200f
rterm far VTT 60

.option method=gear
.tran 2p 30n

.control
set num_threads=1
run
let tend = time[length(time) - 1]
if tend lt 29.9e-9
  echo drv6: transient stopped before 30 ns
  quit 1
end
let vsupply = v(VDDQ)[0]
let lo = 0.4 * vsupply
let sw = 0.6 * vsupply
meas tran pad_high_v avg v(pad) from=26.6n to=27.2n
meas tran pad_low_v avg v(pad) from=5.6n to=6.2n
let v20 = lo + 0.2 * sw
let v80 = lo + 0.8 * sw
let vmid = lo + 0.5 * sw
let vin = vsupply / 2
foreach k 2 3 4 5
  meas tran rise$k trig v(pad) val=$&v20 rise=$k targ v(pad) val=$&v80 rise=$k
  meas tran fall$k trig v(pad) val=$&v80 fall=$k targ v(pad) val=$&v20 fall=$k
  meas tran tdr$k trig v(din) val=$&vin rise=$k targ v(pad) val=$&vmid rise=$k
  meas tran tdf$k trig v(din) val=$&vin fall=$k targ v(pad) val=$&vmid fall=$k
end
meas tran q_driver integ i(vdrv) from=4n to=28n
meas tran q_term integ i(vterm) from=4n to=28n
let rise_ps = 1e12 * (rise2 + rise3 + rise4 + rise5) / 4
let fall_ps = 1e12 * (fall2 + fall3 + fall4 + fall5) / 4
let delay_rise_ps = 1e12 * (tdr2 + tdr3 + tdr4 + tdr5) / 4
let delay_fall_ps = 1e12 * (tdf2 + tdf3 + tdf4 + tdf5) / 4
let delay_skew_ps = delay_rise_ps - delay_fall_ps
* supply currents flow out of the source, so the charge integrates negative
let energy_driver_pj = -1e12 * q_driver * vsupply / 48
let energy_term_pj = -1e12 * q_term * vsupply / 48
echo "pad_high_v = $&pad_high_v"
echo "pad_low_v = $&pad_low_v"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_skew_ps = $&delay_skew_ps"
echo "energy_driver_pj = $&energy_driver_pj"
echo "energy_term_pj = $&energy_term_pj"
.endc
.end
