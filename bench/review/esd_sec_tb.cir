* dq and dqs receive inputs through esd_sec, each preamp against its own reference
.include build/xschem/bias_gen.spice
.include build/xschem/vref_dac.spice
.include build/xschem/preamp.spice
.include build/xschem/esd_sec.spice

.param low={0.4*vdd} high={vdd} edge=60p
vddq vddq 0 {vdd}

vpd pd 0 0
xbias pd ib_dq ib_dqs ib_line ib_line_dqs vddq 0 bias_gen
xdiode1 ib_line ib_line 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
xdiode2 ib_line_dqs ib_line_dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
xvref 0 vddq vddq vddq vddq vref vddq 0 vref_dac

* pad edges from the 24 ohm thevenin of 40 ohm against 60 ohm, 200 fF at each core
vdq drive_dq 0 pulse({low} {high} 1n {edge} {edge} 940p 2n)
vdqs_t drive_t 0 pulse({low} {high} 1n {edge} {edge} 940p 2n)
vdqs_c drive_c 0 pulse({high} {low} 1n {edge} {edge} 940p 2n)
rdq drive_dq core_dq 24
rdqs_t drive_t core_t 24
rdqs_c drive_c core_c 24
cw_dq core_dq 0 200f
cw_t core_t 0 200f
cw_c core_c 0 200f

* dq path
xsec_dq core_dq gate_dq vddq 0 esd_sec
xpre_dq gate_dq vref ib_dq dq_p dq_n vddq 0 preamp
cw_dq_p dq_p 0 20f
cw_dq_n dq_n 0 20f

* strobe path
xsec_t core_t gate_t vddq 0 esd_sec
xsec_c core_c gate_c vddq 0 esd_sec
xpre_dqs gate_t gate_c ib_dqs dqs_p dqs_n vddq 0 preamp
cw_dqs_p dqs_p 0 20f
cw_dqs_n dqs_n 0 20f
