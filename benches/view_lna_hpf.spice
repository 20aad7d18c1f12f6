* Top cell of the benches for the configuration lna_hpf
.param view_hpf = 1
