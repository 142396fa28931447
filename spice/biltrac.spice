* Biltrac top level, hand-written

.subckt biltrac_open VDD VSS EN Y X XS ZO ZI OUT FB RANGE
xbias VDD VSS EN ENB RDY ib_tail ib_out ib_zm ib_buf biltrac_bias
xccii VDD VSS EN ENB Y X XS ZO ib_tail ib_out a1 b c nb vnc vpc d4 cz biltrac_ccii
xwake VDD VSS EN ENB RDY Y X XS ZO a1 b c d4 cz nb vnc vpc ib_tail ib_out biltrac_wake
xzm VDD VSS EN ENB ZI ib_zm S RANGE RDY biltrac_zmirror
xbuf VDD VSS EN ENB S FB ib_buf OUT biltrac_buffer

* estimated wire loads, 0.1 fF/um of metal 2 over the block distances; the nets of the drawn
* core (ib_tail, ib_out, X, ZO) carry its extracted wiring instead
cw_enb ENB VSS 40f
cw_rdy RDY VSS 20f
cw_zm ib_zm VSS 30f
cw_buf ib_buf VSS 40f
cw_s S VSS 30f
* the wake cell's joins to the core, by estimate, since no floor plan gives the distance: the wake
* cell, about 85 um on a side (7200 um2 in the datasheet's area table), sits on the core's top
* edge, where all its ports leave within 17 um of the left corner (layout/ccii_core.py), so each
* join runs about 100 um, 10 fF. On X this is only the wire from the core's edge to the wake cell;
* the core's own X wiring is in its extraction
cw_wa1 a1 VSS 10f
cw_wb b VSS 10f
cw_wc c VSS 10f
cw_wnb nb VSS 10f
cw_wvnc vnc VSS 10f
cw_wvpc vpc VSS 10f
cw_wx X VSS 10f
cw_wy Y VSS 10f
.ends biltrac_open

.subckt biltrac VDD VSS EN Y X OUT RANGE
xopen VDD VSS EN Y X X ZO ZO OUT OUT RANGE biltrac_open
.ends biltrac
