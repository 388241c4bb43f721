* sources
v1 a 0 1
.model image d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/image.vvp"]
