* nonoverlap
.subckt nonoverlap VDD VSS PHASE EN P1 P2

* PHASE SPLIT
xphp PHB PHASE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     $ drives four gates
xphn PHB PHASE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ half the pmos, balanced edges

* SERIES GATE
* P1 = EN and not PHASE and not delayed P2
xa1p A1 EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1         $ NAND3 pull-up, one input each
xa2p A1 PHB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1        $ as xa1p
xa3p A1 Q2B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1        $ as xa1p
xa1n A1 EN NA1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1       $ stack of three, 1.5 um to match one pmos
xa2n NA1 PHB NA2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1     $ as xa1n
xa3n NA2 Q2B VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1     $ as xa1n
xp1p P1 A1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1         $ drives P1 wire and both shifter inputs
xp1n P1 A1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1         $ half the pmos

* PARALLEL GATE
* P2 = EN and PHASE and not delayed P1
xb1p B1 EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1         $ as xa1p
xb2p B1 PHASE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1      $ as xa1p
xb3p B1 Q1B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1        $ as xa1p
xb1n B1 EN NB1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1       $ as xa1n
xb2n NB1 PHASE NB2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ as xa1n
xb3n NB2 Q1B VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1     $ as xa1n
xp2p P2 B1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1         $ as xp1p
xp2n P2 B1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1         $ as xp1n

* DEAD-TIME CHAINS
* The dead time must cover the worst skew of the shifters and drivers.
* One stage is enough, because the shifters take as long to open a switch as to close one.
* Three stages lost 6 ns of each 20 ns phase at ss and 125 C.
xd1 Q1B P1 VDD VSS delay_stage                            $ about 2 ns at ss and 125 C
xd2 Q2B P2 VDD VSS delay_stage                            $ as xd1
.ends nonoverlap

.subckt delay_stage Y A VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.5u l=1.5u ng=1            $ long channel, slow edge for the dead time
xn Y A VSS VSS sg13_lv_nmos w=0.3u l=1.5u ng=1            $ as xp
xw Y VSS cparasitic c=5f                                  $ wire to the next stage
.ends delay_stage
