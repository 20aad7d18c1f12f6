"""Measurements of the LNA's ngspice benches: raw-file reader, RF figures
and the post script (python -m lnameas.post BENCH)."""
