.subckt lm_trim_cosim clk rst_n start comp_out scan_en scan_load scan_in pd
+ code4 code3 code2 code1 code0 half comp_clk done scan_out vddd vssa

* COMPARATOR INPUT
xcomp_in comp_out vssa vssa vddd vddd comp_buf sky130_fd_sc_hd__buf_2

* INPUT BRIDGES
* clk arrives as an event-driven node. An analog clock bridged in here has its edges
* handed to Icarus again when ngspice rejects a time step, and Icarus can't take them
* back: strobes came out two clocks long and the scan read the wrong bits.
aadc [rst_n start comp_buf scan_en scan_load scan_in pd]
+ [d_rst_n d_start d_comp d_scan_en d_scan_load d_scan_in d_pd] lm_trim_adc
.model lm_trim_adc adc_bridge in_low={0.4 * vddd} in_high={0.6 * vddd} rise_delay=20p fall_delay=20p

* CONTROLLER
* Inputs and outputs follow the order of the module ports. The output
* delay stands for the clock-to-output time of the flops.
acosim [clk d_rst_n d_start d_comp d_scan_en d_scan_load d_scan_in d_pd]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_comp_clk d_done d_scan_out] lm_trim_rtl
.model lm_trim_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lm_trim.vvp"] delay=300p

* OUTPUT BRIDGES
adac [d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_comp_clk d_done d_scan_out]
+ [a_code4 a_code3 a_code2 a_code1 a_code0 a_half a_comp_clk done scan_out] lm_trim_dac
.model lm_trim_dac dac_bridge out_low=0 out_high={vddd} out_undef={0.5 * vddd} t_rise=150p t_fall=150p

* OUTPUT CELLS
* Only the lines into the DAC and the comparator pass kit cells; done and scan_out go to
* the tester and leave the bridge directly.
xcode4 a_code4 vssa vssa vddd vddd code4 sky130_fd_sc_hd__buf_2
xcode3 a_code3 vssa vssa vddd vddd code3 sky130_fd_sc_hd__buf_2
xcode2 a_code2 vssa vssa vddd vddd code2 sky130_fd_sc_hd__buf_2
xcode1 a_code1 vssa vssa vddd vddd code1 sky130_fd_sc_hd__buf_2
xcode0 a_code0 vssa vssa vddd vddd code0 sky130_fd_sc_hd__buf_2
xhalf a_half vssa vssa vddd vddd half sky130_fd_sc_hd__buf_2
xcomp_clk a_comp_clk vssa vssa vddd vddd comp_clk sky130_fd_sc_hd__buf_2
.ends lm_trim_cosim
