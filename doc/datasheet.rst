Biltrac datasheet
=================

Biltrac is a monitor-photodiode current-sense channel for the burst-mode laser transmitter of
an access-network chip, on IHP SG13G2 with sg13_hv devices. The photodiode anode drives X. A
class-A second-generation current conveyor (CCII+) holds X at VY and conveys the photodiode
current IX to its Z terminal, and an adaptive offset-cancellation branch keeps the drains of
its input pair together whatever IX and VY, so the offset does not follow the signal. A
cascoded PMOS mirror copies IZ into a 10 kOhm rppd resistor, and a two-stage Miller buffer
drives the 2 pF sampling capacitor of the power-control loop's ADC with OUT = IX x 10 kOhm.
EN powers the channel down between bursts, and from EN rising, with the photodiode current
already flowing, OUT settles within 1 % in at most 2.5 us. If the current starts with EN the
wake-up is longer, and misses 2.5 us at sf_cold_low at IX 2 uA. With RANGE high a low range
reads 0.4 to 20 uA into the same 1.0 V, a transresistance of 50 kOhm, for weak monitor
currents.

Block diagram
-------------

::

   EN --> biltrac_bias: beta multiplier, start-up, ENB, RDY --5 uA copies--> every cell
   Y --10k--> biltrac_ccii --ZO/ZI--> biltrac_zmirror --S--> biltrac_buffer --> OUT --|| 2 pF
   X <-- photodiode, 2 to 100 uA, 5 pF        rppd 10 kOhm at S       OUT = IX x 10 kOhm
              biltrac_wake: X guard, guard clamp above Y, presets, handover by state
   RANGE --> biltrac_zmirror: 40 kOhm more below RS, OUT = IX x 50 kOhm for 0.4 to 20 uA

.. list-table::
   :header-rows: 1
   :widths: 18 60 22

   * - Cell
     - Function
     - View
   * - biltrac_bias
     - Self-biased beta multiplier on rppd (5 uA), its start-up injector, ENB, and RDY at
       about 0.8 of the final current
     - schematic
   * - biltrac_ccii
     - The conveyor: PMOS pair with degeneration, NMOS mirror, M5 with Cc and Rz, degenerated
       M6, equal X and Z copies with double cascodes, and the cancellation branch M14, M15
       and M11
     - layout, extracted
   * - biltrac_wake
     - Wake-up aids beside the core: MXG, with its gate on Y, holds X while disabled and on
       steps; the guard clamp holds X about 0.1 V above Y until the loop takes it; A1, D4 and
       Cc's plate joined, B at a replica of M6 and C at VSS until release; ZO carries the
       clamp's current copy until the handover; release on RDY, the pair, the guard level and
       the cascode bias; the slew boosters after the handover
     - schematic
   * - biltrac_zmirror
     - Wide-swing cascoded PMOS mirror from ZI into the sense resistor at S, with a standing
       current that keeps room above ZO when hot. Four more rppd units RL1 to RL4, drawn like
       RS, follow RS and are shorted by MR in the first range. The range input, a Schmitt
       trigger and a latch that RDY closes, drives MR
     - schematic
   * - biltrac_buffer
     - Folded-cascode PMOS pair and a weak-inversion NMOS output stage with Miller
       compensation, as a follower from S to OUT
     - schematic

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 20 56

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     - One supply
   * - EN
     - input
     - 0 or VDD
     - High enables. A core-voltage source needs a level shifter outside the channel
   * - Y
     - input
     - 0.8 to 2.0 V
     - The voltage that X follows, fed through 10 kOhm
   * - X
     - input/output
     - VY
     - Photodiode anode, 2 to 100 uA into X (regulated to 120 uA), 5 pF
   * - OUT
     - output
     - 0.02 to 1.0 V
     - IX x 10 kOhm into 2 pF, or IX x 50 kOhm with RANGE high
   * - RANGE
     - input
     - below 0.3 VDD or above 0.6 VDD
     - High selects the low range. Read while RDY is low and held until EN falls; an open pin
       reads as the first range

RANGE is a Schmitt input with its rising threshold at 0.52 to 0.56 VDD and its falling
threshold at 0.32 to 0.35 VDD over the sign-off corners. It is read from EN rising, or from the
supply ramping with EN high, until the reference raises RDY 0.16 to 0.30 us later, and it is
held from then until EN falls, so a change while EN is high takes effect at the next wake-up. A
level between the thresholds when EN rises reads as the first range. While EN is high and RDY
is low, a pull-down of 40 to 64 uA takes an open pin of 1 pF from VDD below the falling
threshold within 55 ns, and after RDY a weak pull-down of at most 2.7 uA holds it there, so an
open pin reads as the first range. Neither pull-down conducts while EN is low, when the pin may
float. RANGE at 0.3, 0.45 or 0.6 VDD while enabled adds at most 5.3 uA to the supply current,
VDD and the pin together. The thresholds and currents are from the range_level bench at the
five corners on commit 17a2b6a, the pull-downs' timing from hand runs of the Z mirror alone
(design notes, 'RANGE between the rails').

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Max
     - Unit
   * - Supply VDD
     - 3.0
     - 3.6
     - V
   * - Temperature
     - -40
     - 95
     - C
   * - Photodiode current IX, first range
     - 2
     - 100
     - uA
   * - Photodiode current IX, low range
     - 0.4
     - 20
     - uA
   * - VY
     - 0.8
     - 2.0
     - V
   * - Photodiode capacitance at X
     - 5
     - 5
     - pF
   * - Load at OUT
     - 
     - 2
     - pF

The Y-to-X loop takes its phase margin from the 5 pF at X. With 1 pF at X it oscillates.

At VDD = 3.6 V a switch whose gate swings from rail to rail sees a gate-source voltage of
3.6 V, which is the 3.3 V rating of the sg13_hv devices plus 10 %. At every EN rising edge ENB
pulls the reference's start-up node su and the Z mirror's node sa below VSS, so XMS3 and XMSA
then see more than VDD across them, above the rating plus 10 % even at VDD = 3.3 V. Holding
the supply at 3.3 V plus 5 % does not avoid this.

Electrical characteristics
--------------------------

Every row of the specification is listed with its minimum, typical and maximum value over
the sign-off corners, its limit and where its value comes from. The corners are tt (3.3 V,
27 C), ss_cold (3.0 V, -40 C, worst-case passives), ff_hot (3.6 V, 95 C, best-case passives),
fs_hot_low (3.0 V, 95 C) and sf_cold_low (3.0 V, -40 C). Typical is the value at tt. The From
column names what the row's bench simulated, from the netlist column of the run's values and
the cells that the bench instantiates. The channel's transistor rows run the whole channel with
the conveyor core extracted from its layout (capacitance) and the other four cells as
schematics with estimated wire loads, the IZ/IX gain error too, for which the specification
asks the schematic alone. ready_time runs the bias cell alone as a schematic. core_offset and
core_drain_balance run the extracted core with the Z mirror's schematic at ZO and its bias
currents from the bench. The model rows are the real-number model described below, with
parameters from block runs at the same corner and point. The rows of the project's own
configuration (drain_balance, cancel_match, x_rest, overrange, ready_time, startup_out_end,
range_level, range_level_idd, x_headroom, x_headroom_off) follow those of the specification.

.. include:: datasheet_rows.rst

The low range's rows (RANGE high) are the project's own, at every corner:

.. include:: datasheet_rows_low.rst

The IZ/IX gain error misses its limit at IX = 0.4 uA: a nearly fixed current of the
conveyor's X and Z copies (6 to 9 nA), which the first range meets at 2 uA, and the X guard's
leakage at the hot corners. The attempts are in the design notes. The wake-up meets its limit
in both ranges since the conveyor is handed X on states rather than after a delay.

The gain error and transfer rows are without mismatch. Mismatch, chiefly between the
conveyor's X and Z copies, adds an untrimmed offset to the reading that no row bounds. At
IX = 2 uA it can be a large part of the reading.

The reference's start-up is shown with 1 TOhm from every node to ground (``rshunt=1e12``, as
in every bench): the startup bench at the five corners ramps the supply over 1 us and over
1 ms with EN high, then takes EN low and high again, in the first range at IX = 100 uA and in
the low range at 20 uA. In the ``.ci/run`` of commit b6edf01 19 of the 20 runs start
(startup, startup_low), and OUT at the end lies within 0.0006 % of its value from power-up
(startup_out_end, startup_out_end_low, at most 1 %); in the first range at ff_hot on the 1 ms
ramp ngspice stopped at 0.45 ms, so that run has no value (see Not signed off). Earlier runs of
this bench had 100 MOhm at every node, which seeds the reference, and no longer stand. On the
1 ms ramp X rises up to 55 mV above VDD while RDY is high (sf_cold_low); no row judges it.

The 300-sample mismatch run outside the sign-off gives 1.33 mV at IX 2 uA, VY 0.8 V and at
IX 100 uA, VY 2.0 V (``make mismatch`` on commit 4ad33a5, recorded in ``runs/mismatch.md``;
at IX 20 uA, VY 1.4 V one sample stopped, and the other 299 give 1.33 mV too), so the offset
sigma meets its limit of 2.5 mV and misses the stretch limit of 1 mV. The crossings of the ranges
that the five corners leave out are recorded in ``runs/crossings.md`` (``make crossings``).

Typical curves
--------------

.. include:: datasheet_wakeup.rst

.. figure:: datasheet_transfer.png

   OUT against IX at each corner, and its departure from IX x 10 kOhm. The spread between
   corners is the rppd spread of the sense resistor, which the transfer rows judge at the
   typical corner alone.

.. include:: datasheet_loop.rst

Behavioural model
-----------------

``model/biltrac.sv`` is a real-number SystemVerilog model of the whole channel, stepped every
0.5 ns (1 ns in the burst testbench). While EN is low the clamp holds X at VY + x_rest and S
and OUT rest at 0. From EN rising:

#. The reference comes up and RDY rises after t_ready. The conveyor is released t_release
   later.
#. X moves from x_rest through its spike (x_spike at t_spike) to the windup extreme x_dip at
   t_dip after release. The windup then decays as x_tail exp(-t/t_windup), and X follows it
   through a first-order loop of time constant t_loop (the loop's crossover is 1/(2 pi
   t_loop)), slewing at no more than i_slew / Cx.
#. VX = VY + offset + rx IX + the windup error. The Z copy carries
   IZ = (IX - Cx dVX/dt)(1 + gain_error) once released, and no negative current.
#. S follows rs IZ t_s later, the time that the Z mirror takes to pass a step of IZ from
   rest.
#. OUT follows S + offset_buffer with time constant t_buffer and slews at no more than slew.

.. list-table::
   :header-rows: 1
   :widths: 16 8 76

   * - Parameter
     - Unit
     - Block run that gives it (``benches/model/``)
   * - t_ready
     - s
     - bias: the reference alone with its receiving diodes, EN to RDY through VDD/2
   * - t_release, x_rest, x_spike, t_spike, x_dip, t_dip
     - s, V
     - conveyor: the conveyor and its wake cell, biased by the reference, into the Z mirror;
       release is C through half its final level
   * - i_slew
     - A
     - conveyor: the largest Cx dVX/dt back from the windup extreme
   * - x_tail, t_windup
     - V, s
     - conveyor: exponential fitted to VX over the decade around the level whose slope
       carries 1 % of IX
   * - t_loop
     - s
     - conveyor: 63 % of a 10 mV step of Y
   * - gain_error, offset
     - 1, V
     - conveyor: IZ/IX - 1 and VX - VY before the step
   * - rx
     - Ohm
     - conveyor runs at 2 and 100 uA: chord of VX - VY (0 at a single point, where the offset
       holds it)
   * - rs, t_s
     - Ohm, s
     - zmirror: the Z mirror alone, IZ stepped into ZI; t_s is the time to 63 % of the step
   * - slew, t_buffer, offset_buffer
     - V/s, s, V
     - buffer: the buffer alone into 2 pF, its input stepped through 10 kOhm

The model bench (``model`` in ``signoff/biltrac.toml``) runs the four block runs, then the
same wake-up on the transistor channel (``benches/wakeup.sp``) and in the model under
Verilator, and prints the model's wake-up (wakeup_us) and its difference from the transistors
(err_pct). ``make model`` replays 10,000 bursts with seeded random IX (2 to 100 uA), VY, burst
and gap lengths through the model, with the parameters of ``model/tt.params`` interpolated
between the four ends of the range, and checks each reading at 2.5 us and at the end of each
burst against IX x 10 kOhm within 1 % plus the model's own static error.

Layout and area
---------------

.. figure:: ccii_core.png

   The drawn conveyor core biltrac_ccii (``make layout-plot``).

.. include:: datasheet_area.rst

Planted faults
--------------

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Fault
     - Slip
     - Caught by
   * - cancellation_slip
     - M11 drawn with the width of one unit of M15
     - core_drain_balance, at every corner
   * - dead_injector
     - The start-up injector's gate drawn to VSS
     - ready_time, at every corner; startup and startup_low read 0 at all 20 points as well,
       with 1 TOhm at every node (design notes, 'Start-up shown without shunts')
   * - slow_release
     - CRD, the release delay after RDY, drawn at ten times its area
     - wakeup_model; not judged in the ``.ci/run`` of commit b6edf01, where wakeup_model had no
       value at one point without the fault (see Not signed off)
   * - pair_gate_swap
     - One segment of M2 in the layout on the gate of M1
     - LVS of the drawn core

Not signed off
--------------

Only a SIGNOFF PASS of both configurations is signed off. These items of ``signoff/pending``
stand open:

.. include:: datasheet_open.rst
