# Plots of the datasheet

Generated files, do not edit. `make datasheet` (`lnameas/datasheet.py`) draws gain.png, s11.png,
nf.png, mu.png, startup.png and rejection_hpf.png (lna beside lna_hpf) from its own runs of the
extracted core, and `make sweeps`
(`lnameas/sweeps.py`) draws compression_tt.png. Each picture also carries its generator in its PNG
description.
