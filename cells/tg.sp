* tg: CMOS transmission gate, the switch cell of the SC networks (NMOS gate en, PMOS gate enb).
* Sizes are parameters; the default is the Cs1-path switch (input and DAC of integrator 1).
* Default sizing: L = 0.3 um, not minimum: in sg13_lv the halo lowers |Vth| with L, and at ss_cold
* (1.08 V, -40 C) a minimum-L gate has a dead zone near mid-rail (wn=4u wp=8u: 18.8 kOhm worst at
* L = 0.13u, 3.8 kOhm at L = 0.3u, 5.3 kOhm at 1u, 8.9 kOhm at 2u). Swept at ss_cold over 0.2 to 1.0 V:
* L = 0.3 to 0.4 um is the optimum (longer L loses more by W/L than it gains by Vth).
* wn=6u wp=12u L=0.3u gives 2.4 kOhm worst (near 0.6 to 0.7 V) against the 5 kOhm target, 0.8 kOhm at tt; Wp = 2 Wn so that the PMOS carries the upper half of the range.
* Parameter names lnm/lpm (not ln/lp: ln is an ngspice function).
.subckt tg a b en enb vdd vss wn=6u wp=12u lnm=0.3u lpm=0.3u
xn a en b vss sg13_lv_nmos w={wn} l={lnm}  ; conducts the lower half of the range (0.2 V: 0.24 kOhm at ss_cold)
xp a enb b vdd sg13_lv_pmos w={wp} l={lpm} ; conducts the upper half (1.0 V: 0.48 kOhm at ss_cold), twice Wn for the hole mobility
.ends tg
