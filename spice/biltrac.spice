* Biltrac top level, hand-written

.subckt biltrac_open VDD VSS EN Y X XS ZO ZI OUT FB RANGE
xbias VDD VSS EN ENB RDY ib_tail ib_out ib_zm ib_buf biltrac_bias
xccii VDD VSS EN ENB Y X XS ZO ib_tail ib_out a1 b c nb vnc vpc biltrac_ccii
xwake VDD VSS EN ENB RDY Y X XS a1 b c nb vnc vpc ib_tail ib_out biltrac_wake
xzm VDD VSS EN ENB ZI ib_zm S RANGE RDY biltrac_zmirror
xbuf VDD VSS EN ENB S FB ib_buf OUT biltrac_buffer

* estimated wire loads, 0.1 fF/um of metal 2 over the block distances; the nets of the drawn
* core (ib_tail, ib_out, X, ZO) carry its extracted wiring instead
cw_enb ENB VSS 40f
cw_rdy RDY VSS 20f
cw_zm ib_zm VSS 30f
cw_buf ib_buf VSS 40f
cw_s S VSS 30f
.ends biltrac_open

.subckt biltrac VDD VSS EN Y X OUT RANGE
xopen VDD VSS EN Y X X ZO ZO OUT OUT RANGE biltrac_open
.ends biltrac
