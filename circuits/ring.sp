.subckt ring VDD VSS VRING EN RING wp=1u wn=0.15u lr=0.68u wls=0.15u lls=0.5u

* ENABLE INTO VRING DOMAIN
XMeninvp ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1        $ small, drives two gates
XMeninvn ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1       $ minimum width
XMenpull ENRB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1       $ overrides the latch pmos at VRING 1.5 V
XMenpush ENR ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1       $ matches the other side
XMenlatb ENRB ENR VRING VRING sg13_lv_pmos w=0.15u l=0.5u ng=1  $ weak keeper, long to lose the fight
XMenlat ENR ENRB VRING VRING sg13_lv_pmos w=0.15u l=0.5u ng=1   $ weak keeper, long to lose the fight

* RING
* Disabled, the first stage holds N1 low, so N3 and TAP rest low and the shifter draws no current.
* The stage length is set on the extracted cell, whose wiring is about three times the old estimate:
* 176 MHz at VRING 0.80 V and tt, or 56 counts from VREF. The wide pmos flattens f(VRING) above 1 V,
* which keeps the fast ring under 600 MHz at 1.5 V for the 4-bit Gray counter and the slow ring
* within reach of the level shifter.
XMhead H1 ENRB VRING VRING sg13_lv_pmos w=1u l=0.5u ng=1        $ shorter than XMp1, keeps stage 1 near the others
XMp1 N1 N3 H1 VRING sg13_lv_pmos w={wp} l={lr} ng=1             $ wide pull-up, flattens f(VRING)
XMn1 N1 N3 VSS VSS sg13_lv_nmos w={wn} l={lr} ng=1              $ minimum width, length sets the tt count
XMhold N1 ENRB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1        $ holds N1 low when disabled
XMp2 N2 N1 VRING VRING sg13_lv_pmos w={wp} l={lr} ng=1          $ as XMp1
XMn2 N2 N1 VSS VSS sg13_lv_nmos w={wn} l={lr} ng=1              $ as XMn1
XMp3 N3 N2 VRING VRING sg13_lv_pmos w={wp} l={lr} ng=1          $ as XMp1
XMn3 N3 N2 VSS VSS sg13_lv_nmos w={wn} l={lr} ng=1              $ as XMn1

* TAP
* The tap and the head switch are 0.5 um long, because the kit's 0.13 um devices have a higher
* threshold and stall the tap at VRING 0.45 V.
XMtap1p TAPB N3 VRING VRING sg13_lv_pmos w=0.45u l=0.5u ng=1    $ raises TAPB within N3's low phase at ss, cold and 0.45 V
XMtap1n TAPB N3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1        $ minimum width
XMtap2p TAP TAPB VRING VRING sg13_lv_pmos w=1u l=0.5u ng=1      $ brings TAP up to VRING within N3's high phase
XMtap2n TAP TAPB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1        $ drives the shifter input

* LEVEL SHIFTER TO VDD
* A current mirror, not a latch, because no pull-down can beat a VDD pmos when TAP is
* a subthreshold 0.45 V at ss and cold. It draws VDD current while TAP is high.
XMlsa MIR TAP VSS VSS sg13_lv_nmos w={wls} l={lls} ng=1         $ narrow and long, sets the static current while TAP is high
XMlsb LS TAPB VSS VSS sg13_lv_nmos w={2*wls} l={lls} ng=1       $ twice XMlsa, beats the mirror while it turns off
XMlsd MIR MIR VDD VDD sg13_lv_pmos w={wls} l={lls} ng=1         $ mirror diode
XMlsm LS MIR VDD VDD sg13_lv_pmos w={wls} l={lls} ng=1          $ one-to-one copy of XMlsa
XMlsoff LS ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1        $ holds LS low when disabled, even with VRING at 0 V

* OUTPUT BUFFER
XMbuf1p LSI LS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1         $ small first stage, light load on LS
XMbuf1n LSI LS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1         $ small first stage
XMbuf2p RING LSI VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1       $ drives one inv_1 and the wire
XMbuf2n RING LSI VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1       $ drives one inv_1 and the wire

.ends ring
