* ----------------------------------------------------------------------------
* honvga.spice               Honvga top level
* ----------------------------------------------------------------------------
.subckt honvga rf_in_p rf_in_n rf_out_p rf_out_n vdd vdd_logic vss iref clk rst_n pd seg0 seg1 seg2 seg3 fine att

* sequencer and level shifters
xseq  clk rst_n pd seg0 seg1 seg2 seg3 fine att bias_en en0 en1 en2 en3 en4 fine_en att_en vdd_logic vss  sequencer
xlsb  bias_en bias_en_h bias_en_hb vdd_logic vdd vss                               level_shifter route=30f
xls0  en0 en_h0 en_hb0 vdd_logic vdd vss                                           level_shifter
xls1  en1 en_h1 en_hb1 vdd_logic vdd vss                                           level_shifter
xls2  en2 en_h2 en_hb2 vdd_logic vdd vss                                           level_shifter
xls3  en3 en_h3 en_hb3 vdd_logic vdd vss                                           level_shifter
xls4  en4 en_h4 en_hb4 vdd_logic vdd vss                                           level_shifter
xlsf  fine_en fine_h fine_hb vdd_logic vdd vss                                     level_shifter

* bias and power-down
xbias iref vb_in vb_drv vl mirror pgate vdd vss                                    bias
xpd   bias_en_h bias_en_hb iref mirror pgate vb_in vb_drv so0 so1 so2 so3 so4 sd0 sd1 sd2 sd3 sd4 vdd vss  pd_switches

* steering lines, one switch a segment
xsw0  so0 sd0 en_h0 en_hb0 bias_en_h vdd vl vss  steering_switch cells=20
xsw1  so1 sd1 en_h1 en_hb1 bias_en_h vdd vl vss  steering_switch cells=5
xsw2  so2 sd2 en_h2 en_hb2 bias_en_h vdd vl vss  steering_switch cells=7
xsw3  so3 sd3 en_h3 en_hb3 bias_en_h vdd vl vss  steering_switch cells=8
xsw4  so4 sd4 en_h4 en_hb4 bias_en_h vdd vl vss  steering_switch cells=10

* fine and bias sections' lines, replica loop of the attenuator's gates
xfsw  fine_on fine_dump fine_h fine_hb vb_in vb_off vdd vss                         fine_switch
xloop von von vsw mirror bias_en_hb vdd vdd_logic vss                              ron_loop

* signal path
xatt  rf_in_p rf_in_n att_p att_n att_en von vsw vss                                                  attenuator
xvga  att_p att_n op on so0 so1 so2 so3 so4 sd0 sd1 sd2 sd3 sd4 vb_in vb_off fine_on fine_dump vsw vdd vss  vga
xdrv  op on rf_out_p rf_out_n vb_drv vdd vss                                                          driver
.ends honvga
