Written by hand from build/mismatch of `signoff sim runs/mismatch.toml mismatch --corner tt --samples 300`, run on
commit 7a24e65 (the resized core as a schematic, before the Z mirror and wake-cell repairs and
before the benches took their state from a power-up transient with backward Euler); not
generated. signoff's own table reports every row as not measured, because a few samples stopped
with 'timestep too small' (the simulator stops of the design notes), so the sigma below is taken
over the samples that ran. `make mismatch` has not been run on the present circuit.

| Point | Samples run | Sigma | Mean | Least | Greatest | Stretch limit |
|---|---|---|---|---|---|---|
| IX 2 uA, VY 0.8 V | 299 of 300 | 1.306 mV | -0.044 mV | -3.80 mV | 4.19 mV | 1 mV, missed |
| IX 20 uA, VY 1.4 V | 299 of 300 | 1.304 mV | -0.040 mV | -3.81 mV | 4.19 mV | 1 mV, missed |
| IX 100 uA, VY 2.0 V | 297 of 300 | 1.298 mV | -0.016 mV | -3.80 mV | 4.21 mV | 1 mV, missed |
