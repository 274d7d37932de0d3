* lm_core: micromixer input stage, switch quad and PMOS mirror (the drawn core)
.param well_junction=1

.subckt lm_core rf_in lo_p_g lo_n_g ifp ifn vb_cg pd pdb vdda vssa
xrf rf_in ip in vb_cg pd pdb vdda vssa g1 n2 lm_rfstage
xquad ip in lo_p_g lo_n_g ifp ifn vdda vssa lm_quad
xmirror ifp ifn pdb vdda vssa lm_mirror

* P-WELL JUNCTIONS
* Magic extracts an isolated p-well with its area term to the deep n-well only (120 aF/um2),
* about a third of the kit's pw2dn junction. The rest is added here for every drawn well,
* from its area (um2) and perimeter (um) and the kit's pw2dn parameters at the corner, at
* the smallest reverse bias of tt, ss_cold and ff_hot. The pw2dn diode itself stops ngspice
* transients, so these are fixed capacitors to vdda. well_junction=0 removes them.
.param cj_area={sw_pw_dnw_cj*1e-12} cj_side={3.743e-16*sw_pw_dnw_cj/3.824e-4}
* reverse bias from the s11 operating point on the schematic: g1 and n2 at ss_cold,
* ip and in at ff_hot
.param vr_stage=0.92 vr_tail=0.68
* M3 and M4 as drawn: two 6.61 x 7.14 um wells each. M4R's own well (n2r) only
* loads the bleed replica's filtered node, so it is left out.
.param area_m3=94.4 perim_m3=55.0 area_m4=94.4 perim_m4=55.0
* quad wells as drawn: two 6.53 x 6.00 um wells on each tail
.param area_quad=78.36 perim_quad=50.12
.param cjx_stage={cj_area/pow(1+vr_stage/0.58758, 0.33982) - 120e-18}
.param cjx_tail={cj_area/pow(1+vr_tail/0.58758, 0.33982) - 120e-18}
.param cjs_stage={cj_side/pow(1+vr_stage/0.5348, 0.23357)}
.param cjs_tail={cj_side/pow(1+vr_tail/0.5348, 0.23357)}
cwell_m3 g1 vdda {well_junction*(area_m3*cjx_stage + perim_m3*cjs_stage)}
cwell_m4 n2 vdda {well_junction*(area_m4*cjx_stage + perim_m4*cjs_stage)}
cwell_ip ip vdda {well_junction*(area_quad*cjx_tail + perim_quad*cjs_tail)}
cwell_in in vdda {well_junction*(area_quad*cjx_tail + perim_quad*cjs_tail)}
.ends lm_core
