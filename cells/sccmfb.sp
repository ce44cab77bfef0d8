* sccmfb: switched-capacitor common-mode feedback, drives an OTA's sink gates (cmc)
* Steady state: cmc - vbn = output common mode - vcm. The refresh caps charge to vcm - vbn in p2 and
* join the sense caps in p1, so the integration phase (p2) carries the sense caps only.
.subckt sccmfb outp outn cmc vcm vbn p1 p1b p2 p2b rst vdd vss ws=8u wr=5.7u
* reset preset: cmc held at vbn while the integrator holds its outputs at vcm, so the sense caps start at
* their steady-state charge (without it the outputs sat at vdd through reset: design notes, failure 5)
xsrc cmc rst vbn vss sg13_lv_nmos w=1u l=0.3u
* sense caps, bottom plate on the driven output
xcsp cmc outp cap_cmim w={ws} l={ws}
xcsn cmc outn cap_cmim w={ws} l={ws}
* refresh caps
xcrp rp bp cap_cmim w={wr} l={wr}
xcrn rn bn cap_cmim w={wr} l={wr}
* refresh switches: p2 to vbn and vcm, p1 across the sense caps; their charge injection is common mode
xs1 rp vbn p2 p2b vdd vss tg wn=0.5u wp=0.5u lnm=0.13u lpm=0.13u
xs2 rn vbn p2 p2b vdd vss tg wn=0.5u wp=0.5u lnm=0.13u lpm=0.13u
xs3 bp vcm p2 p2b vdd vss tg wn=0.5u wp=0.5u lnm=0.13u lpm=0.13u
xs4 bn vcm p2 p2b vdd vss tg wn=0.5u wp=0.5u lnm=0.13u lpm=0.13u
xs5 rp cmc p1 p1b vdd vss tg wn=0.5u wp=0.5u lnm=0.13u lpm=0.13u
xs6 rn cmc p1 p1b vdd vss tg wn=0.5u wp=0.5u lnm=0.13u lpm=0.13u
xs7 bp outp p1 p1b vdd vss tg wn=0.5u wp=0.5u lnm=0.13u lpm=0.13u
xs8 bn outn p1 p1b vdd vss tg wn=0.5u wp=0.5u lnm=0.13u lpm=0.13u
.ends sccmfb
