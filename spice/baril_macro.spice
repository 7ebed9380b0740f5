* BARIL 16 x 16 SRAM macro, typed out by tools/gen_macro.py; do not edit

.subckt baril_macro CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 FOOT_EN REG_EN TRIM0 TRIM1 TRIM2 TRIM3 VDD VDDARRAY VLADDER VSS

* control and row decoder
xcontrol CLK CEN WEN A0 A1 A2 A3 al0 al1 al2 al3 dclk pcb wlen sae wp VDD VSS baril_control
xdecoder al0 al1 al2 al3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDD VSS baril_row_decoder

* word-line clamps
xclamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 REG_EN VDDARRAY VSS baril_wl_clamp

* array
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDDARRAY vvss VSS baril_array

* columns
xprecharge0 bl0 blb0 pcb VDDARRAY baril_precharge
xwrite0 bl0 blb0 D0 dclk wp VDD VSS baril_write_driver
xsense0 bl0 blb0 sae Q0 VDD VSS baril_sense_amp
xprecharge1 bl1 blb1 pcb VDDARRAY baril_precharge
xwrite1 bl1 blb1 D1 dclk wp VDD VSS baril_write_driver
xsense1 bl1 blb1 sae Q1 VDD VSS baril_sense_amp
xprecharge2 bl2 blb2 pcb VDDARRAY baril_precharge
xwrite2 bl2 blb2 D2 dclk wp VDD VSS baril_write_driver
xsense2 bl2 blb2 sae Q2 VDD VSS baril_sense_amp
xprecharge3 bl3 blb3 pcb VDDARRAY baril_precharge
xwrite3 bl3 blb3 D3 dclk wp VDD VSS baril_write_driver
xsense3 bl3 blb3 sae Q3 VDD VSS baril_sense_amp
xprecharge4 bl4 blb4 pcb VDDARRAY baril_precharge
xwrite4 bl4 blb4 D4 dclk wp VDD VSS baril_write_driver
xsense4 bl4 blb4 sae Q4 VDD VSS baril_sense_amp
xprecharge5 bl5 blb5 pcb VDDARRAY baril_precharge
xwrite5 bl5 blb5 D5 dclk wp VDD VSS baril_write_driver
xsense5 bl5 blb5 sae Q5 VDD VSS baril_sense_amp
xprecharge6 bl6 blb6 pcb VDDARRAY baril_precharge
xwrite6 bl6 blb6 D6 dclk wp VDD VSS baril_write_driver
xsense6 bl6 blb6 sae Q6 VDD VSS baril_sense_amp
xprecharge7 bl7 blb7 pcb VDDARRAY baril_precharge
xwrite7 bl7 blb7 D7 dclk wp VDD VSS baril_write_driver
xsense7 bl7 blb7 sae Q7 VDD VSS baril_sense_amp
xprecharge8 bl8 blb8 pcb VDDARRAY baril_precharge
xwrite8 bl8 blb8 D8 dclk wp VDD VSS baril_write_driver
xsense8 bl8 blb8 sae Q8 VDD VSS baril_sense_amp
xprecharge9 bl9 blb9 pcb VDDARRAY baril_precharge
xwrite9 bl9 blb9 D9 dclk wp VDD VSS baril_write_driver
xsense9 bl9 blb9 sae Q9 VDD VSS baril_sense_amp
xprecharge10 bl10 blb10 pcb VDDARRAY baril_precharge
xwrite10 bl10 blb10 D10 dclk wp VDD VSS baril_write_driver
xsense10 bl10 blb10 sae Q10 VDD VSS baril_sense_amp
xprecharge11 bl11 blb11 pcb VDDARRAY baril_precharge
xwrite11 bl11 blb11 D11 dclk wp VDD VSS baril_write_driver
xsense11 bl11 blb11 sae Q11 VDD VSS baril_sense_amp
xprecharge12 bl12 blb12 pcb VDDARRAY baril_precharge
xwrite12 bl12 blb12 D12 dclk wp VDD VSS baril_write_driver
xsense12 bl12 blb12 sae Q12 VDD VSS baril_sense_amp
xprecharge13 bl13 blb13 pcb VDDARRAY baril_precharge
xwrite13 bl13 blb13 D13 dclk wp VDD VSS baril_write_driver
xsense13 bl13 blb13 sae Q13 VDD VSS baril_sense_amp
xprecharge14 bl14 blb14 pcb VDDARRAY baril_precharge
xwrite14 bl14 blb14 D14 dclk wp VDD VSS baril_write_driver
xsense14 bl14 blb14 sae Q14 VDD VSS baril_sense_amp
xprecharge15 bl15 blb15 pcb VDDARRAY baril_precharge
xwrite15 bl15 blb15 D15 dclk wp VDD VSS baril_write_driver
xsense15 bl15 blb15 sae Q15 VDD VSS baril_sense_amp

* retention core
xcore VLADDER TRIM0 TRIM1 TRIM2 TRIM3 REG_EN FOOT_EN vvss VDDARRAY VSS baril_retention_core

* estimated wire loads, 58.4 um across the columns at 0.2 fF/um
cwire_pcb pcb VSS 11.7f
cwire_sae sae VSS 11.7f
cwire_wp wp VSS 11.7f
cwire_dclk dclk VSS 11.7f
.ends baril_macro
