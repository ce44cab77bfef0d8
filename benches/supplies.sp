* supplies.sp: the bench sources shared by the whole-modulator and integrator decks (included by them).
* Supply, the three references and the bias current are the corner's parameters; the bias current is drawn
* from the vdd node, so the supply source counts it (the specification's power row). rst is high from t = 0
* and falls a quarter period into phase 1 of cycle {ncrst}, as the plan's reset asks.
vdd   vdd   0 {vdd}
vss   vss   0 0
vrp   vrefp 0 {vrefp}
vrn   vrefn 0 {vrefn}
vcm   vcm   0 {vcm}
iib   vdd   ibias {ibias}
vrst  rst   0 PWL(0 {vdd} {(ncrst+0.25)/fclk} {vdd} {(ncrst+0.25)/fclk+0.5n} 0)
