* swn: NMOS-only switch for nodes that stay near vcmi (about 0.33 V): the OTA virtual grounds and the
* top plates of Cs1/Cs2. A PMOS there would have |Vgs| = 0.33 V, below threshold: it would add only
* junction capacitance and charge. Size by parameters; default is the Cs1 top-plate switch.
* Default w=4u l=0.3u: at ss_cold (gate 1.08 V) 0.58 kOhm at 0.33 V, 1.9 kOhm at 0.5 V (the virtual ground
* kicked by a DAC step); L = 0.3 um lowers Vth against L = 0.13 um (7.6 kOhm at 0.5 V for the same W).
* Channel charge about 2.5 fC, signal independent (the node sits at vcmi): common mode, cancelled
* differentially.
.subckt swn a b en vss w=4u l=0.3u
xn a en b vss sg13_lv_nmos w={w} l={l} ; see header
.ends swn
