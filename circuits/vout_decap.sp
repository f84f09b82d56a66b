* vout_decap
.subckt vout_decap VOUT VSS
* pmos in inversion, gate on VSS: at 0.8 V it tunnels about a fifth of the nmos current
* (ff, 125 C: 0.67 uA against 3.2 uA per 1000 um x 10 um) for the same 120 pF
xcap VOUT VSS VOUT VOUT sg13_lv_pmos w=1000u l=10u ng=100 m=84  $ 84 x 120.4 pF (ngspice ac, tt) gives 10.1 nF at 0.8 V; 10 um fingers keep each near 10 ohm at 50 MHz
.ends vout_decap
