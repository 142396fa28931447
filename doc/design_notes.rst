Design notes
============

Each entry is a failure met while designing the channel, with its cause and the fix that
stands in the schematics now. Figures are from ``signoff sim`` runs of the named bench on
the schematic netlists, unless a note says otherwise.

Conveyor loop
-------------

Loop stuck at the rail at ss_cold, IX = 100 uA
   The operating point at 3.0 V and -40 C put X at VDD. M6, RS6 and the M7 diode need
   I8/(N Gm6) + VSG6 + VGS7 of supply, and with N = 4 and RS6 = 45 kOhm that was 1.4 V +
   1.1 V + 1.0 V. The cascode M8c also starved M8 of drain voltage. N became 1 (M7, M8 and M9
   equal), RS6 9 kOhm for N Gm6 near 100 uS, M6 wider, M8 and M8c wider and the NMOS
   cascode bias lower.

Phase margin of 35 to 41 degrees
   The first Rz put the zero above the crossover. With Rz raised the margin was still 50
   degrees at IX = 2 uA, set by the pole at node C, where nine units of M7 hang on a diode
   carrying (IB + IX)/4. N = 1 raises that pole three times. With the later changes to the
   pair and Cc the margin is 57.8 to 66.9 degrees over the corners, least at ff_hot with
   IX = 2 uA (loop bench).

Cancellation drains 200 mV apart at ff_hot
   The PMOS cascode bias, one narrow diode, fell to VDD - 1.7 V at ff_hot and pushed the
   cascode M15c into triode, so M11 and M15 no longer saw the same drain voltage. The bias is
   now a diode at the density of M12c over a triode device (MB8, MB8A), which tracks the
   corners. The cancel_match row holds the two drains within 20 mV.

IZ/IX error of 1.05 % at IX = 2 uA, VY = 0.8 V
   ZO sits near 2.7 V at 2 uA while X is at 0.8 V, and the single NMOS cascode of M9 let 6 mV
   of that difference reach M9's drain. A second cascode M9cc, whose gate is X lifted by the
   follower MF, holds M9c's drain at the level that M8c sees. At ff_hot the PMOS side failed
   the same way (3 to 9 %), because ZO is only 0.45 V below VDD there and M13 and M12 work at
   the edge of saturation. The mirror image, M12cc with its gate at ZO lowered by the
   follower MZF, holds M12c's drain at the level that M13c sees.

IZ/IX error of 12.9 % at fs, 95 C and 3.0 V
   At IX = 2 uA the error reached 12.9 % at fs_hot_low and 7.1 % at ff, 95 C, 3.0 V, because
   ZI = ZO sat only the VSG of the Z mirror's diode M1 (0.45 to 0.52 V) below VDD, too little
   for M13 and M13c, and M12cc held M12c's drain 0.14 V above ZO, so both cascodes worked in
   triode at different drain voltages. Earlier attempts (M12 and M13 at L = 4 um, MZF narrowed
   four times) moved the error between corners without removing it. A standing current of
   20 uA at tt (MS1) now flows through M1 beside IZ and is taken out again before M4 (MS2).
   It holds VDD - ZO at 0.65 V or more at 2 uA when hot but lowers ZO by only 0.02 V at
   100 uA, ss_cold, where M9cc keeps 0.15 V over saturation. M12c, M13c and M12cc are 80/1,
   so the cascodes saturate in 0.18 V at 95 C. The worst error on the schematic is 0.24 %
   (ff_hot, IX = 2 uA, VY = 0.8 V, zgain bench), and transfer_lin at most 0.20 %. The
   random difference of MS1 and MS2 is 64 nA (one sigma, 40 samples), against 114 nA for
   M12 and M13, so the untrimmed error of OUT at IX = 2 uA grows a little.

Operating points lost with long standing-current sinks
   With MS1, MS2 and MSD at L = 16 um every zgain point at tt failed in the transient
   operating point, and at L = 12 um the 1 ms start-up ramp stalled at tt. L = 10 um runs
   everywhere.

Offset sigma of 5.6 mV
   A 20 kOhm source resistor on each pair device cut gm1 four times, to shrink Cc and its
   slewing. The mirror's mismatch current is referred to the input through gm1, so its share
   grew four times. The resistors are now 3.3 kOhm.

Offset sigma of 2.25 mV against the 1 mV stretch row
   A run that shifted one gate at a time by 1 mV (offset bench, tt, IX 20 uA, VY 1.4 V) showed
   that the mirror M3/M4 dominates: it reaches the input through gm3/Gm1 = 0.92, so its two
   24 um2 devices gave 1.86 mV of the 2.25 mV, the pair 0.64 mV and the cancellation branch
   under 0.01 mV. Three sizings were run (mismatch bench, tt, 50 samples):

   #. Pair 200 um2 with 1 kOhm source resistors, mirror units 24u/4u: 0.95 mV, but pm_loop
      fell to 46 degrees at ff_hot, because Gm1 rose by half and the mirror pole fell.
   #. The same with the mirror at 24u/3u, Cc 15 pF and Rz 21 kOhm: 1.12 mV and 61 degrees,
      but wake-up at IX = 2 uA grew to 3.8 us. The mirror's new density put A1's operating
      level 0.1 V under nb, where it is held until release, so M5 drew 60 uA against the B
      precharge, and 15 pF took the replica 0.4 us to charge.
   #. Pair 160 um2 with 3.3 kOhm, mirror units 18u/3u (the density of MB6, so A1 is held at
      its own level), Cc 7.4 pF and Rz 34 kOhm: 1.49 mV over the 49 samples that ran, with
      pm_loop at least 60.7 degrees over the corners. This sizing stands.

   The stretch row stays missed. Its limit needs the mirror's area and gm1 to grow together,
   and each step costs phase margin or Cc, which wake-up pays for. ``make mismatch`` records
   300 samples at three points in ``runs/mismatch.md``: on commit f3b23a2, with the extracted
   core, 1.333 mV at IX 20 uA, VY 1.4 V and 1.332 mV at IX 100 uA, VY 2.0 V; at IX 2 uA, VY
   0.8 V one sample stopped in ngspice, and the 299 that ran give 1.333 mV. Run again on commit
   4ad33a5, with the drawn schematics and the low range: 1.335 mV at IX 2 uA, VY 0.8 V and
   1.332 mV at IX 100 uA, VY 2.0 V; at IX 20 uA, VY 1.4 V one sample stopped, and the 299 that
   ran give 1.329 mV.

Loop lost at IX = 120 uA
   At ss_cold the loop let X go at 115 uA (X at 2.9 V, OUT stuck at 1.22 V). B reached VSS,
   and M6 (80u/1u) needed 1.6 V of VSG at 135 uA on top of 1.3 V across RS6. M6 is now 100u
   at 0.6 um, and RS6 7.8 kOhm. The loop holds X within 0.04 mV of Y at 120 uA at tt,
   ss_cold, ff_hot and fs_hot_low (offset bench at IX = 120 uA, the overrange row). From a
   2 us pulse of 150 uA back to 20 uA, OUT settles within 1 % in 0.65 us at tt and 1.58 us
   at ss_cold (recovery bench, ``runs/recovery.toml``).

Phase margin of 57.8 degrees at ff_hot
   The extracted core adds some 50 fF to each inner node, about 0.9 degrees, so the
   schematic is held to 60 degrees. With the larger pair and mirror and the stronger M6 the
   margin fell to 49.5 degrees. M7, M8, M9 and their cascodes became 64u/1u (same density,
   less gate at node C), and Cc 7.4 pF with Rz 34 kOhm moved the zero lower against a
   crossover of 4.2 to 5.8 MHz. The margin is now 60.7 to 66.8 degrees at tt, ss_cold,
   ff_hot and fs_hot_low (loop bench).

Margin of 418 degrees
   At sf_cold_low the slew booster held the loop in another state, and the loop gain's phase
   at 1 kHz was +97 degrees. The measurement took 180 degrees plus the phase at the crossing
   as a margin. It now fails where the phase at its lowest frequency lies outside 0 to -180
   degrees, which no negative-feedback loop does, or the margin outside 0 to 180 degrees.

Wake-up
-------

The first channel settled in 2.5 to 3.3 us at tt. Node B rested at VDD in power-down and had
to move to a level that depends on IX (0.25 V at 100 uA to 2.2 V at 2 uA at ss_cold), at the
rate I10/Cc that the Miller capacitor allows, while X ran to the rail. The fixes below,
taken together, give 1.82 us at ss_cold and 1.41 us at tt (wakeup bench).

.. figure:: wakeup_ss_cold.png

   Wake-up at ss_cold, IX = 2 uA, VY = 2.0 V, from the wakeup bench with the extracted core
   (``make plots`` on commit 703a012; settled in 2.08 us). A1 starts at its level, but B at
   release is 1.27 V against its final 1.98 V (see 'Wake-up of 2.63 us at IX = 0.4 uA'), so X
   dips from 1.80 V to 1.42 V after release, and ZO, pushed to VDD while M9 is off and again
   while X climbs back, comes down on IX by about 1.4 us. The figures in the entries below
   were measured on the schematic, before the core was drawn.

B starts at the wrong level
   Until the conveyor is released, B is joined to the drain of a half-size replica of M6 and
   RS6 (M6R, RS6R) that carries half the current of the X clamp, which is IX + IB. B therefore
   starts near its operating level for the IX that flows. A1 is held at nb, the VGS of a unit
   mirror device at 5 uA, which is its own operating level, so Cc is charged right too.

X far from Y at release
   The first X clamp, an NMOS diode to VSS, held X near 0.6 to 0.8 V, so at VY = 2.0 V X had
   to slew 1.3 V. The clamp is now a PMOS (MXP) whose gate follows Y less a VGS (MYF), so X
   rests within about 0.2 V of Y.

Slewing through Cc
   A booster drives A1 while X is more than about 0.15 V from Y: an NMOS pair (MNA1, MNA2)
   pushes A1 up while X is above Y, a PMOS pair (MA1, MA2) pulls it down while X is below.
   Each pair works only on the side where X gives it headroom. A first version used one
   PMOS pair for both sides, and at VY = 2.0 V and 3.0 V its tail had no room, so the push
   never came. Without a limit the push wound A1 up to 2.9 V, so MLU stops it a threshold
   below vpc.

Release before the local currents
   RDY comes from the reference while the conveyor's own bias nodes are still charging their
   gates; at one point ib_tail had no current when the clamps let go. The release is RDY
   delayed by an inverter whose fall is starved by a copy of the tail current (MRK, CRD),
   and the cascode biases run at 10 uA so that their gates charge in some 0.15 us by
   estimate (1.5 pF by 1.1 V at 10 uA). The
   booster tail was first switched at its gate, and the charge of its 200 um2 gate pulled
   ib_tail to VDD at the moment of release; the booster is now held off at its outputs.

Clamp and replica leaking after release
   After release the follower's node ys floated, so MXPM kept a few uA flowing from X into
   its diode and OUT drifted by 2 % over several microseconds. ys is now pulled to VDD after
   release (MYU).

No ZO clamp
   The plan clamps ZO within 0.2 V of its level while M9 is off. ZO's level is set by the Z
   mirror's diode and moves by 0.3 V with IZ and by 0.7 V with the corners, so a fixed clamp
   suits neither end, as with B. The Z mirror instead pulls its cascode gates near their level
   at wake-up, and ZO, which M13 pushes to VDD while M9 is off, recovers on IX within the
   wake-up limit (see the figure). No clamp is drawn.

PMOS switch that did not close
   The PMOS half of the switch between B and the replica had its bulk at VDD and passed
   nothing at 1.1 V because of body effect. The switches are now NMOS and PMOS pairs, the
   PMOS with its bulk at its source.

X above VDD while disabled
   After an enabled period MYU left the clamp gate ys at VDD, and when EN fell nothing pulled
   it down, so MXP stayed off and X rose to 4.1 V at tt with the photodiode current flowing
   into VDD. The old idd_off bench started from a disabled operating point and never saw it.
   MYN now joins ys to Y while disabled, so X rests a VSG above Y (0.39 to 0.77 V above it at
   95 C) with IX flowing to VSS and no path from VDD. The idd_off bench takes its state from
   an enabled period followed by EN falling, and the x_rest row holds X within 1 V of Y.

Slew booster on at balance at sf_cold_low
   The PMOS tail MAT mirrored ib_tail at l = 0.4 um against the 1 um of its diode, while its
   threshold MT2 mirrored nb, so the two moved apart at a skewed corner. At sf, -40 C and
   3.0 V the booster pulled 1.4 uA from A1 and held X 22.5 mV from Y. MAT now has a diode of
   its own at the same length, fed from nb, so tail and threshold follow one NMOS current.
   offset_sys is at most 0.021 mV at all five corners (offset bench, extracted core).

B precharged 0.6 V low
   MXPM beside MXP, with the same gate and source, carries a third of IX + IB, not half, so
   the replica worked at two thirds of its current. MXM is now 3/2 of MXN. The replica
   follows M6 and RS6 at half the width and twice the resistance. Release also waits until a
   copy of the pair's tail, with a fifth of its gate area on Y, conducts.

Handover by state
   The entries above brought the wake-up within 2.5 us at the five corners in the first range,
   but the release stayed a time after RDY, and at that time the pair's tail, A1 and B were not
   yet where the present IX and VY need them: 2.61 us in the low range at ss_cold and
   sf_cold_low, 3.09 us at fs, -40 C, 3.6 V, and X up to 0.78 V above VDD after power-down.
   The wake cell was redrawn so that the conveyor is handed X on states, with the delay only
   backing them up. The follower clamp MYF, A1 held at nb and the release timed by MTK, named in
   the entries above, are gone.

   Two ways were weighed. A loop closed early around a replica of X would need a copy of the
   output stage and of the photodiode's 5 pF, and X would still have to be switched from the
   replica to the pin at the handover, the same step as the old release. It was compared by
   estimate only and not built. A guard clamp above Y lets the loop close on X itself: while
   the clamp holds X a little above Y the loop's error has the sign that takes X off it, so it
   cannot wind up against a sink (R41). It needs a threshold above Y at every corner, which a
   comparison of one device type gives. The guard was built.

   The guard level ys is Y, raised by the PMOS follower MGA and lowered by the diodes MGB and
   MGC, every bulk on its own source, so that MXP conducts its 2 uA some 0.1 V above Y whatever
   the corner. In the channel X sits 135 to 176 mV above Y before release at tt and
   sf_cold_low, where the clamp carries IX and M12's current (probe copies of the wakeup bench,
   run by hand, IX 2 and 0.4 uA, VY 2.0 V). The conveyor is released (rdyb falls) once RDY is
   high, a copy of the pair conducts (dr), the guard level stands (gd) and a copy of M11's
   cascode conducts (vd); the starved inverter only adds its delay after them. Until release
   A1, D4 and Cc's plate cz are joined, so that M5 sinks what M11 sources and Cc charges
   directly rather than through Rz (34 kOhm by 7.4 pF), B is held at a replica of M6 and RS6
   fed with 2.25 times the clamp's current, C is held at VSS, and ZO sinks a copy of the
   clamp's current, so that the Z mirror sees IX before the loop carries it. When the clamp's
   quarter copy falls under 0.37 uA (the clamp under 1.5 uA) hc flips, MHL holds it, ys goes
   back to Y through a full transmission gate, the guard chain stops and the slew boosters are
   freed. MXG, with its gate on Y, and its copy MXGM hold X at most a VSG above Y while
   disabled, at EN falling and on any step, so X stays at least 0.1 V below VDD with IX up to
   120 uA at VY 2.0 V.

   The state on Cc at the handover, against its final value (probe copies, key levels of the
   extracted-core runs; the cell then differed from the present one in the catch for A1, the
   clamp's drain switches and MXGM):

   ==============================  ========  ========  =======  =======  =========
   Run (VY 2.0 V)                   release  handover  A1 (V)   B (V)    Cc error
   ==============================  ========  ========  =======  =======  =========
   tt, IX 2 uA                      0.71 us  0.88 us   0.698    2.353    +11 mV
   tt, IX 0.4 uA, low range         0.71 us  0.89 us   0.698    2.378    +2 mV
   sf_cold_low, IX 2 uA             0.86 us  1.06 us   0.744    2.074    +16 mV
   sf_cold_low, IX 0.4 uA, low      0.86 us  1.06 us   0.744    2.102    +5 mV
   ==============================  ========  ========  =======  =======  =========

   A1 and B are their final values; C is at VSS until release and at its final 0.66 to 0.72 V
   by the handover, and the tail node cs is within 4 mV of its final 2.64 to 2.68 V there. The
   Cc error is B less cz at the handover against the end of the run, under the 25 mV that the
   low range's band allows.

   Failures met on the way, each from copies of the wakeup bench run by hand at ss_cold, range
   1, IX 0.4 uA, VY 2.0 V unless named:

   #. The first guard chain had its sink switch above the sink, at ys, where an NMOS with 2 V
      on its source does not conduct; ys stayed near Y and the guard never formed. The switch
      is now below the sink.
   #. ys started from VDD and took 1 us to fall on the chain's 2 uA; the gate of the clamp is
      now on Y while disabled and the chain sinks 4 uA.
   #. The release came before the guard level and the cascode bias stood, with M11 off and M5
      pulling B 0.4 V low through the replica; gd and vd were added to the release.
   #. A1 was joined to D4 but Cc charged through Rz, with 13 uA still flowing at release and
      Cc 0.45 V short: 2.86 us (schematic core). Cc's plate cz is now a port of the core and joined too.
   #. The replica at half scale pulled B too slowly (B 0.1 V off at release); at twice the
      scale, with its switches in the drain so that MXM mirrors exactly, 1.92 us (schematic core). The 2.25
      ratio covers M8 running 10 to 13 % under M7.
   #. At IX 100 uA B dropped 1.3 V in 50 ns when X passed from MXG to MXP, and Cc dragged A1 to
      -0.45 V: 2.04 us at ss_cold. MXGM now counts MXG's current into the same copy, so the
      replica follows X on either clamp (1.33 us), and a stronger follower MFS sources A1.
   #. With the clamp's drains cut at the handover, MXP charged its floating drain from X for
      some 5 us, up to 0.6 uA at first: the 4 us bench read 2.02 us at tt in the low range
      where a 12 us run read 2.82 us. The drains are no longer cut; ys returns to Y instead
      (1.77 us at tt with a 12 us run, the same as the 4 us bench).
   #. With rdn held by CRD alone after the handover it leaked back past VDD/2 after 5 to 9 ms
      at 95 C and reset the loop (design review, R45). A keeper (MKA, MKB) holds it.
   #. A higher gd threshold (MGDK three times as wide), tried against a release while B still
      moved at ff_hot_wcs, brought that crossing from 2.95 to 2.18 us but IX 100 uA at ss_cold
      to 2.53 us. Not kept; the stronger catch and MXGM brought the crossing to 2.45 us.

   The wake-up of the present cell, ``signoff sim signoff/biltrac.toml wakeup`` and
   ``signoff sim signoff/wake_crossings.toml wakeup`` on a copy of commit a8bd4b7 (the same
   netlist): at most 1.72 us in the first range (ss_cold, IX 2 uA, VY 0.8 V), at most 2.23 us in
   the low range (ss_cold, IX 0.4 uA, VY 0.8 V; 2.05 us at sf_cold_low), and at the crossings
   at most 2.45 us (ff_hot_wcs, low range, VY 2.0 V) and 1.77 us in the first range at
   fs_cold_high. X's headroom is at least 154 mV (ss_cold, IX 120 uA, VY 2.0 V). The 2.0 us aim
   is missed at three points of the low range at ss_cold and sf_cold_low and at four in the low
   range at the crossings.

   Open: a re-enable after a short off time is slower (design review, R49). After 3 us on and
   200 ns off the low range at IX 0.4 uA takes 2.63 us at ss_cold and 2.12 to 2.24 us at tt (a
   copy of the wakeup bench with the second EN edge, run by hand on the present cell). EN
   falling lets MPD pull B to VSS, and Cc drags A1 and D4 below ground. Leaving B free while
   disabled made it worse (2.72 us), so MPD stays and the item is in the pending list.

Drawn core
----------

.. figure:: ccii_core.png

   The drawn core biltrac_ccii (``make layout-plot``): the Metal3 net columns on the left,
   device rows from the output transistors at the bottom to the loop resistors at the top,
   and Cc beside the input pair.

Enable edges in an optran bench
   The first core bench drove EN with a 2 ns pulse and found X 3 V from Y. ngspice's optran,
   and the op after it, hold every source at its value at time zero, so EN stayed low and the
   core stayed disabled. The core bench drives EN and ENB as levels through 1 kOhm.

Two stacks of rows about one spine
   A floorplan with rows on both sides of the net spine shorted ports (EN to b, ENB to nb),
   and Magic's netlist writer hung, because Metal2 tracks from the left and from the right
   met over the spine at the same heights. The core went back to one stack with merged rows.

Two KLayouts on one temp folder
   A clean-clone CI run on the commit that records the attempts at fs, -40 C, 3.6 V failed
   the fault pair_gate_swap, because its build stopped: the kit's PCell library writes each
   preprocessed PCell to the temp folder under a fixed name and deletes it after loading it,
   and another KLayout building the core at the same time (both configurations and their faults
   build side by side) had deleted /tmp/pnpMPA_code_pre.py first. signoff gives every tool
   TMPDIR=/tmp. The Makefile now starts each KLayout with a temp folder of its own.

Schematics
----------

The leaf cells were first typed out from device lists by a script, as a grid of symbols
joined by labels. They are now drawn xschem schematics, and the device lists and the script
are gone. Before the lists were removed, each drawn schematic was netlisted by xschem into a
folder of its own and compared with the netlist of the typed-out schematic: with continuation
lines joined, comment lines dropped and the instance lines sorted, the two were equal for all
five cells (56 devices in biltrac_wake, 48 in biltrac_ccii, 31 in biltrac_bias, 29 in
biltrac_buffer and 17 in biltrac_zmirror), with the same subcircuit line, and xschem reported
no short or unconnected pin. The layout script reads the sizes from the core's netlist, which
did not change, so the layout and its LVS are unchanged.

Model
-----

The real-number model (``model/biltrac.sv``) takes its parameters from four block runs at the
corner and point of each sign-off run (``benches/model.py``). Its first forms missed the
transistor wake-up as follows, each found by running the model bench at all five corners
on the extracted core.

One windup from the largest excursion
   The first model let X fall back from its largest excursion after release with one time
   constant, fitted from a tenth of it to a hundredth. At IX = 100 uA and VY = 2.0 V that
   excursion is a fast spike of 0.17 to 0.36 V, followed by a slow tail of the other sign,
   so the fitted constant (0.2 to 0.3 us) held the spike far too long: the model woke 37 to
   39 % late at ss_cold and fs_hot_low and 38 % early at ff_hot. The conveyor run now tells
   the spike from the windup (the larger excursion of the other sign after the largest, or
   the largest itself), and X slews back from the windup onto its tail.

Tail extrapolated from a tenth of the windup
   Fitted from a tenth of the windup down, the tail mixed the last of the fast return into
   its constant, and the model woke 10 to 18 % late at IX = 2 uA. The tail is now fitted
   again over the decade around the level whose slope carries 1 % of IX into Z, which is
   what decides the settling, and X returns from the windup at the largest current the
   conveyor run shows rather than along a second exponential.

rX below the resolution of a transient
   A 10 uA step of IX in the conveyor run moved VX by 1 to 4 uV, within the transient's
   resolution, and gave chords of -0.3 to +0.1 Ohm. The conveyor run no longer steps IX. At one
   point VX - VY is the offset, and the burst table takes rX as the chord of VX - VY between
   the runs at 2 and 100 uA (0.17 Ohm at 0.8 V, tt).

Model against the handover by state
   The model's wake-up follows the old release: X held at x_rest until a timed release, a
   windup, a slew onto one tail, and IZ only from release on. With the handover by state ZO
   carries the clamp's copy of IX before release and the loop takes X off a guard 0.1 to 0.2 V
   above Y, and model_agreement misses at 7 of its 20 points: 64 % at ff_hot, IX 2 uA, VY 0.8 V
   (model 1.52 us, transistors 0.93 us), 40 % at tt, IX 2 uA, VY 2.0 V, and 27 to 40 % at
   ss_cold and sf_cold_low at IX 100 uA, where the model reads 1.19 to 1.26 us against 1.74 to
   2.04 us (``signoff sim signoff/biltrac.toml model`` at the five corners on commit 86be8dd's
   wake cell). In the low range at tt it reads 69.8 % at IX 0.4 uA, VY 0.8 V.

   #. IZ from the clamp's copy before release, with the delay from RDY and the gain read from
      the conveyor run, was added as two parameters. The errors moved by at most 2 points
      (62.0 % at ff_hot, 39.7 % at tt), because the conveyor run reads IZ up to 6.8 times IX
      just before release, while M13 is not yet at its level. Not kept.

   Both model rows stand in the pending list; wakeup_model is met (1.65 us at worst).

Supply current and simulation
-----------------------------

236 uA drawn while disabled
   B rests low in power-down so that the replica lifts it at wake-up, which turned M6 fully
   on into the C clamp. MS6 now cuts RS6 from VDD while disabled; the disabled current is
   0.011 uA at ff_hot, 95 C (idd_off bench).

Operating points that did not converge
   The ready latch of the reference and its start-up circuit allow more than one state, and
   at some points Newton's method, gmin stepping and source stepping all failed. The static
   benches then took the operating point from ngspice's transient operating point (``optran
   0 0 0 5n 10u 0``). Nodes that float in power-down get 1 TOhm to ground (``rshunt``), at
   most 3.6 pA a node. The entry on simulator stops below says what replaced optran.

Start-up bench stalled on the 1 ms ramp
   ngspice's step control failed where the ready latch flips, near 1.5 V of supply. The
   start-up bench alone then used a 1 GOhm shunt on every node, at most 3.6 nA a node (now
   1 TOhm, as in every bench: 'Start-up shown without shunts' below).

Transient operating points lost with the extracted core
   With the extracted core, whose netlist holds some 600 coupling capacitors down to 1 aF,
   the transient operating point of several static points and mismatch samples went to NaN
   on every node ('timestep too small', trouble with node en). Dropping the couplings under
   0.1 fF cleared it at first, so every deck sets cshunt=1e-16, 0.1 fF from every node to
   ground, and the couplings under 0.1 fF are dropped from the simulated extraction
   (layout/trim_couplings.py, 10 fF of 1474 fF). Points still failed, and 1 pF of pin and wire
   capacitance at EN moved the failures without ending them.

Simulator stops on power-ups, and backward Euler
   Cause, as far as it was run down: ngspice's Newton iteration fails at a fast internal edge
   (the reference's comparator flipping on the supply ramp, the release chain during wake-up)
   and the step falls to 2.5e-20 s. The report always names node en, but en is only the first
   node that the convergence test reaches: the stop stayed at the same instant with EN driven
   through 1 mOhm, with 10 pF at EN and with gmin raised to 1e-10. Taking one switch gated by
   EN off VDS = 0 (MH in the Z mirror, in a test copy) cleared four stops, and others then
   stopped where MI6 of the bias cell crossed VDS = 0, so no circuit change was kept. In the
   runs tried, ngspice's optran stopped at fs_hot_low, IX 100 uA, VY 0.8 V where a plain
   transient from power-up reached the state (offset 0.0191 mV), Newton's method, gmin and
   source stepping failed at 15 of 20 rx points, and plain power-up transients with the second
   order of gear stopped at 3 to 5 of some 145 runs at the five corners.

   Fix: every deck runs gear at first order (backward Euler, ``maxord=1``), which ran the four
   stops tried, and the static benches (offset, mismatch, zgain, transfer, the core bench) read
   their state at the end of a transient from power-up: the supply ramps over 1 us, EN rises
   at 2 us with a 2 ns edge, and the state is read 12 us later. That is also the state the
   review asks to be unique. The small-signal benches (rx, loop, buffer) still need an
   operating point, which only optran finds; they write figures only when it equals the state
   from the same power-up transient (X within 0.1 mV, OUT within 1 mV, RDY within 10 mV). A
   shorter optran, tried once, landed in another state and the check refused it. In the
   ``.ci/run`` on commit 5fd6383 no run of the channel's rows stopped; the 1 ms start-up ramp of
   the dead-injector fault stopped at tt and sf_cold_low, and rx's optran stopped at the
   crossing fs, 3.6 V, -40 C (see the pending list). First order costs time: one offset run
   takes 46 s against 12 s at the second order, and the whole ``.ci/run`` took 48 min 43 s. The
   start-up bench reads OUT's static value just before EN first falls. What brought the time down again is under 'Run time of first order' below.

Loop margin at IX = 2 uA refused: X beside Y in the core's spine
   With the extracted core and the sweep started at 1 Hz, the loop gain at IX = 2 uA starts at
   phase 0 and then rises by 180 deg from about 10 Hz while falling 40 dB a decade: its
   voltage-injection ratio is the complex conjugate of the schematic's, two right-half-plane
   poles. The measurement reads 420 to 423 deg and refuses it (from 1 kHz it read 132 to 178
   deg and refused the loop as not negative feedback). Cause: removing the core's couplings
   between signal nets cleared it, and among them those of X or of Y alone. The Metal3 spine
   runs the X and Y columns side by side, 10.9 fF, and with Y fed from 10 kOhm that coupling
   closes a positive loop around the measured break, X to Y to M1 to X, with a gain near 1 from
   10 Hz to 1 kHz (2 pi f x 10.9 fF x 10 kOhm against a loop gain of 1e8 to 1e6).

   Fix: Y takes the first spine column with the VSS rail beside it, and X to Y falls to 0.1 fF.
   It was first reverted because the 1 ms start-up ramp at ss_cold then stopped in ngspice; the
   start-up bench's step bound below cured that, and the move is kept. In the ``.ci/run`` on a
   clean clone of commit 3429c06 pm_loop was 60.5 to 65.5 deg at all 20 points.

Start-up bench stalled again on the 1 ms ramp
   After the core was resized the 1 ms ramp stalled near 1.5 V of supply at tt and ff_hot,
   with 1 GOhm shunts and with 0.1 fF shunts alike. The start-up bench alone then used 100 MOhm
   from every node to ground, at most 36 nA a node, which seeds the reference; it now has 1 TOhm
   ('Start-up shown without shunts' below). The enable window of the start-up row still needs
   the reference within 0.5 us, so a leakage start does not count.


Start-up bench stalled a third time, and the dead-injector fault
   With Y moved in the spine, the 1 ms ramp at ss_cold stopped at 534 us (VDD 1.6 V), just
   before the ready latch flips; with the start-up injector's gate drawn to VSS (the planted
   fault) the 1 ms ramp stopped at ss_cold and fs_hot_low, and the 1 us ramp at ss_cold stopped
   27.6 us in, at the starved RDY inverter of the release. On the first of these runs alone,
   itl4=100 and cshunt=1e-15 stopped at the same instant. On all four: gmin=1e-10 stopped two,
   vntol=1e-5 with abstol=1e-11 stopped one, trtol=1 ran all four at 200 to 240 s each, and a
   step bound of a 2000th of the ramp (0.5 us and 0.5 ns) ran all four.

   Fix: the start-up bench bounds its step at a 2000th of the ramp and at least 1 ns (0.5 us on
   the 1 ms ramp; 2 ns on the 1 us ramp still stopped the fault's run at ss_cold, 1 ns, 0.7 ns
   and 1.5 ns ran it), and keeps the default truncation tolerance (trtol=7), since at trtol=20
   the 1 ms ramp stopped at sf_cold_low. In the ``.ci/run`` on commit 3429c06 the startup row
   ran at all ten points and the fault failed it at all ten (started = 0).

Run time of first order
   One offset run, measured (tt, IX 2 uA, VY 0.8 V, ngspice's rusage): 3939 accepted and 3149
   rejected time points, 542 of the accepted ones on the 1 us supply ramp, 2715 in the
   microsecond after EN and 50 a microsecond after 4 us (the 20 ns step bound); 81 % of the time
   loads the devices (2786 equations). So a shorter transient saves little, and the step
   control sets the time.

   Tried, each over the whole of ``signoff run signoff/biltrac.toml`` (about 245 runs):

   - reltol=1e-3 in place of 1e-4: the spec check took 706 s against 2063 s, but nine runs
     stopped ('timestep too small' in the microsecond after EN, at mismatch, zgain, offset,
     loop, buffer and startup). Not kept.
   - trtol=20 with the KLU solver: 1019 s, and two stops (rx's optran at ff_hot, IX 100 uA,
     VY 0.8 V; the 1 ms start-up ramp at sf_cold_low). Run alone, that rx point ran with KLU at
     trtol=7 and with the default solver at trtol=20; the start-up ramp ran only at trtol=7.
   - trtol=20 with the default solver for the transients from power-up, trtol=7 for optran and
     the start-up bench, and each ac run keeping its own operating point (ngspice's keepopinfo)
     so that no separate op runs a third optran: the spec check took 1105 s with no stop, and
     the whole configuration 1397 s. Kept. The ``.ci/run`` on a clean clone of commit 3429c06,
     with the start-up bench's step bound, took 26 min 37 s (spec 1233 s, faults 325 s). The
     offset read at tt, IX 2 uA, VY 0.8 V was 0.82042 uV at trtol=20 and at trtol=7 (2.6 pV
     apart).

   The price is robustness away from the five corners: in ``make crossings`` two offset runs
   stopped at trtol=20 (ff, 95 C, 3.0 V, IX 20 uA, VY 1.4 V; sf, 95 C, 3.6 V, IX 100 uA, VY 1.4
   V), and both ran at trtol=7 by hand (offset 0.0012 mV and 0.0128 mV).

``.ci/run`` at 31 min 50 s
   The clean-clone ``.ci/run`` on commit 0a97d01 took 31 min 50 s, where the same benches had
   taken 28 min 59 s to 29 min 54 s (commits 9ca0726 to 3b85fea). No bench or cell had changed:
   every bench's summed run time was 7 to 12 % longer (the start-up bench 22 %), so the machine
   ran slower. The channel's spec check is bound by the cores (its runs add up to 8 times its
   1668 s), and its fault check (217 s) follows it with half the cores idle once the short
   fault is caught. The core's configuration and the burst replay now run at nice 10 beside it,
   so that they mostly take idle cores, and the disabled-current bench bounds its step at 100 ns
   in place of 20 ns (652 s of runs at the five corners in ``signoff sim``, against 703 s in
   that CI run; worst idd_off 0.013603 uA against 0.013597 uA, x_rest unchanged). The
   ``.ci/run`` on commit 70ae985 then took 30 min 17 s (spec 1576 s, faults 212 s), still over
   the 30 minutes aimed at. A real cut needs fewer ngspice runs a point, for instance one
   transient operating point for both ac runs of loop and buffer, which has not been built.

Start-up bench stalled a fourth time
   With the NAND of EN and RANGE added to the Z mirror, the start-up bench stopped ('timestep
   too small', trouble at EN) at 0.34 ms on the 1 ms ramp at sf_cold_low, where the other nine
   points ran. Of three changes tried on a copy of that run (the step bound halved, 1 fF at
   every node, 10 MOhm at every node), the 1 fF is the only one that neither doubles the run
   time nor leaks enough to fake a start, and with it all ten points start (``signoff sim
   signoff/biltrac.toml startup`` at the five corners).

   With the injector dead (the planted fault) and 1 fF at every node, the bench stopped in
   three of its ten runs (tt on the 1 ms ramp, ss_cold on the 1 us ramp), so the fault could
   not fail the row. With the step bound halved and 0.1 fF at every node, all ten runs of the
   fault went through and read started = 0, and the unchanged channel started at sf_cold_low
   and tt on the 1 ms ramp (``signoff sim`` on copies of the tree), but the fault's 1 us runs
   took 400 s each. The fault is now aimed at ready_time, the reference alone from EN to RDY
   (20 us, about 2 s a run): 0.16 to 0.30 us over the five corners, and with the injector dead
   RDY does not rise within the run at any corner, which the row reads as 19.8 us.

Start-up shown without shunts (review R27)
   The start-up bench had 100 MOhm from every node to ground (``rshunt=1e8``), 36 nA a node at
   3.6 V, which seeds the reference: with the injector dead the ready bench saw RDY 3.89 us
   after EN at 1e8 and never at 1e12 (review R27). The bench now sets rshunt=1e12 like every
   other deck (1 TOhm, at most 3.6 pA a node; the buffer's block bench sets 1e15 and the bias
   cell's none), with its step bound, trtol=7 and cshunt=1e-15 as before. No bench numerics
   and no device of the bias cell had to change: the injector starts the reference alone.

   ``signoff sim signoff/biltrac.toml startup --corner tt,ss_cold,ff_hot,sf_cold_low,fs_hot_low
   -j 2`` on commit 80604ff with this entry's bench and rows ran 20 runs with no ngspice stop:
   both ramps (ramp_us 1 and 1000) in the first range at IX = 100 uA and in the low range at
   IX = 20 uA, its full scale. Every run reads started = 1. OUT at the end, after EN fell and
   rose again, lies at most 0.00051 % from its static value of the same run in the first range
   (sf_cold_low, 1 ms) and 0.00029 % in the low range (fs_hot_low, 1 ms), against the rows'
   1 % (startup_out_end, startup_out_end_low). The low range runs at 20 uA because at 100 uA
   its OUT sits at the rail (3.0 V at tt) and the figure means nothing (1.02 % at tt, 1 ms).
   X rose above VDD while RDY was high on the 1 ms ramp only: 55.3 mV at sf_cold_low, 50.1 mV
   at ss_cold, 24.0 mV at tt in the first range, 18.6 mV and 11.5 mV (sf_cold_low, ff_hot) in
   the low range; this is printed (x_over_vdd_mv) and no row judges it. The runs took 89 to
   293 s each and 31 min 32 s for the twenty, two at a time on a machine shared with other
   runs (load up to 23): the 1 us ramp 191 to 229 s, the 1 ms ramp 89 to 93 s at ff_hot and
   fs_hot_low and 164 to 293 s at the cold corners and tt. startup_out_end reads the runs of
   the startup row; the low range's two rows add ten runs, about 31 minutes of one core
   (1851 s summed here), to a run of the configuration.

   The ready bench at the five corners gives 0.156 to 0.296 us (fs_hot_low), 2 to 3 s a run,
   7.5 s in all. With the dead_injector patch applied to a copy of the tree, RDY does not rise
   within the ready bench's 20 us at any corner (ready_time reads 19.8 us against 0.5 us,
   9.8 s in all), and the start-up bench reads started = 0 at all 20 points, with OUT at the
   end 97.0 to 102.2 % from its static value (19 min 0 s for the twenty, 31 to 196 s a run).
   At ff_hot and fs_hot_low on the 1 ms ramp the dead reference still comes up on the devices'
   own leakage during the ramp (RDY at 0.78 ms, VDD 2.81 V, at ff_hot), but not again within
   the 10 us after EN falls and rises.

Transient operating point of the small-signal benches
   rx, loop and buffer found their operating point with a 10 us optran, about 40 s of each
   loop and buffer run's 115 s at tt, where loop runs it twice. With 5 us the three benches
   gave the same figures to five digits at all 50 points of the five corners (worst rx
   0.38755 Ohm, pm_loop 60.4775 deg, pm_buffer 69.1845 deg), and each run's state check
   against the power-up transient held, so the decks use 5 us. The time this saves was not
   measured on its own: in the loaded ``.ci/run`` on commit 3b85fea, with both configurations
   side by side, a loop run still took about 86 s.

Wake-up at fs, -40 C, 3.6 V
   ``make crossings`` on commit f3b23a2 measured the wake-up at IX = 2 uA at 3.14 us with VY =
   0.8 V and 2.52 us with VY = 2.0 V at the crossing fs, -40 C, 3.6 V (runs/crossings.md); the
   five sign-off corners give at most 2.11 us (``.ci/run`` on commit 3429c06). A rerun of the
   wakeup bench there with MTR, MPR and MTK's currents saved (a copy of the deck, by hand)
   showed the cause at VY = 0.8 V: MTR gives 1.47 uA, and MTK, drawn 2 um wide and 2 um long,
   sinks all of it with dr at 0.1 V, although it copies a sixth of MB6's 5 uA. dr then rises
   only on the last of the reference's settling, and C is released at 1.5 us instead of 0.5 us.

   Attempt 1, MTK at 4 um long (a copy of the cell, ``signoff sim`` of wakeup and startup):
   dr rises at 0.45 us and the wake-up at VY = 0.8 V falls to 1.72 us, but at VY = 2.0 V it
   grows to 2.63 us, because the earlier release finds B at 1.48 V against its final 2.62 V
   and X dips to 1.0 V. The five sign-off corners gave at most 2.09 us and startup held at
   every point. The replica that precharges B misses by 1.1 V at this crossing, so a fix must
   start there, and no change was kept.

   Attempt 2, MTK at 4 um long and a PMOS copy of ib_out (160 um by 2 um) feeding B through a
   switch on rdyd until release, the copy that brought the low range's wake-up within 2.5 us
   at ss_cold and sf_cold_low (a copy of the wake netlist, ``signoff sim runs/crossings.toml
   wakeup --corner fs_cold_high`` at IX = 2 uA on commit 85d5b54): 1.74 us at VY = 0.8 V and
   2.92 us at VY = 2.0 V. Attempt 3, MTK at 4 um and MTR twice as wide, so that dr rises with
   more margin (the same run): 1.72 and 3.32 us. Neither was kept. At VY = 2.0 V the earlier
   release only finds B further from its level, so the row needs B held at its final level at
   release, which has not been built. The row stays open in the pending list.

   ``make crossings`` on commit 4ad33a5, with the drawn schematics, the low range and the
   bench changes since, gives 3.09 us at VY = 0.8 V and 2.51 us at VY = 2.0 V there, and the
   low range 3.42 us (IX = 0.4 uA, VY = 0.8 V). The tail boost of attempt 5 under 'Wake-up of
   2.63 us at IX = 0.4 uA' brought VY = 0.8 V to 1.68 us but VY = 2.0 V to 3.23 us.

   Closed by the handover by state (see 'Handover by state' under Wake-up): 1.77 us at most in
   the first range and 2.26 us in the low range at fs_cold_high, which
   ``signoff/wake_crossings.toml`` now holds as rows.

Transient operating point at -40 C and 3.6 V
   At ff and fs, -40 C, 3.6 V ngspice's optran stops ('timestep too small') at its 5 ns step at
   every point of rx, loop and buffer, so those crossings give no small-signal figure. With the
   step at 1 ns it ran at all 20 of those points (a copy of the decks, run by hand with
   ``signoff sim runs/crossings.toml rx loop buffer``): rx at most 0.21 Ohm, pm_loop at least
   59.5 deg, pm_buffer at least 68.7 deg. An ac run retried at 1 ns after a
   failed one still leaves ngspice's error in the log, which signoff counts as a failed run, so
   the decks keep the single 5 ns optran, which ran at every point of the five corners.

Crossings on commit 4ad33a5 where ngspice stopped
   ``make crossings`` on commit 4ad33a5 (``runs/crossings.md``) gives no figure where a run
   stopped, so those rows read 'not measured' there. Copies of the stopped run folders were
   run by hand with ngspice and read with ``benches/measure.py``:

   - rx, loop and buffer at ff and fs, -40 C, 3.6 V (all 20 points) and loop at ff, 95 C,
     3.0 V, IX 100 uA, VY 0.8 V, whose optran stopped at its 5 ns step, ran with a 1 ns step:
     rx 0.13 to 0.21 Ohm, pm_loop 59.5 to 65.5 deg, pm_buffer 68.7 to 88.4 deg, each with its
     state check held;
   - idd_on at ss, -40 C, 3.0 V with bcs resistors, IX 100 uA ('timestep too small' at node
     rdn at trtol=20) ran at trtol=7: 0.644 mA;
   - wakeup_low at ss, 95 C, 3.0 V with wcs resistors, IX 0.4 uA, VY 2.0 V ('timestep too
     small' at node en at trtol=20) ran at trtol=7: 2.76 us, a miss (pending list);
   - startup at fs, 27 C, 3.3 V on the 1 ms ramp (stopped at node en at trtol=7) ran at
     trtol=3 and started.

   Every other run of the crossings completed. What they miss is in the pending list under
   wakeup_crossing, wakeup_low and gain_error_low; transfer_tt and transfer_low_tt, which are
   rows of the typical corner alone, read 11.7 % at ff_hot_wcs and ss_cold_bcs, where the
   rppd spread sets the transresistance.

Run time of the sign-off with the handover by state
   The ``.ci/run`` on a clean clone of commit e8db259 ran for 1 h 28 min on eight
   cores against the 30-minute aim, with the three configurations side by side. The run
   folders of its ``signoff/biltrac.toml`` give the wall time of each bench's runs, summed
   while the cores were shared, so each sum is longer than the bench alone: startup 93 min
   (20 runs), loop 73 min (20), idd_off 60 min (50), offset 58 min (60), wakeup 55 min (50),
   zgain 52 min (50), rx 48 min (20), mismatch 44 min (50), range_level 38 min (5), buffer
   34 min (10), transfer 12 min (10), idd_on 2 min (6) and ready under a minute; the model
   bench was not timed. The runs added with this work (the wakeup bench at IX 120 uA, the
   idd_off points from 20 to 50, the low range's start-up and range_level) take about a
   quarter of that sum. No cut was made in this work; the budget stays missed.

Low range
---------

With RANGE high the channel reads 0.4 to 20 uA into the same 1.0 V at OUT, a transresistance
of 50 kOhm. The Z mirror is left as it is and only its load changes: four rppd units RL1 to
RL4, each drawn like RS (2 um by 77.11 um, 10 kOhm at tt), follow RS to VSS, and the NMOS MR
(160 um by 0.45 um) shorts them in the first range. Since all five units are alike, the ratio
of the two ranges holds to the matching of the units and not to the sheet resistance or the
contacts. MR's gate is driven by the range input described under 'RANGE between the rails'
below, which keeps MR on while the channel is disabled, when M9 holds S at VSS anyway.

A switched mirror ratio was set aside. A 1:5 output copy would have to take five times the
standing current out before M4 (100 uA), would put switches into the mirror's own branches,
and would add four times the gate of M2 to ZI, which already recovers on IZ alone at wake-up.
The resistor costs the first range only MR's on-resistance in series with RS, and the low
range only MR's leakage beside the four units:

.. list-table::
   :header-rows: 1

   * - Effect of MR
     - Budget
     - Seen
   * - On-resistance, first range
     - 0.1 % of OUT at tt
     - transfer_tt from 0.127 % to 0.040 % (the gain rose 0.087 %, 8.7 Ohm), transfer_lin
       unchanged at 0.0756 % (tt). At ss, 95 C and 3.0 V it is about 15 Ohm, 0.15 % of OUT,
       linear in IZ and so outside the linearity row, and transfer is judged at tt alone
   * - Leakage at 95 C, low range
     - 0.1 % of OUT at 0.4 uA
     - 0.11 nA at 16 mV for a quarter of MR at ff_hot, so about 0.46 nA through 40 of the 50
       kOhm, 0.09 % of OUT at 0.4 uA. transfer_low_lin at ff_hot is 0.26 %

The transfer figures are from ``signoff sim signoff/biltrac.toml transfer --corner tt`` on
commit be60a38 and on commit ad78d43. The leakage is from an operating point of a 40 um device
alone at each corner, run by hand, as is its on-resistance of 35 Ohm at tt. The disabled
supply current at ff_hot and 95 C is 0.0136 uA with RANGE low, high or at half the supply
(idd_off bench with range 0, 1 and 0.5 on commit ad78d43).

The low range's figures are from ``signoff sim signoff/biltrac.toml BENCH --corner
tt,ss_cold,ff_hot,fs_hot_low,sf_cold_low --at range=1`` with the rows' own IX and VY, on
commit ad78d43, with the extracted core and the other cells as schematics:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - fs_hot_low
     - sf_cold_low
   * - transfer_low_tt
     - 3 %
     - 0.73 %
     -
     -
     -
     -
   * - transfer_low_lin
     - 3 %
     - 0.67 %
     - 0.77 %
     - 0.26 %
     - 0.41 %
     - 1.06 %
   * - gain_error_low
     - 1 %
     - 1.61 %
     - 1.64 %
     - 1.76 %
     - 1.54 %
     - 1.91 %
   * - wakeup_low
     - 2.5 us
     - 2.37 us
     - 2.62 us
     - 2.11 us
     - 2.10 us
     - 2.63 us
   * - idd_on_low
     - 1.0 mA
     - 0.387 mA
     - 0.303 mA
     - 0.523 mA
     - 0.522 mA
     - 0.300 mA

Each figure is the worst of the row's points, always at IX = 0.4 uA for gain_error_low and
wakeup_low. At 20 uA the gain error is at most 0.11 % and the wake-up at most 1.37 us.
transfer_low_tt away from tt (8.8 to 9.2 %) follows the rppd spread, as in the first range.
The first range's figures did not move except through MR: at IX = 2 uA the wake-up stayed at
1.859 and 1.937 us (tt) and 2.106 and 2.081 us (ss_cold), the gain error at 0.077 to 0.432 %,
pm_buffer at 69.2 to 88.4 deg and idd_on at 0.635 mA (tt), each read on both commits.

Gain error of 1.9 % at IX = 0.4 uA
   The zgain bench, which measures at the ZO/ZI joint ahead of the Z mirror, read 1.54 to 1.91 %
   at VY = 2.0 V at every corner, and 1.03 % at ff_hot with VY = 0.8 V. At small IX the error
   is nearly a fixed current of the conveyor, 7.6 nA at 0.4 uA and 8.6 nA at 2 uA (sf_cold_low,
   VY = 2.0 V). A source between ZO and ZI that set ZO from 0.5 V below to 0.3 V above the
   level the Z mirror gives it (tt, VY = 2.0 V, a copy of the zgain bench run by hand, attempt
   1) moved the error only from 1.67 to 1.40 %, so the Z mirror's level cannot cure it, and the
   drawn core is not changed for the low range. transfer_low_lin, which contains this error, is met.

   The device currents at IX = 0.4 uA and VY = 2.0 V (a copy of the zgain bench with the
   schematic core and the currents saved, run by hand at five corners) place the error in the
   NMOS copies. M12 and M13 agree within 0.3 nA, while M9 carries 5.7 to 7.4 nA less than M8.
   The body effect of M9cc holds n9b 0.21 to 0.29 V below X, so M9c's source sits 1.3 to
   1.7 mV below M8c's and M9 loses that much drain voltage. The missing current scales with
   the current of M8 and M9, which is IB + IX. Raising n9b instead (a narrower MF) would take
   the 0.15 V that M9cc keeps at 100 uA and ss_cold.

   2. IB at a quarter: MO2 at l = 24 um in place of 6 um, in a copy of the bias netlist (no
      RANGE switch drawn, run only with RANGE high), so ib_out and everything it feeds drop
      to about a quarter. The error at VY = 2.0 V fell to 0.49 % at sf_cold_low and 0.61 % at
      ff_hot (the hand copy above). The loop lost its margin, 50.4 deg at ff_hot, 52.2 deg at tt and
      53.4 deg at ss_cold, all at IX = 0.4 uA and VY = 2.0 V, and at ss_cold and sf_cold_low
      OUT was still outside its band at the end of the 5 us wake-up run. The pole at C falls
      with the current of M7, and nb, which A1 is held at, falls with ib_out. Not kept.
   3. IB at about half: MO2 at l = 12 um, the same way. The error was 0.85 % (tt), 0.84 %
      (ss_cold), 1.04 % (ff_hot), 0.85 % (fs_hot_low) and 0.96 % (sf_cold_low) at IX = 0.4 uA
      and VY = 2.0 V, and the wake-up at IX = 0.4 uA grew to 3.65 and 4.26 us at ss_cold and to
      3.66 and 4.23 us at sf_cold_low (VY = 0.8 and 2.0 V). The loop was not run. Not kept.

   The figures of both attempts, apart from the hand copy, are from ``signoff sim -j 3
   signoff/biltrac.toml zgain|loop|wakeup --corner ... --at range=1 --at ix=4e-7 --at
   vy=0.8,2.0`` with the edited bias netlist and the extracted core. The row stays open. Any
   cut of IB slows the wake-up and the loop, so the row needs a smaller systematic error in
   the NMOS copies of the drawn core (M9c's drain level or its cascode gain), not a lower
   bias.

Wake-up of 2.63 us at IX = 0.4 uA
   At ss_cold and sf_cold_low OUT settles 2.60 to 2.63 us after EN. The node table of the
   wakeup bench (ss_cold, VY = 0.8 V, with n1, n2 and ib_zm added in a copy of the bench) shows
   why. At release X dips to 0.39 V, as it does at IX = 2 uA, and while X recovers the conveyor
   sources Cx dVX/dt - IX out of ZO. ZO rises 0.3 V above its level, M1 starves, MS1 and MS2
   pull n1 and n2 to VSS, and S stays at VSS until 1.9 us after EN. X then approaches Y with a
   tail of about 0.3 us, the same in volts as at 2 uA (0.6 mV below Y 2.2 us after EN), and at
   0.4 uA its 5 pF turns 0.8 mV/us into 1 % of OUT. The same tail costs the first range little,
   since its band at 2 uA is five times wider.

   #. A clamp from ZI to n1, an NMOS diode (4 um by 1 um) that conducts only when n1 falls
      below ZI, held ZO within 0.04 V of its level and let S rise 0.3 us earlier, but the last
      exit of the band hardly moved: 2.609 us against 2.612 us at ss_cold and 2.621 us
      against 2.629 us at sf_cold_low. Not kept.
   #. To find whether a smaller dip at release helps, the replica that starts B was run at two
      thirds of its current (MXM 16 um in place of 24 um). B at release moved from 1.283 V to
      1.289 V and the wake-up from 2.612 us to 2.613 us (ss_cold). Not kept.

   The tail's time constant is near Rz Cc of the drawn core (34 kOhm by 7.4 pF), which is
   read from the figures and was not traced further.

   A copy of the wakeup bench with the schematic core and device currents saved (ss_cold,
   VY = 0.8 V, run by hand) shows that B is precharged 0.72 V low, at 1.29 V against its final
   2.00 V. Before release A1 is held at nb, which overshoots to 0.82 V against A1's final
   0.77 V, so M5 sinks 26 to 30 uA from B while M11 is nearly off (0.2 to 0.4 uA). That current
   passes through the switches into M6R, which carries 31 to 34 uA against the 7.5 uA intended.
   MXPM also carries only 1.2 to 1.4 uA, because X at 0.78 V and xq at 0.69 V leave it 0.08 V.
   B at release was 1.28 to 1.60 V against 2.00 to 2.10 V at ss_cold and sf_cold_low at both
   VY. Both attempts below were copies of the wake netlist with the extracted core, run by
   hand at ss_cold and sf_cold_low with IX = 0.4 uA and measured with ``benches/measure.py
   settle``:

   3. A PMOS copy of ib_out (MBC, 80 um by 2 um, 20 uA at tt) feeds bq through a PMOS switch
      (MBS, gate rdyd) until release, to supply M5 instead of the replica. The wake-up was
      2.444 and 2.524 us at ss_cold and 2.391 and 2.683 us at sf_cold_low (VY = 0.8 and
      2.0 V), against 2.609, 2.619, 2.601 and 2.619 us for the unchanged channel (``signoff
      sim -j 3 signoff/biltrac.toml wakeup --corner ss_cold,sf_cold_low --at range=1 --at
      ix=4e-7 --at vy=0.8,2.0`` on commit 1ef13fc). B at 0.5 us rose only 40 to 80 mV.
      Not kept.
   4. The same copy at twice the size (160 um by 2 um, switch 8 um): 2.496 and 2.292 us at
      ss_cold and 2.476 and 2.271 us at sf_cold_low. B at 0.5 us was no higher than in
      attempt 3, so the gain comes from the copy acting during the release itself, which
      was not traced, and at VY = 0.8 V X now dips to 0.02 V. The worst point sits at the
      limit, and the first range's rows were not run. Not kept.

   A copy of the wakeup bench with the extracted core and the core's device currents saved
   (ss_cold, IX = 0.4 uA, run by hand on commit 62a2fd8) shows why M11 is off at release at
   VY = 2.0 V: the pair's tail node cs, with the wells of M1 and M2, charges at the tail's 7 uA
   (about 0.9 pF by its slope) and is still 0.3 V short at release (2.44 V against 2.76 V), so
   M1 and M2 carry 0.2 uA, M14 and M11 are off, and M5 pulls B down through the replica. The
   same runs show where the time goes: OUT stays near zero until 2.1 us because ZO, pushed up
   while X climbs back from its dip, rises past the point where the Z mirror's M1 conducts, n1
   falls to VSS, and ZO comes down on IX alone.

   5. A tail boost: a sink of two units of MB6 on ib_tail, switched by EN and by rdn, gives
      the tail three times its current until rdn falls, some 0.05 us before release. In copies
      of the wakeup bench run by hand at the five corners and at fs, -40 C, 3.6 V (42 points,
      both ranges) the low range's worst at the corners was 2.39 us and the first range's
      1.94 us, but at fs, -40 C, 3.6 V,
      IX = 2 uA, VY = 2.0 V the wake-up grew from 2.51 to 3.23 us. Drawn, ``signoff sim
      signoff/biltrac.toml wakeup startup ready idd_off model`` gave wakeup_low 2.39 us and
      wakeup 1.94 us, but idd_off at ff_hot, 95 C stopped at 0.40 us ('timestep too small' at
      node en). With the stack turned over (the current source on ib_tail, the switches
      below it) that run completed, but idd_off stopped at ff_hot with IX = 2 uA, startup
      stopped on the 1 ms ramp at sf_cold_low, wakeup_low was 2.57 us and model_agreement
      29.3 % at ff_hot (IX = 100 uA, VY = 2.0 V). In the first order again, with the rdn
      switch 2 um long so that it turns off over the fall of rdn, the same ``signoff sim``
      (wakeup, startup, idd_off and model, five corners) met every wake-up row: wakeup_low
      2.32 us and wakeup 1.93 us, with idd_off, x_rest and startup met at every point. It
      missed model_agreement, 28.8 % at ss_cold (IX = 100 uA, VY = 0.8 V: 0.53 us against
      the transistors' 0.75 us) and 23.8 % at ff_hot (IX = 100 uA, VY = 2.0 V: 0.47 against
      0.38 us). The model's conveyor run there finds X 0.33 V above Y at release and rising
      a further 0.62 V after it, which the model's form, a windup followed by a slew onto
      one tail, does not follow; that was not traced further. Not kept, since it fails a
      locked row, and not run at the crossings.

   Three more changes were tried in the same hand-run copies at ss_cold and were not kept: the
   replica at four times its current with switches four times as wide (B within 0.1 V of its
   level, but the release came 0.5 us later and the wake-up took 2.95 us at VY = 0.8 V); a
   capacitor of 0.1 to 0.4 pF on cr, so that the release waits for the pair's tail (B at
   1.97 V against 2.00 V at VY = 2.0 V, but 2.69 to 3.05 us at the two VY, because the release
   comes later); and a sink from ZO of three to four units of MXN until release, which held ZO
   at its level before release but not after it (2.57 to 2.59 us). The unchanged channel gave
   2.60 and 2.61 us in the same copies.

   The row needed the pair's tail charged, and A1 and B at their final levels, at a release
   that does not come later. The handover by state (see 'Handover by state' under Wake-up)
   gives that, and the row is met: 2.23 us at worst (ss_cold, VY 0.8 V).

RANGE between the rails
   The NAND of EN and RANGE that drove MR followed the pin at every moment. RANGE near
   mid-supply, which an open pin or a 1.8 V logic output gives, left MR half on and OUT in
   neither range with a shoot-through current from VDD, and a change while enabled moved OUT at
   once. MR's gate is now driven by a range input beside it. A Schmitt trigger (MT1 to MT6,
   enabled through MTE) reads RANGE, and a latch (MLN1 and MLP1 in, MLP2 to MLN3 as the loop,
   MLN4 and MLP4 closing it) passes its output st while RDY is low and holds it from RDY rising
   until EN falls. An EN edge and a supply ramp with EN high thus both take the level once.
   While EN is low MTP holds st high, so MR is on and the trigger starts from the first range.
   With RANGE high, MRP and MRN turn MR off 10 to 17 ns after EN (hand run of the Z mirror
   alone at five corners, RDY ideal).

   Two pull-downs, both off while EN is low, make an open pin read as the first range. MPD
   (0.3 um by 40 um, at most 2.7 uA at VDD) keeps the pin low while enabled, so that the trigger
   never rests between its thresholds. With MPD alone, in the first try, a pin of 1 pF that had
   floated to VDD while disabled took 0.69 us after EN to fall to VDD/2 (tt). RDY found it
   high, and the low range was read at every corner (hand run of the Z mirror alone, RDY 0.2 us
   after EN). MPB1 and MPB2 now add 40 to 64 uA while EN is high and RDY is low. The same pin
   then falls below 0.34 VDD 34 to 55 ns after EN and reads as the first range with RDY 0.15 us
   after EN, just under the shortest ready_time of 0.156 us (the same hand runs).

   The first try drew the latch and its inverters at minimum length. The channel's disabled
   current at 95 C then rose from 0.00692 to 0.00711 uA at tt and from 0.01365 to 0.01403 uA at
   ff_hot. The four devices that are off with the full supply across them while disabled
   (MLI2, MLP2, MLN3, MRN) are now 2 um long, which leaves 0.00707 uA at tt and 0.01382 uA at
   ff_hot (``signoff sim signoff/biltrac.toml idd_off --corner tt,ff_hot --at range=0,0.5,1``
   on commit 80604ff, on the first try and on commit 17a2b6a, worst of IX and RANGE). The
   remaining 0.15 to 0.18 nA is the leakage of the nodes that the range input holds at a rail
   while disabled. A copy of the Z mirror alone with a sensing source in each VDD branch of the
   range input (ff_hot, run by hand) puts 0.18 nA there, spread over MTP, MLI1, MRP, MLP2,
   MLP3, MT1 and MT6 at 7 to 42 pA each, so no single path from VDD conducts.

   range_level drives RANGE through 1 kOhm at 0.3, 0.45 and 0.6 VDD and at both rails, and
   as an open pin that was held at VDD until 10 ns before EN rises. OUT and the supply current,
   VDD and the pin together, are averaged 3.1 to 3.3 us after EN with IX = 10 uA. A last run
   sweeps RANGE from 0 to VDD and back over 4 us each way after OUT has settled, and st gives
   the thresholds. At every corner 0.3 and 0.45 VDD and the open pin read the first range and
   0.6 VDD the low range, each within 0.001 % of OUT at its rail, and OUT stays in the first
   range through the sweep. The figures are
   from ``signoff sim signoff/biltrac.toml range_level --corner
   tt,ss_cold,ff_hot,sf_cold_low,fs_hot_low`` on commit 17a2b6a:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ff_hot
        - fs_hot_low
        - sf_cold_low
      * - Rising threshold (VDD)
        - 0.537
        - 0.560
        - 0.518
        - 0.537
        - 0.557
      * - Falling threshold (VDD)
        - 0.335
        - 0.335
        - 0.332
        - 0.323
        - 0.345
      * - out_dev_pct, worst (the sweep)
        - 0.0074 %
        - 0.023 %
        - 0.0012 %
        - 0.0016 %
        - 0.025 %
      * - idd_rise_ua, worst (0.45 VDD)
        - 4.46 uA
        - 3.50 uA
        - 5.30 uA
        - 3.11 uA
        - 3.76 uA
      * - Pull-down current at VDD
        - 2.49 uA
        - 2.25 uA
        - 2.69 uA
        - 1.72 uA
        - 2.38 uA

   The thresholds are read on a slope of 0.75 to 0.9 V/us, which the trigger follows with a
   delay of about 40 ns, so each reads about 1 % of VDD outside its static value. A 2 us sweep
   at tt moved each by a further 1 % of VDD.
   The low range still works: at tt ``signoff sim signoff/biltrac.toml zgain transfer --at
   range=1`` gives transfer_low_tt 0.73 %, transfer_low_lin 0.67 % and gain_error_low 1.61 %,
   and ``wakeup --at range=1 --at ix=4e-7 --at vy=0.8,2.0`` gives 2.28 and 2.36 us, each as
   before the change (commit 17a2b6a). The core alone (``signoff/ccii.toml``, core, tt) still
   gives core_offset 0.016 mV and core_drain_balance 3.55 mV, and the model bench, whose block
   runs now drive RDY, gives model_agreement 2.2 % and model_agreement_low 1.9 % (tt, IX 2 uA,
   VY 0.8 V).
