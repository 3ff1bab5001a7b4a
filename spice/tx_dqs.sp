.subckt tx_dqs i ib q qb phase_sel strobe_en pad_t pad_c VDDQ VSS
xser i ib q qb phase_sel strobe_en din_t din_c VDDQ VSS strobe_ser $ centred strobe from q
xdrv_t din_t VDDQ VSS VSS VSS VSS VDDQ VSS VSS VSS VSS core_t VDDQ VSS drv6 $ fixed trim code 16
xdrv_c din_c VDDQ VSS VSS VSS VSS VDDQ VSS VSS VSS VSS core_c VDDQ VSS drv6 $ fixed trim code 16
xpad_t pad_t core_t VDDQ VSS esd_pad $ DQS_t pad
xpad_c pad_c core_c VDDQ VSS esd_pad $ DQS_c pad
.ends
