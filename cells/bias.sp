* bias: cascode bias network of filterforward, from the 10 uA bench current (sourced into ibias, counted at
* vdd by the benches). Every output is the gate of a diode-connected copy of the devices it biases, so the
* OTAs' currents follow the bench current at every corner. Contract with ota1.sp and ota2.sp:
*   vbn : the gate voltage of a diode-connected self-cascode sink unit (top w=5u l=1u over bottom w=2.5u
*         l=4u, gates tied) at 5 uA, matched by a plain w=2.5u l=5u diode. In the OTAs it is the SC CMFB's
*         reference level: the sinks sit at vbn plus the output common-mode error. ota2 also mirrors
*         it (two units in series, 2.5 uA) into the reference of its PMOS loads.
*   vbp : gate of a diode-connected sg13_lv_pmos w=5u l=2u (5 um fingers, source at vdd) at 5 uA.
*   vbnc: nd plus the Vgs of an NMOS w=5u l=0.5u at 5 uA (ota2's folding cascodes, whose sources sit near nd).
*   vbpc: vdd - 0.15 V - |Vgs| of a diode-connected PMOS w=10u l=0.5u at 5 uA (ota1's PMOS cascodes).
*   vcmi: the OTAs' input common mode, about 0.33 V at tt, decoupled.
* This kit's current density at a fixed Vgs grows with finger width (by about 35% from 5 to 20 um at tt),
* so every copy uses the finger widths of the devices it stands for. Every branch derives from the bench
* current through mirrors, with no loop among the gate voltages: one operating point, no start-up circuit.
* Branch currents: 10 (bench) + 5 x 5 uA.
.subckt bias ibias vbp vbpc vbn vbnc vcmi vdd vss

* The bench current into a plain diode at the ibias pin, decoupled on chip. (The pin's diode was once a
* self-cascode unit pair; the solver stalls named on this node came from OTA1's fold-node overload:
* design notes, failures 9 to 14.)
xmn0  ibias ibias vss vss sg13_lv_nmos w=10u l=2u ng=4 ; 10 uA at 1 uA/um, 2.5u fingers
xc0i  vss ibias vss vss sg13_lv_nmos w=10u l=10u    ; MOS capacitor, 1.1 pF at 0.5 V (0.96 pF at 0.3 V, tt,
*                                                   ac hand run): decouples the pin, which carries only gates
*                                                   otherwise

* vbn: a diode fed 5 uA from the PMOS reference. vbn is only the CMFB reference
* level, so its own node (decoupled against the refresh caps' charge every phase 2) is worth 5 uA.
xmp0  vbn  vbp  vdd vdd sg13_lv_pmos w=5u l=2u    ; 5 uA copy of the PMOS reference
xmn5  vbn  vbn  vss vss sg13_lv_nmos w=2.5u l=5u ; plain long diode: within -9 to +5 mV of a sink unit's
*                                                   diode voltage at 5 uA over the corners
xc0   vbn  vss  cap_cmim w=18u l=18u              ; about 0.5 pF

* vbp: a 5 uA copy of the pin diode into the PMOS reference diode.
xmn1  vbp  ibias vss vss sg13_lv_nmos w=5u l=2u ng=2 ; 5 uA copy of the pin diode
xmp1  vbp  vbp  vdd vdd sg13_lv_pmos w=5u l=2u    ; PMOS reference: 5 uA, the contract device

* vbpc: a 5 uA copy of the pin diode through the PMOS cascode replica (w=10u l=0.5u, diode) whose source sits
* 0.15 V below vdd, set by a PMOS in triode gated by vbpc itself.
xmn2  vbpc ibias vss vss sg13_lv_nmos w=5u l=2u ng=2 ; 5 uA copy of the pin diode
xmp2c vbpc vbpc pc  vdd sg13_lv_pmos w=10u l=0.5u ng=2 ; cascode replica, 5 uA
xmp2  pc   vbpc vdd vdd sg13_lv_pmos w=4u l=2u    ; triode: vdd - pc about 0.15 V

* vbnc: 5 uA from a PMOS source into the NMOS cascode replica (w=5u l=0.5u, diode) whose source nd is
* set by an NMOS in triode gated by vbnc itself.
xmp3  vbnc vbp  vdd vdd sg13_lv_pmos w=5u l=2u    ; 5 uA copy of the PMOS reference
xmn3c vbnc vbnc nd  vss sg13_lv_nmos w=5u l=0.5u  ; cascode replica
xmn3  nd   vbnc vss vss sg13_lv_nmos w=0.7u l=2u  ; triode: nd 0.19 (ss_cold) to 0.28 V (hot)

* vcmi: 5 uA into a diode-connected NMOS, about 0.33 V at tt; it rises towards ss_cold, where the PMOS
* input pairs have the least headroom, which is why they run at low density (weak inversion).
xmp4  vcmi vbp  vdd vdd sg13_lv_pmos w=5u l=2u    ; 5 uA copy of the PMOS reference
xmn4  vcmi vcmi vss vss sg13_lv_nmos w=4u l=2u    ; diode
xc4a  vcmi vss cap_cmim w=26u l=26u               ; about 1 pF each: vcmi is switched onto the Cs1 and
xc4b  vcmi vss cap_cmim w=26u l=26u               ; Cs2 top plates every phase 1
.ends bias
