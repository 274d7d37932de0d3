* lm_top: the LaunchMix analog macro
.include lm_core.spice

.subckt lm_top rf_in lo_p lo_n if_out code[4] code[3] code[2] code[1] code[0] half comp_clk comp_out
+ pd vdda vssa vddd
xbias pd vb_cg vlo_cm ib_tia ib_dac pda pdb vdda vssa vddd lm_bias
xcore rf_in lo_p_g lo_n_g ifp ifn vb_cg pda pdb vdda vssa lm_core
xloin lo_p lo_n lo_p_g lo_n_g vlo_cm vdda vssa lm_loin
xtia ifn ifp vref if_out ib_tia half pda vdda vssa lm_tia
xdac code[4] code[3] code[2] code[1] code[0] half ifp ifn ib_dac pda vdda vssa lm_trimdac
xcomp if_out vref comp_clk comp_out vdda vssa lm_comp

* WIRE LOADS
* Estimates for the routes between blocks, until the macro is drawn.
cwire_ifn ifn vssa 30f
cwire_ifp ifp vssa 30f
cwire_vref vref vssa 40f
cwire_out if_out vssa 40f
cwire_lop lo_p vssa 30f
cwire_lon lo_n vssa 30f
.ends lm_top
