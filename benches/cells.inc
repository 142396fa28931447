* the channel: its hand-written top level and the five leaf netlists that make writes
.include ../spice/biltrac.spice
.include ../build/spice/biltrac_bias.spice
.include ../build/spice/biltrac_ccii.spice
.include ../build/spice/biltrac_wake.spice
.include ../build/spice/biltrac_zmirror.spice
.include ../build/spice/biltrac_buffer.spice
