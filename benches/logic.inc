* The logic co-simulated from its compiled model, starting from reset
* Core B's first slot comes 65535 cycles (1.3 ms) after PWR_EN instead of at READY, beyond the
* end of every run that includes this file, so only core A senses and nothing of a slot falls
* in or before a window; the typical, handover and drift runs give their own slot timing.
.model vieko_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vieko_cosim.vvp" "+slot_in=65535"]
