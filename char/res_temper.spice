* ======================================================================
* res_temper.spice    xhigh_po body on its model tc1 and tc2
* ======================================================================
* For studies only. Sign-off benches never read this file.
*
* Read this file before the kit's library, never after it. ngspice 45
* keeps the first .subckt of a name and warns "redefinition of .subckt
* ..., ignored" for any later one. A second definition also breaks the
* .param cards of the first in numparam ("Mismatch: 17 formal but 3
* actual params", then a fatal error), so the same-name subcircuit below
* holds no .param card and hands w, l and mult to a renamed copy.
*
* high_po is left to the kit. Its body is a constant rbody_model resistor
* with tc1, tc2 and tnom = 30 on the card, which ngspice applies, and its
* head card carries no tc. generic_po keeps its instance tc1 and tc2 too.

* ----------------------------------------------------------------------
* xhigh_po, same name as the kit
* ----------------------------------------------------------------------
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1 w=1 l=1
xdevice r0 r1 sub natrim_res_xhigh_po_temper w=w l=l mult=mult
.ends sky130_fd_pr__res_xhigh_po

* ----------------------------------------------------------------------
* Kit model with temper in the body
* ----------------------------------------------------------------------
* Terms as in sky130_fd_pr__res_xhigh_po of the combined models. The
* resbody tc1, tc2 and tnom move from the model card into the value, to
* avoid counting them twice should ngspice ever apply the card.
.subckt natrim_res_xhigh_po_temper r0 r1 sub mult=1
+ w=1 l=1
+
.param  leff = {l-0.0592}
+ weff = {w-0.056+2*sw_polycd}
* voltage coefficient
+ bp2 = -0.1228
+ bq2 = 1.304
+ bp22 = -0.2874
+ bp23 = 0.5252
* substrate coefficient
+ sub1 = 1.2
+ sub2 = 41.26e-3
+ sub3 = 8.697e-3
+ sub4 = 24
+ sub5 = 39.86
* head and body
+ rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}
+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}
* variation
+ Efac = {1/leff*(1+bp22/w+bp23*min(0.2,leff-0.5)*log(leff/w))}
+ rhead = {rhead0*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
+ rbody = {rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
* body temperature law
+ body_tc1  = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
+ body_tc2  = 2.7e-6
+ body_tnom = 25

rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}
xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5

rbody t1 t2 r = {rbody*(1+body_tc1*(temper-body_tnom)+body_tc2*(temper-body_tnom)**2)*
+ (1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2))*
+ (sub1+sub2*tanh(sub3*(min(v(sub,r1)+v(sub,r1),sub4)+sub5))) / (sub1+sub2*tanh(sub3*sub5)) }

.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25

.ends natrim_res_xhigh_po_temper
