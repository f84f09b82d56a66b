* level_shifter
.subckt level_shifter VDD VIN VSS IN OUT OUTB wpo=32u wno=16u wpb=32u wnb=16u

* INPUT INVERTER
xinp INB IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1      $ drives one pull-down and its cascode
xinn INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    $ half the pmos

* LATCH
* Thin-oxide pull-downs under thick-oxide cascodes, so the pair switches at VDD 1.08 V cold.
xpd1 D1 IN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2       $ thin oxide, full VDD of drive at 1.08 V cold
xpd2 D2 INB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2      $ as xpd1
xcs1 X VDD D1 VSS sg13_hv_nmos w=6u l=0.45u ng=2        $ gate on VDD keeps D1 below VDD
xcs2 Y VDD D2 VSS sg13_hv_nmos w=6u l=0.45u ng=2        $ as xcs1
xpu1 X Y VIN VIN sg13_hv_pmos w=1u l=0.6u ng=1          $ weak and long, loses to the pull-down about 4 to 1
xpu2 Y X VIN VIN sg13_hv_pmos w=1u l=0.6u ng=1          $ as xpu1

* VDD-ABSENT CLAMP
* DET follows VIN until VDD passes about 0.8 V, and while high it holds Y low, the
* switch-off state, so no supply order or VDD brown-out can close a switch
xdpu DET VSS VIN VIN sg13_hv_pmos w=0.3u l=20u ng=1     $ 20 um long, a weak pull-up from VIN
xdpd DET VDD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1     $ pulls DET low once VDD passes about 0.8 V
xclp Y DET VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1       $ holds Y low against xpu2 while DET is high

* OUT DRIVER
* taper of four into the switch gate, final stage set per instance
xo1p O1 X VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1        $ first taper stage, light load on X
xo1n O1 X VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1        $ half the pmos
xo2p O2 O1 VIN VIN sg13_hv_pmos w=8u l=0.45u ng=2       $ taper of four
xo2n O2 O1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1       $ half the pmos
xo3p OUT O2 VIN VIN sg13_hv_pmos w={wpo} l=0.45u ng=4   $ set per instance for its switch gate
xo3n OUT O2 VSS VSS sg13_hv_nmos w={wno} l=0.45u ng=4   $ set per instance for its switch gate

* OUTB DRIVER
xb1p B1 Y VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1        $ as xo1p
xb1n B1 Y VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1        $ as xo1n
xb2p B2 B1 VIN VIN sg13_hv_pmos w=8u l=0.45u ng=2       $ as xo2p
xb2n B2 B1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1       $ as xo2n
xb3p OUTB B2 VIN VIN sg13_hv_pmos w={wpb} l=0.45u ng=4  $ as xo3p
xb3n OUTB B2 VSS VSS sg13_hv_nmos w={wnb} l=0.45u ng=4  $ as xo3n

* WIRE LOADS
xwx X VSS cparasitic c=5f                               $ latch node wire
xwy Y VSS cparasitic c=5f                               $ latch node wire
xwo OUT VSS cparasitic c=50f                            $ route to the switch gate
xwb OUTB VSS cparasitic c=50f                           $ route to the switch gate
.ends level_shifter
