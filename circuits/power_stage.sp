* power_stage
.subckt power_stage VIN VOUT VSS G1 G2 G3 G4

* SWITCHES
* S4 turns on ahead of S3 and is the widest nmos, so CN is held near VSS while S3 ramps in.
xs1 CP G1 VIN VIN sg13_hv_pmos w=800u l=0.45u ng=80   $ full VIN of drive, series phase with S2
xs2 CN G2 VOUT VSS sg13_hv_nmos w=1500u l=0.45u ng=150  $ only VIN - VOUT of drive, so the widest
xs3 CP G3 VOUT VSS sg13_hv_nmos w=1500u l=0.45u ng=150  $ as S2
xs4 CN G4 VSS VSS sg13_hv_nmos w=2000u l=0.45u ng=200  $ R4 near 0.1 (R3 + R4) with full VIN of drive at VOUT 0 V

* FLYING CAPACITOR
xcf1 CP CN cap_cmim w=258u l=258u                      $ 0.1 nF, one of four squares for 0.4 nF, top plate on CP
xcf2 CP CN cap_cmim w=258u l=258u                      $ as xcf1
xcf3 CP CN cap_cmim w=258u l=258u                      $ as xcf1
xcf4 CP CN cap_cmim w=258u l=258u                      $ as xcf1
xcbp CN VSS cparasitic c=10p                           $ bottom plate to substrate, about 2.5 % of the MIM

* VIN DECOUPLING
xdvin VSS VIN VSS VSS sg13_hv_nmos w=100u l=20u ng=10 m=33  $ 300 pF of thick-oxide gate, holds VIN below 3.3 V against the 1 nH package

* WIRE LOADS
xwcp CP VSS cparasitic c=2p                            $ wide CP strap across the switch array
xwvout VOUT VSS cparasitic c=2p                        $ VOUT strap to the decap
.ends power_stage
