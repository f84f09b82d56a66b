* The logic co-simulated from its compiled model, starting from reset
.model vieko_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vieko_cosim.vvp"]
