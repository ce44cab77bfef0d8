* strongarm: StrongARM latch comparator, NMOS input, PMOS precharge (filterforward).
* clk high = evaluate, clk low = precharge (outp = outn = vdd, internal nodes xp/xn at vdd too,
* so no decision memory is carried over). After evaluation outp stays high and outn falls when
* inp > inn (the inp device discharges xn/outn first): wire outn to the SR latch's sb.
* Inputs sit at vcm = 0.6 V on floating adder top plates (~0.63 pF per side): the pair uses
* L = 0.5 um (lower Vth than minimum length at ss_cold) and only as much W as the 10 mV offset
* budget needs, keeping Cgd (kickback) small. Pair offset sigma: sqrt(2)*3.9/sqrt(4*0.5) = 3.9 mV;
* latch devices, divided by the integration gain of the pair, add a little: 20 mismatch samples at
* ss_cold gave sigma 4.4 mV with the SR latch (budget 10 mV). Decision for 1 mV, cmpclk to q: 0.48 ns tt,
* 0.88 ns ss_cold. Kickback into 0.63 pF: under 0.05 mV differential before the decision, 13 mV common mode.
.subckt strongarm inp inn clk outp outn vdd vss
* tail switch: strong enough that the pair, not the tail, sets the integration current
XMt   tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* input pair: W*L = 2 um^2 each -> 3.9 mV pair sigma; L = 0.5 um for Vth at vcm, ss_cold
XM1   xn inp tail vss sg13_lv_nmos w=4u l=0.5u ng=2
XM2   xp inn tail vss sg13_lv_nmos w=4u l=0.5u ng=2
* NMOS cross-coupled pair: L = 0.18 um for matching (7 mV per device, divided by the pair's gain)
XM3   outn outp xn vss sg13_lv_nmos w=2u l=0.18u
XM4   outp outn xp vss sg13_lv_nmos w=2u l=0.18u
* PMOS cross-coupled pair: restores the high output; sized near the NMOS pair's strength
XM5   outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u
XM6   outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u
* precharge of the outputs: small, resets 15 fF to vdd well within the precharge phase
XM7   outn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XM8   outp clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* precharge of the pair's drains: removes memory of the last decision (no hysteresis)
XM9   xn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XM10  xp clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends strongarm
