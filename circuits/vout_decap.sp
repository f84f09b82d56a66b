* vout_decap
.subckt vout_decap VOUT VSS
* 82 copies of 1000 um x 10 um at 12.2 fF/um2 in tt give 10 nF at 0.8 V
xcap VSS VOUT VSS VSS sg13_lv_nmos w=1000u l=10u ng=100 m=82  $ 10 um fingers keep each finger near 10 ohm at 50 MHz
.ends vout_decap
