* preamp against the vref dac, loaded by the line's first stage
.include build/xschem/bias_gen.spice
.include build/xschem/vref_dac.spice
.include build/xschem/preamp.spice

.param pod=0
.param low={0.7*vdd-pod*0.3*vdd} high={0.7*vdd+pod*0.3*vdd}
vddq vddq 0 {vdd}

* vref at code 15
xcode0 0 0 0 vddq vddq code0 sky130_fd_sc_hd__inv_1
xcode1 0 0 0 vddq vddq code1 sky130_fd_sc_hd__inv_1
xcode2 0 0 0 vddq vddq code2 sky130_fd_sc_hd__inv_1
xcode3 0 0 0 vddq vddq code3 sky130_fd_sc_hd__inv_1
xcode4 vddq 0 0 vddq vddq code4 sky130_fd_sc_hd__inv_1
xdac code4 code3 code2 code1 code0 vref vddq 0 vref_dac

vpd pd 0 0
xbias pd ib_pre ib_pre_dqs ib_line ib_line_dqs vddq 0 bias_gen
xdiode1 ib_pre_dqs ib_pre_dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
xdiode2 ib_line ib_line 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
xdiode3 ib_line_dqs ib_line_dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5

* pod pad, 40 ohm driver against 60 ohm termination, 200 fF at the pad
* the esd_pad diodes are left out because they stop this transient with a time step too small
vdrive drive 0 pwl(0 {low} 2500p {low} 2560p {high} 3000p {high} 3060p {low} 3500p {low} 3560p {high}
+ 4500p {high} 4560p {low} 5500p {low} 5560p {high} 7000p {high} 7060p {low} 8500p {low} 8560p {high}
+ 9000p {high} 9060p {low} 10000p {low} 10060p {high} 12500p {high} 12560p {low})
vac drive ac_in dc 0 ac 1
rdrive ac_in pad 24
cw_pad pad 0 200f
vmeter vddq vddq_pre 0
xpre pad vref ib_pre outp outn vddq_pre 0 preamp
cw_outp outp 0 20f
cw_outn outn 0 20f
