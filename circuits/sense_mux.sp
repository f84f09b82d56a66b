.subckt sense_mux VDD VSS VREF VOUT SEL VRING wtp=2u wtn=0.5u ldec=10u

* NON-OVERLAP
XMselp SELB SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1        $ small VDD-domain gate
XMseln SELB SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1       $ minimum width

XMrnorp1 RNOR SELB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1     $ series pair, twice the inverter pmos
XMrnorp2 REFON OUTD RNOR VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   $ series pair, twice the inverter pmos
XMrnorn1 REFON SELB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum width
XMrnorn2 REFON OUTD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum width
XMrinv1p REFONB REFON VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  $ drives the VREF gate pmos
XMrinv1n REFONB REFON VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width
XMrinv2p REFD REFONB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1   $ delay to the other side
XMrinv2n REFD REFONB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum width

XMonorp1 ONOR SEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1      $ as XMrnorp1
XMonorp2 OUTON REFD ONOR VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   $ as XMrnorp2
XMonorn1 OUTON SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1    $ minimum width
XMonorn2 OUTON REFD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum width
XMoinv1p OUTONB OUTON VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  $ drives the VOUT gate pmos
XMoinv1n OUTONB OUTON VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width
XMoinv2p OUTD OUTONB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1   $ delay to the other side
XMoinv2n OUTD OUTONB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum width

* VDD-ABSENT ISOLATION
* Without VDD every gate above sits at 0 V and both pmos pass gates conduct, so VREF would
* charge VOUT through VRING. NOVDD comes from an inverter on VREF and opens a series pass gate in
* each path while VDD is absent. The series gates close once VDD passes an nmos threshold, well
* below its range, while XMrefp has only VDD less VREF of gate drive to hold it off. They do not
* isolate VREF through a slow VDD ramp, so VREF must not lead VDD. Both paths carry one, so
* calibration still cancels the drop.
XMnvp NOVDD VDD VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1      $ small, VREF sees only leakage
XMnvn NOVDD VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1       $ minimum width
XMrefs REFS NOVDD VREF VREF sg13_lv_pmos w=4u l=0.13u ng=2      $ twice XMrefp, only VREF of gate drive
XMouts OUTS NOVDD VOUT VOUT sg13_lv_pmos w=4u l=0.13u ng=2      $ as XMrefs, matched
XMrefsn REFS VDD VREF VSS sg13_lv_nmos w={wtn} l=0.13u ng=1     $ passes a low VOUT at start-up, as XMrefn
XMoutsn OUTS VDD VOUT VSS sg13_lv_nmos w={wtn} l=0.13u ng=1     $ as XMrefsn, matched

* TRANSMISSION GATES
XMrefp VRING REFONB REFS VDD sg13_lv_pmos w={wtp} l=0.13u ng=2  $ carries the current near 0.8 V at VDD 1.08 V, cold
XMrefn VRING REFON REFS VSS sg13_lv_nmos w={wtn} l=0.13u ng=1   $ helps only at the fast corner
XMoutp VRING OUTONB OUTS VDD sg13_lv_pmos w={wtp} l=0.13u ng=2  $ as XMrefp, matched
XMoutn VRING OUTON OUTS VSS sg13_lv_nmos w={wtn} l=0.13u ng=1   $ as XMrefn, matched

* DECOUPLING
XMdecap VSS VRING VSS VSS sg13_lv_nmos w=10u l={ldec} ng=1      $ 1.2 pF at 0.8 V (ngspice ac, tt): a ring edge of about 5 fC moves VRING about 4 mV
.ends sense_mux
