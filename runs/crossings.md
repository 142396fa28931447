Written by hand from the run folders of an interrupted crossings run; not generated.

The run was `signoff sim runs/crossings.toml offset zgain transfer` at the ten crossing corners
of `runs/crossings.toml`, with the extracted core, on the circuit of the commit that adds this
file. It was stopped after the offset bench had finished at four corners, to leave the machine
to the sign-off run, so zgain, transfer and the other six corners have no figures here, and
`make crossings` (every bench at every crossing) has not been run since the repairs.

| Corner | Points run | offset_sys, worst | drain_balance, worst | cancel_match, worst |
|---|---|---|---|---|
| tt_hot_low (tt, 3.0 V, 95 C) | 9 of 9 | 0.0198 mV | 3.99 mV | 1.52 mV |
| ff_hot_low (ff, 3.0 V, 95 C, bcs) | 9 of 9 | 0.0169 mV | 3.36 mV | 1.51 mV |
| fs_room (fs, 3.3 V, 27 C) | 9 of 9 | 0.0170 mV | 3.60 mV | 1.26 mV |
| sf_room (sf, 3.3 V, 27 C) | 8 of 9 | 0.0159 mV | 3.51 mV | 1.28 mV |

Every point that ran reached its state from power-up without a simulator stop. The ninth point
at sf_room was cut off by the stop, not by the simulator.
