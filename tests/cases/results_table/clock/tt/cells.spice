* clock_gen
.subckt clock_gen a b
.ends
