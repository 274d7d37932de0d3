* PRODUCTION TRIM SEQUENCE
* lm_trim runs in d_cosim and drives the macro through kit cells. pd passes a kit buffer,
* so the macro sees a real edge. The other controls reach only the logic's input bridges.
*   t_enable  pd falls, after a 30 ns low pulse on rst_n
*   t_start   one-clock start pulse, then ten clocks of search
*   t_scan    six scan clocks, read out on scan_out; with scan_load high the five
*             shifted bits of scan_word (MSB first) are written into the code register
.include ../../spice/lm_trim_cosim.spice
.param tclk=25n t_enable=60n t_start=600n t_scan=900n scan_load_level=0 scan_word=0

* CLOCK
* An event-driven 40 MHz clock with rising edges at 5 ns + k x 25 ns, so the controller
* never sees an edge twice when the analog solver steps back.
vclk_rate clk_rate 0 0
aclk clk_rate clk clock_40m
.model clock_40m d_osc(cntl_array=[-1 1] freq_array=[{1/tclk} {1/tclk}] duty_cycle=0.5 init_phase=108
+ rise_delay=20p fall_delay=20p)

* CONTROLS
vrst rst_n 0 pwl(0 {vddd} 10n {vddd} 10.1n 0 40n 0 40.1n {vddd})
vpd pd_src 0 pwl(0 {vddd} {t_enable} {vddd} {t_enable+0.1n} 0)
vstart start 0 pwl(0 0 {t_start} 0 {t_start+0.1n} {vddd} {t_start+tclk} {vddd} {t_start+tclk+0.1n} 0)
vscan scan_en 0 pwl(0 0 {t_scan} 0 {t_scan+0.1n} {vddd} {t_scan+6*tclk} {vddd} {t_scan+6*tclk+0.1n} 0)
xbpd pd_src 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2

* SCAN WRITE
* scan_load stays high one clock past scan_en, for the store edge. Bit k of the word is
* held around the k-th shift edge at t_scan + 5 ns + k x tclk. Its edges fall 7.5 ns after
* a rising clock edge and take 1 ns, because sharper edges, and edges on a falling clock
* edge, stopped the powered-down transient with 'timestep too small'.
.param level_load={scan_load_level*vddd}
.param bit4={vddd*(floor(scan_word/16) - 2*floor(scan_word/32))}
.param bit3={vddd*(floor(scan_word/8) - 2*floor(scan_word/16))}
.param bit2={vddd*(floor(scan_word/4) - 2*floor(scan_word/8))}
.param bit1={vddd*(floor(scan_word/2) - 2*floor(scan_word/4))}
.param bit0={vddd*(scan_word - 2*floor(scan_word/2))}
.param t_bit={t_scan + 5n + 0.3*tclk}
vload scan_load 0 pwl(0 0 {t_scan} 0 {t_scan+1n} {level_load} {t_scan+7*tclk} {level_load} {t_scan+7*tclk+1n} 0)
vscan_in scan_in 0 pwl(0 0 {t_bit} 0 {t_bit+1n} {bit4}
+ {t_bit+tclk} {bit4} {t_bit+tclk+1n} {bit3}
+ {t_bit+2*tclk} {bit3} {t_bit+2*tclk+1n} {bit2}
+ {t_bit+3*tclk} {bit2} {t_bit+3*tclk+1n} {bit1}
+ {t_bit+4*tclk} {bit1} {t_bit+4*tclk+1n} {bit0}
+ {t_bit+5*tclk} {bit0} {t_bit+5*tclk+1n} 0)

* CONTROLLER
xtrim clk rst_n start comp_out scan_en scan_load scan_in pd
+ code4 code3 code2 code1 code0 half comp_clk done scan_out vddd 0 lm_trim_cosim
