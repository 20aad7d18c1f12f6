# Plots of the datasheet

Generated files, do not edit. `make datasheet` (`lnameas/datasheet.py`) draws gain.png, s11.png,
nf.png, mu.png and startup.png from its own runs of the extracted core, and `make sweeps`
(`lnameas/sweeps.py`) draws compression_tt.png. Each picture also carries its generator in its PNG
description.
