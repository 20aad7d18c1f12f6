* Top cell of the benches for the configuration lna
.param view_hpf = 0
