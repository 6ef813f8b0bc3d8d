Design notes
============

Each entry is a design failure met while building the macro, with its cause and the fix that was made. Every
figure here comes from the schematic (leaf cells netlisted by xschem, estimated wire loads), in the run the entry
names.

MOS SOA warnings were silent
----------------------------

The PDK's MOS model files set ``SWSOA = 0``, so the PSP models print no SOA warning at all. An LV NMOS at
Vds = 2 V ran without a word. Every bench now sets ``.param SWSOA=1`` after the model files, and the
warnings then read ``... Vds=2 has exceeded Vds_max=1.6``. ``scripts/soa.py`` counts both the HBT and the MOS
messages.

hv NMOS drain-bulk limit of 1.6 V
---------------------------------

With the MOS warnings on, the first whole-circuit transient at tt printed over 150,000 of them, all from hv NMOS
follower sinks and clock-tree sinks whose drains sit one Vbe below VCC (1.6 to 1.8 V). The PDK's hv NMOS card
allows 3.0 V drain to source but only 1.6 V drain to bulk, and with the bulk on the substrate the two are the
same. We keep the PDK's limit as it stands. Each hv NMOS whose drain would pass 1.5 V now has an rppd drop
resistor between it and the emitter node, so the sink current is unchanged and its drain stays under 1.5 V at
fast_cold.

Collector of an L2-driven pair above vce_max
--------------------------------------------

In ``cml_or``, ``cml_and`` and ``clk_buf`` a pair device driven at L2 with its collector on a load sits at
about 1.8 V of Vce, over the npn13G2 vce_max of 1.6 V. The first clock-tree run printed SOA warnings for it. The
branch that goes straight to the output now passes through a cascode npn with its base on VCC, and the clock tree
runs without warnings since.

Swing spread of the CML loads
-----------------------------

rppd sheet resistance moves by 10 % over the corners, which alone would push the 0.3 V swing out of the 250 to
300 mV window. The loads are narrow and short (for example ``w=1u l=0.8u``, 277 ohm at 1 mA), so about a quarter
of each load is contact resistance with no corner spread. The static swing of every cell is 252 to 288 mV per
side at all four corners (schematic, scratch runs of each cell).

Ladder units and switch size
----------------------------

The ladder shunts carry up to 13.6 mA with every pin at 7, and the PDK rates rsil at 2 mA per um of width, so a
``w=2u`` unit would be overloaded. The units are ``w=8u l=27.3u`` (24.97 ohm at tt). With Nx=2 switches the off
switch reached 1.54 V of Vce at slow_cold, over the 1.5 V budget. The switches are Nx=4, which gives 1.48 V.

Column current mismatch from the PMOS mirror
--------------------------------------------

A first mismatch run gave 0.71 to 0.77 % of column current sigma at fast_cold, over the 0.6 % budget. The PDK's
3 nm length mismatch is not scaled by area, so each hv PMOS at ``l=1u`` adds 0.3 %. Each PMOS now has its own
1.5 kohm rppd source resistor. A 60-seed scratch run at fast_cold then gave 0.63 % for one tail (budget 1.0 %)
and 0.51 % for a column (budget 0.6 %).

Batch mode ran the transient twice
----------------------------------

A deck with a ``.tran`` line and a ``.control`` block that calls ``run`` simulates twice under ``ngspice -b``:
the control block runs first, then batch mode runs the dot analysis. The transfer and spectrum decks end their
control block with ``quit``.

Transient time of the whole macro
---------------------------------

The flattened macro solves about 12,400 unknowns, because besides the 800 npn13G2 and 220 PSP MOS devices every
rppd and rsil resistor of the PDK is a model with four internal nodes. In a 3 ns scratch run of the transfer
bench at tt (trapezoidal integration, ``reltol=1e-4``) the default sparse solver spent 47 s of 122 s factoring,
after a reordering during the run had tripled its fill-in. With ``.option klu`` the same run took 37 s, with the
same 983 time points and the same supply power to six digits, so the whole-circuit benches set KLU in their
fixture. Gear integration needs about a quarter more time points than trapezoidal, and the 2.5 ps step limit
below costs nothing we could measure because fewer steps are rejected. A full transfer or spectrum run now takes
4.6 to 5.5 minutes at every corner with four of them sharing the machine (``signoff sim``, schematic), where the
first build took 21 to 28 minutes.

We tried switching self-heating off (``selft=0``) on the bias, latch and follower devices, which all stay under
0.6 mW at tt, and dropped it. The PDK's thermal node is then held by its 1 Gohm resistor alone, and with KLU the
operating point failed with singular-matrix warnings on those nodes. Every npn13G2 keeps its self-heating.

Stops with 'timestep too small'
-------------------------------

Earlier runs stopped with 'timestep too small' at one corner or another, each time naming an HBT of the clock
tree (the receiver's input pair, the root buffer's cascode or a leaf follower). Every stop we reproduced was a
Newton failure on a step of 4.5 to 5 ps through the clock tree: 12.44 ns into the slow_hot transfer run with
trapezoidal integration and ``reltol=1e-4``, as in CI, 5.42 ns into a fast_cold transfer run with trapezoidal
integration and 1.26 ns into a fast_cold spectrum run with Gear integration, both at the default reltol. Newton
then failed on every shorter step that ngspice tried, down to 6e-24 s.

We could not tie the stop to one junction. With the clock common mode 0.7 V lower, which keeps the receiver's
base-collector junctions reverse biased, the run stopped on the same step. Self-heating off in the clock tree or
in any other group of cells, a plain resistor for the on-chip termination, KLU and a higher Newton iteration
limit did not help either. Where the steps fell did matter: the run went through with the clock shifted by 1 ps
(0.1 ps was not enough), with the step held to 4.9 or 2.5 ps, or with backward Euler integration. The settings
tried before differed only in where their steps happened to fall, which is why each stopped at some corner and
ran at others.

Every bench now uses Gear integration with ``reltol=1e-4`` (the configuration's spice options), and the
whole-circuit benches hold the step to 2.5 ps. The slow_hot and fast_cold cases above run through with that
limit, and the transfer and spectrum benches ran at all four corners within 0.15 dB and 1 mW of the earlier
figures (``signoff sim`` runs of the schematic).

Clock ripple at the output
--------------------------

The first transfer run at tt converted two codes wrongly: the single-sample full-scale pulses read 64 and -1.
The output carried a ripple of about 1.7 LSB at the clock rate. The retiming latches' outputs move by up to
160 mV at each clock edge, their followers pass that on, and the pre-driver tail drain follows. The tail's drain
capacitance then modulates the pre-driver current, so the common mode of the switch bases moved by 30 to 60 mV.
Each switch emitter followed and charged its tail capacitance through the on switch. A MIM capacitor from
each pre-driver's common-mode node to VCC halves the output ripple (scratch run at tt, 1.9 to 2.6 ns) and holds
the switch-base common mode to within about 7 mV.

With the common-mode capacitor in place, the transfer bench still reads 1.07 LSB of ripple at a static full-scale
code at tt on the schematic (15 mV, ``ripple_lsb``) and 1.24 LSB with the extracted core (CI run), mostly at twice
the clock rate. At each clock edge the slave latch of every
retiming flop hands its tail current between its track and hold pairs, and its low output dips by about 180 mV
although its data does not change. The follower passes the dip on, and the pre-driver's low output, the base of
the off switch, moves by 71 mV while its high output moves by 8 mV. The on switch's emitter follows its base by
7 mV and charges its node through the on switch, and the off switch couples its base swing into the other ladder
through its base-collector capacitance. At full scale every switch is on towards OUTN, so all 20 add up: OUTN
moves by 25 mV and OUTP by 11 mV (scratch run at tt, schematic). The ripple aliases to DC in the SFDR
measurement, so no locked row sees it, but it is a clock spur on the modulator's drive.

The dip has one cause in the latch and one in the pre-driver. The slave latch's tail node is the common emitter
of its clock pair, so it follows the higher of the two clock inputs and falls by about a quarter of the clock
swing at every crossing. The tail's hv NMOS (``m=10``, 100 um of width) has a large drain capacitance, and while
the node falls that capacitance takes part of the tail current away from the pairs, so both outputs rise and the
low one by the most. In the pre-driver the same happens with the on device's base: its emitter follows the dip,
and the drain capacitance of the ``m=32`` tail takes or gives current at twice the clock rate, which moves the
pre-driver's low output.

An own row now holds the ripple at 0.5 LSB at every corner. Three attempts were recorded, each a scratch copy of
the burst deck held at code 63 with every pin at 3 (extracted core, schematic cells before the power cuts below,
1.6 to 2.6 ns folded onto one clock period), against 15.5 mV of ripple at tt and 19.5 mV at slow_cold without a
change. A larger common-mode capacitor in the pre-driver (2.5 pF for 1.8 pF) took only 0.8 mV off at tt and was
dropped, and so was a half-size tail NMOS behind the resistor of the third attempt (no change).

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt, mV
     - slow_cold, mV
   * - 1: rppd between each tail and its hv NMOS, 48 ohm in the pre-driver and 100 ohm in the latch
     - 8.4
     - 10.0
   * - 2: as 1, with 205 ohm in the latch
     - 7.1
     - 8.2
   * - 3: as 2, with 70 ohm in the pre-driver (kept)
     - 6.8
     - 8.0

The resistor keeps the NMOS drain capacitance behind it, so the common emitter sees a resistance instead of a
capacitance at the clock's harmonics. The drop (0.21 V in the latch, 0.22 V in the pre-drivers) comes out of the
NMOS drain, which keeps 0.3 V or more at slow_cold. At slow_cold the latch swing falls by 5 % with it, which the
transfer bench tolerates. With every other change of this build in place (``signoff sim`` of the transfer bench
at the four corners, schematic cells around the extracted core with the wiring loads below) the ripple reads
0.49, 0.56, 0.51 and 0.50 LSB at tt, slow_cold, slow_hot and fast_cold, where it read 1.24 to 1.49 LSB. The row is
met at tt and missed by up to 0.06 LSB at the others, so it stands in signoff/pending with its best figures.
Larger resistors would take the latch tails out of saturation at slow_cold.

Overshoot after full-scale steps
--------------------------------

With the ripple fixed, the transfer bench met every code at tt but missed 7 at slow_cold and 10 at slow_hot. All
of them were the first sample after a step of 42 or 63 codes, which read one code beyond its level (64 or -1).
The window average of that sample sat 0.76 LSB above the settled level at slow_hot and recovered by the next
sample. The pre-driver output rose in 27 ps through its 187 ohm load but fell in 13 ps through its transistor, so
the switch-base common mode dipped at every edge. The tail nodes followed the dip and then charged their Nx=10
tail devices through the on switches, which shows as an overshoot when all 20 switches move at once. Four times
more decoupling on the column base lines changed nothing. The pre-driver now runs at 3.2 mA with 94 ohm loads
and a 180 ohm common-mode resistor, which keeps both levels and halves the rise time. In a scratch run at
slow_hot (1.6 to 2.8 ns) the first sample after 0 to 63 then read 0.13 LSB high and after 63 to 0 0.31 LSB low.
The cost is 32 mA more supply current.

SOA messages of the MOS models during Newton steps
--------------------------------------------------

The PSP models print their SOA messages at every evaluation, including the Newton steps of an operating-point
search and of each DC sweep point. A slopes run at tt printed 93 messages (hv PMOS Vdb of 1.73 V, LV NMOS Vgd of
1.60 V) while the solved sweep points never pass 1.42 V and 1.20 V on those devices. ``scripts/soa.py`` counts
MOS messages only after the first solved operating point, which removes the operating-point search, but it
cannot tell a Newton step of a later sweep point from a solved one.

The linearity and slopes benches therefore read the voltages themselves. Each deck writes every node at every
sweep step (``.save nointernals``, four decimals, about 12 MB a run), and ``scripts/static_soa.py`` takes the
PDK's MOS and HBT instances and their nodes from the run's own netlist, so an extracted core is read the same
way. At the 64 whole steps it compares the terminal voltages with the PDK's model cards (``VGS_MAX`` to
``VSB_MAX`` of the PSP cards, ``vbe_max``, ``vbc_max`` and ``vce_max`` of npn13G2) and prints ``soa_warnings``
with the least margin of each class. The least margins over both benches were 0.10 V (npn13G2 Vce, slow_cold)
and 0.045 V (hv PMOS Vdb, fast_cold) in ``signoff sim`` runs of the schematic with no mismatch.
``scripts/soa.py`` now counts messages in transients only.

Junction areas of the MOS devices
---------------------------------

The leaf cells leave ``as``, ``ad``, ``ps`` and ``pd`` unset. The PDK's MOS subcircuits compute them from ``w``
and ``ng`` whenever ``as`` is zero, so every MOS is simulated with junction areas. A value given by hand would be
used as it stands and would not follow the finger count.

A column low at every pin code
------------------------------

The slope error was first read with each column against its own slope at pin code 3. A column whose current is
low at every pin code then cancels out, and the planted bias fault (one of the 21 column-2 reference instances
with half its emitter resistor) read 0.94 % at tt. Each column is now read against the mean slope of all four
at pin code 3, as the programmed ratio between columns, and the same fault reads 3.55 %, 3.68 %, 3.87 % and
3.46 % at tt, slow_cold, slow_hot and fast_cold (``signoff sim`` of the slopes bench on a patched copy,
schematic). The fault-free figure is 0.59 % at tt.

Drawn core
----------

The core is drawn by ``layout/core.tcl`` in Magic from the PDK's own devices. ``sg13g2_pr.gds`` holds only an
Nx=1 npn13G2, and splitting the Nx=4 switches and Nx=10 tails into single-emitter copies would multiply the
device count of the whole-circuit transients. ``layout/devices.py`` therefore writes the PDK's KLayout PCells
(npn13G2 with Nx=1, 4 and 10, the rsil unit and the rppd emitter resistor) into a GDS, which Magic reads after
``gds readonly true``. In each quad the four columns' pairs sit side by side in the order 0 1 2 3 with a dummy
switch at both ends, and the four tails of each pair sit under it, each with its rppd right below. The dummies
stay in the extracted netlist (twelve npn13G2 with every terminal on VSS and two rsil from VCC to VCC) and are
dropped by LVS.

The tap quad is one row of eight Nx=1 switches at an 8 um pitch, placed under the ladders between the two
output trunks: a dummy, the three crossed pairs and a dummy. The quads were moved down by 8.5 um to make room
for it. Its tails stay schematic, so each pair's emitter link is a core port (te1 to te3), labelled on Metal2
between the pair, and the six bases are labelled on their Metal1 stubs like the switch bases of the quads. The
``core_static`` bench holds every tap pair at a delayed symbol of 0 and sinks 20 uA from each emitter, so the
tap adds the same current to OUTN at both codes and leaves the full scale unchanged.

The first cut wired the rppd feet to VSS through 3 um wide Metal2 edges to one label at the bottom left. A rough
lumped model of that return gave a full scale 32 % low, 0.48 LSB of INL and 0.62 LSB of DNL, none of which the
capacitance-only extraction would show. The feet now return through Metal1 strips, a Metal3 plate per tail row
and TopMetal straps over all five quads.

Wide-line spacing of the drawn core
-----------------------------------

Three spacing rules of the kit's rule deck grow with the width and run of a line. On Metal1, a line wider
than 0.3 um needs 0.22 um over a run of more than 1 um (M1.e), and one wider than 10 um needs 0.6 um over
more than 10 um (M1.f). On TopMetal2, a line wider than 5 um needs 5 um over more than 50 um (TM2.bR, a
recommended rule). The core keeps them in three places:

* Each tail row's supply strip keeps 0.3 um from the collector plates of the tails below it.
* The junction stacks of the p0 and n0 trunks stay on their node plates where the TopMetal1 trunk overhangs
  the plate, so their Metal1 keeps 0.7 um from the supply plate of the next column.
* Where two supply straps run side by side, on the ladder and over the quads, their TopMetal2 is narrower than
  their TopMetal1, so it keeps 5 um apart. TopMetal1 keeps 2 or 2.2 um.

The sign-off command runs the kit's KLayout deck, which does not report these three rules. It measures a
line's wide part against the whole layer with KLayout's shielding on, and the line's own edges lie on those of
its wide part. In scratch runs on the drawn GDS (not the extraction) of commit 92bd521, the deck's form of the
check found nothing and the same check with shielding off found 60 M1.e, 2 M1.f and 5 TM2.bR places. On the drawn
GDS of the commit that added this section, the latter finds none, and none for the wide-line rules of Metal2 to
Metal5 (Mn.e and Mn.f) on the core or the retiming slice. That scratch check is kept outside the project, and CI
does not run it.

Ladder and emitter wiring resistance
------------------------------------

The extraction of the drawn core holds capacitance only, so no simulation sees the resistance of
its wiring. We draw the ladder so that its joints stay near 0.1 % of a 25 ohm unit (25 mohm), and
check what is left with worked figures and a scratch simulation.

Each ladder side has its 11 units and 12 dummies in five rows on a 4.35 um half-pitch grid, all
upright, with a dummy at both ends of every row and OUTN mirrored from OUTP. Units that share a
node face each other end to end across a 0.3 um poly gap, and the joint is a Metal1 plate over both
heads that reaches 8 um over the bodies. At a node with three heads (n0, n1, n2) one unit faces the
halves of the two others, and the plate also carries Metal2 and Metal3 with via farms. A single row
of side-by-side bars would need lateral bridges and Metal2 links instead, which came to 67 mohm and
about 0.4 ohm in the first cut. Every supply head faces a Metal1 plate with Metal1 to Metal5 via
farms, and the plates are tied by TopMetal1 and TopMetal2 straps. R5 is the one leg that hangs from
the bottom of the array, because the legs of n1 and n2 cannot both hang from the top.

Each rppd sits right under its tail. The Metal1 plate that carries the rppd head, with the cell's Metal2
emitter strap over it and a Via1 farm between them, reaches half way down over the rppd body, so the current
reaches the 4 um head from both sides. The foot takes the lower half of the body in the same way, with Via1 and
Via2 farms up to a Metal3 strip across the tail row, and the strips return through TopMetal straps that run
between the collector trunks over all five quads.

The figures come from a finite-difference solution of the metal sheets, with each contact bar
injecting its current evenly, and the sheet and via values of the kit's Magic extraction file.
Via1 to Via4 count 9 ohm a cut (20 ohm at the high-end corner) and TopVia1 2.2 ohm (4.0 ohm).

=============================================================  ==========  ===============
Path                                                           typ (mohm)  high-end (mohm)
=============================================================  ==========  ===============
End-to-end joint inside a 2R leg (R1-R2, R3-R4, R5-R6, R7-R8)  7.6         9.3
Three-head node, single head to either head of the pair        23.8        31.3
Three-head node, between the two heads of the pair             49.2        66.6
Supply heads R1 and R3 to the TopMetal straps                  37          59
Supply head R7 to the top of the TopMetal straps               57          89
Supply head R5 to the top of the TopMetal straps               70          104
Tail emitter strap to its rppd head                            62          100
rppd foot to the TopMetal return, per tail (second layout)     257 to 296
=============================================================  ==========  ===============

The two node figures give a star of about 25 mohm (33 mohm) for each head of the pair and about
zero for the single head. The Via1 cuts inside the npn13G2 cell (80 cuts, 0.11 ohm) belong to the
kit cell and are not counted. The collector trunks and the switch emitter nodes are fed by current
sources, so their resistance does not matter, and the wire from n3 to the load is in series with
the load, which leaves the binary weights unchanged.

The foot figure was solved for the second layout, whose foot farms were smaller, so it bounds the present one
from above. Every path that is left above 25 mohm starts at a contact bar in Metal1. With Metal2 taken as ideal,
Metal1 and the Via1 farm alone give 21 mohm for a supply head, 50 mohm for the rppd head and 57 mohm for the
rppd foot (typ), and more upper metal over the three-head node gives 48.9 mohm between the pair heads against
49.2. The two node figures give a star of about 25 mohm (33 mohm) for each head of the pair. The tail figures are
in series with the 342 ohm degeneration, where 0.1 % is 342 mohm.

Three layouts were solved against the 25 mohm figure. The first (one row of side-by-side units, Metal2 links)
had 67 mohm bridges and 0.4 ohm series links. The second is the ladder described above. The third brought the
tail emitter from 107 to 62 mohm, which is kept, and the foot return to 108 to 121 mohm with Metal5 plates and
TopMetal straps over the collector trunks, which is not kept, because every fF over a trunk loads a ladder node
(see the next section). The ladder and supply-head paths stay above 25 mohm in every attempt, at the floors given
above, so the figure is listed as not met in signoff/pending.

The paths above 25 mohm were checked in simulation. A scratch copy of the extracted core netlist got the solved
figures as resistors at their device terminals, and a static sweep of all 64 codes at tt (equal nominal
currents, 50 ohm loads) was compared with the unmodified netlist (full scale 0.88287 V, INL 0.0004 LSB).

=====================================  ===============  ================  ================
Resistors inserted                     Full scale       INL change (LSB)  DNL change (LSB)
=====================================  ===============  ================  ================
Ladder and tail emitter, typ           +0.07 %          0.003             0.006
Ladder, tail emitter and the second    -0.24 %          0.005             0.009
layout's foot return, typ
=====================================  ===============  ================  ================

The ladder is not one row of side-by-side bars, as first planned, but five rows of upright units on
each side, every row with a dummy at both ends. The upper metal over the unit ends is not the same for every unit
(Metal2 and Metal3 at the nodes, Metal2 to Metal5 at the supply heads, Metal1 alone inside the 2R legs). Its
effect on matching has not been measured.

Ladder node capacitance of the drawn core
-----------------------------------------

The first whole run with the extracted core (``.ci/run`` on a clean clone of the commit that drew it) missed
codes that the schematic had converted: 4 at tt and 18 at slow_hot in the transfer bench and 3 in the burst
bench. Every miss was a sample after a step of 42 or 63 codes that read 0.4 to 0.9 LSB short of its level, so
the output settled more slowly. The extraction gave the ladder nodes 200 to 334 fF each (n0 the most, the
output nodes 200 fF), where the schematic had carried an estimate of 40 fF. Each Metal4 collector trunk ran the
full height of the five quads whatever quad it served, so the output trunk, which serves only the top quad, ran
400 um past quads that it never touches, and the trunks of n0 and n1 ran side by side at 0.4 um.

Each trunk now ends at the lowest quad that it serves, and the trunks run on TopMetal1, well apart, for their
current density (collector path current density, below). The output nodes fell to 67 to 71 fF, n2 to 109, n1 to 139 and n0 to
212 fF (``signoff extract``), and the transfer bench converted every code at all four corners in the CI run of
this build. The worst sample is the first 63 after a long run of code 0, which reads 0.17 LSB short at tt and
0.27 LSB short at slow_hot.

The tap quad loads the output nodes as well. With it, the extraction gives outp 77 fF and outn 83 fF, against
67 and 71 fF without it (``signoff run signoff/core.toml`` before and after). Of the 10 and 12 fF added, 4 and 6
fF are to VSS, 1.8 fF is between outp and outn, 2 fF is to the nearby trunks of p0 and p2 (n0 and n2) and 1.2
and 1.7 fF are to the tap emitters. Part of it is the 8.5 um that every trunk grew to reach the moved quads. A
scratch layout with the quads moved down 12 um and no tap row gave 3.3 fF more on each output, and a first tap
row at a 10 um pitch, with 2 um straps and 12 um of extra trunk, gave 83 and 88 fF. The tap emitters te1 to te3
get 2.2 to 2.6 fF each. The transfer and spectrum benches have not been run with the tap quad in the core.

The extracted core also costs SFDR. At slow_hot the spectrum bench read 40.2 dBc with the shortened Metal4
trunks and reads 41.2 dBc with the TopMetal1 trunks (CI run), against 45.7 dBc on the schematic with no
wiring load, 45.7 dBc with 34 fF added on every switch emitter node (the extracted figure) and 44.0 dBc with the earlier 40 fF estimate on the ladder nodes (``signoff sim`` runs). With the Metal4
trunks the largest spurs sat in bins 63 and 53, which are the 11th and 7th harmonics folded, so the loss comes from
code-dependent settling of the heavier ladder nodes, not from the switch emitters. The limit of 38 dBc is met,
and the stretch goal of 45 dBc is not at slow_hot.

Collector path current density
------------------------------

Every switch of a column carries the column's unit current, 3.45 mA at pin code 7. A static code
can steer all of a node's switches to one side, so the collector path is checked at DC against the
limits of the process specification (11 years at 105 C): 1 mA/um on Metal1, 2 mA/um on Metal2 to
Metal5, 15 mA/um on TopMetal1, 0.4 mA per Via1 to Via4 cut and 1.4 mA per TopVia1 cut. The P side
is listed; the N side is its mirror image and has the same widths and cut counts. Cut counts are
taken from the written GDS (``build/core.gds``) inside the trunk's own width, so vias of the node
plates next to it are not counted.

A Metal3 collector strap carries the collectors between its far end and the landing. The strap
therefore widens in steps towards the landing (2.5, 4.5 and 6 um past one, two and three
collectors). Node p0 serves the carry and bit 0 quads, so its trunk carries 27.6 mA while each of
its two landings carries 13.8 mA.

A tap switch carries at most 1.03 mA (TAP = 7 and the bleed). The tap collectors land on the output trunks
between the bit-3 quad and the junction. At a static code the two never fill one trunk together (13.8 mA at
most), but a flop can hold any state (with the clock stopped, for example), so the bit-3 quad and all three tap
pairs can send 13.8 + 3.1 = 16.9 mA into one output at once. The trunk is therefore widened to 5 um on Metal4 and Metal5 from
the tap landing up to the junction.

=============================================  ========  ==================  =========  ======
Path                                           Current   Drawn               Limit      Margin
=============================================  ========  ==================  =========  ======
Collector finger, Metal1                       3.45 mA   7.4 um              7.4 mA     2.14
Collector Via1 and Via2, each                  3.45 mA   60 cuts             24.0 mA    6.96
Strap, Metal3, past one collector              3.45 mA   2.5 um              5.0 mA     1.45
Strap, Metal3, past two collectors             6.9 mA    4.5 um              9.0 mA     1.30
Strap, Metal3, past three collectors           10.35 mA  6.0 um              12.0 mA    1.16
Landing Via3 and Via4, p1 and p2               13.8 mA   48 cuts             19.2 mA    1.39
Landing Via3 and Via4, p0 (per quad)           13.8 mA   60 cuts             24.0 mA    1.74
Landing TopVia1, p0, p1 and p2                 13.8 mA   12 cuts             16.8 mA    1.22
Landing Via3 and Via4, outp                    13.8 mA   84 cuts             33.6 mA    2.43
Trunk over the quads, TopMetal1, p0            27.6 mA   2.6 um              39.0 mA    1.41
Trunk over the quads, TopMetal1, p1            13.8 mA   2.1 um              31.5 mA    2.28
Trunk over the quads, TopMetal1, p2            13.8 mA   2.1 um              31.5 mA    2.28
Trunk over the ladder, TopMetal1, p0           27.6 mA   2.6 um              39.0 mA    1.41
Trunk over the ladder, TopMetal1, p1           13.8 mA   2.1 um              31.5 mA    2.28
Trunk over the ladder, TopMetal1, p2           13.8 mA   2.1 um              31.5 mA    2.28
Junction TopVia1, p0                           27.6 mA   36 cuts             50.4 mA    1.83
Trunk, Metal4 and Metal5, outp, below the tap  13.8 mA   3.8 um + 3.8 um     15.2 mA    1.10
Trunk, Metal4 and Metal5, outp, above the tap  16.9 mA   5.0 um + 5.0 um     20.0 mA    1.18
Junction Via1 and Via2, p0                     27.6 mA   136 cuts            54.4 mA    1.97
Junction Via3 and Via4, p0                     27.6 mA   165 cuts            66.0 mA    2.39
Junction Via3, p1                              13.8 mA   198 cuts            79.2 mA    5.74
Junction Via3, p2                              13.8 mA   165 cuts            66.0 mA    4.78
Junction Via1 to Via4, outp                    16.9 mA   77 cuts             30.8 mA    1.82
Tap collector finger, Metal1                   1.03 mA   1.85 um             1.85 mA    1.80
Tap collector Via1 and Via2, each              1.03 mA   12 cuts             4.8 mA     4.66
Tap strap, Metal3, past two collectors         2.06 mA   1.4 um              2.8 mA     1.36
Tap landing Via3 and Via4, outp                3.09 mA   33 cuts             13.2 mA    4.27
=============================================  ========  ==================  =========  ======

The first cut ran the trunks on Metal4 at 2.3 to 3 um and the straps on Metal3 at 2.5 um, three to six
times over the limit. The trunks now run on TopMetal1 from each trunk's lowest quad to its ladder junction, so
supply strap B over the ladder gives up its TopMetal1 in the trunk band and keeps its TopMetal2. The supply-head
figures of the previous section were solved before that change and do not include it. The table is the
layout as drawn, with cut counts read from its GDS in a scratch run, and it is not a check that CI repeats. The
TopVia1 cuts at the p1 and p2 junctions, where those trunks now arrive on TopMetal1, were not counted.

The collector contacts inside the ``npn13G2`` PCell (four bar contacts of 1.65 um by 0.16 um per
switch) are not covered by the specification's per-cut figure for square contacts and are not
part of this table, and neither are the contact bars of the rsil and rppd heads. Both are the PDK's own
cells, and their rating against the per-cut figure has not been checked.

Planted retiming fault with the extracted core
----------------------------------------------

The retiming fault was first planted as the slave latch of the column 1 b3 flop clocked like its master. On the
schematic core the burst bench then read 16 code errors, but with the extracted core the transient operating
point of the faulty copy did not solve ('timestep too small' at the initial time point, in the clock
receiver's input pair), and a run that stops is no catch. The fault is now planted as the master of that flop
clocked like its slave, which puts the two latches in phase just the same, and the burst bench reads 16 code
errors with the extracted core (``signoff sim`` on a patched copy, tt). The unfaulted macro solved its
operating point in every run of this build, but the stop names the same clock receiver device as the earlier
'timestep too small' stops, so its operating point is not robust.

Crossed corners
---------------

Each block's shortest bench was run once at seven crossings of process, supply and temperature that the
specification's ranges allow (0 to 85 C, VCC 2.375 to 2.625 V), outside CI. The table is the rerun on the macro
with the pre-emphasis tap, the light master latches, the carry-hold replica and the ripple fixes, made with
``signoff sim --samples 0`` on 2026-12-20. Every bench simulates the leaf cells from their schematics, around the
extracted core wherever the bench holds the core, except ``core_static``, which simulates the extracted core alone.
Each crossing was added as a corner of a scratch configuration that includes the sign-off one, with the logic
supply at 1.08, 1.2 and 1.32 V for VCC at 2.375, 2.5 and 2.625 V, as at the sign-off corners. Temperature is 27 C
and VCC 2.5 V where the column does not say otherwise, and typ RC means typical rsil and capacitors.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss/wcs, bcs RC
     - ff/bcs, wcs RC
     - ff/bcs, 85 C, 2.375 V
     - ss/wcs, 0 C, 2.625 V
     - ss MOS, bcs HBT, typ RC
     - ff MOS, wcs HBT, typ RC
     - ff/bcs, 85 C, 2.625 V
   * - encoder errors (0), least tail drain V (at least 0.4)
     - 0, 0.638
     - 0, 0.686
     - 0, 0.661
     - 0, 0.720
     - 0, 0.688
     - 0, 0.636
     - 0, 0.908
   * - burst code errors (0), power mW, every pin at 7
     - 0, 668
     - 0, 687
     - 0, 647
     - 0, 710
     - 0, 683 (at 27.1 C)
     - 0, 672
     - 0, 728
   * - full scale Vppd (at least 0.7)
     - 0.816
     - 0.970
     - 0.913
     - 0.910
     - 0.909
     - 0.884
     - 0.917
   * - switch Vce V, pin code 3 (at most 1.5)
     - 1.378
     - 1.465
     - 1.312
     - **1.505**
     - 1.408
     - 1.435
     - 1.319
   * - slope error % (at most 3)
     - 0.82
     - 0.46
     - 0.72
     - 0.64
     - 0.49
     - 0.79
     - 0.86
   * - on-switch Vbc V (at most 0.31), tail Vce V (at least 0.4)
     - 0.133, 0.839
     - 0.179, 0.690
     - 0.207, 0.773
     - 0.107, 0.778
     - 0.146, 0.777
     - 0.130, 0.753
     - 0.192, 1.015
   * - static SOA counts, linearity and slopes (0), least margin V
     - 0, 0, 0.199
     - 0, 0, 0.116
     - 0, 0, 0.267
     - 0, 0, 0.071
     - 0, 0, 0.173
     - 0, 0, 0.141
     - 0, 0, 0.141
   * - ``core_static`` full scale Vppd (at least 0.7), extracted
     - 0.803
     - 0.950
     - 0.899
     - 0.890
     - 0.894
     - 0.865
     - 0.900
   * - tap errors (0), power mW, every pin and TAP at 7
     - 0, 675
     - 0, 695
     - 0, 654
     - 0, 717
     - 0, 690 (at 27.1 C)
     - 0, 679
     - 0, 735
   * - tap weight error % (at most 3)
     - 1.27
     - 0.99
     - 0.75
     - 0.45
     - 0.74
     - 0.95
     - 0.56
   * - tap weight static SOA count (0), least margin V
     - 0, 0.198
     - 0, 0.116
     - 0, 0.267
     - 0, 0.071
     - 0, 0.173
     - 0, 0.141
     - 0, 0.152

The tap bench runs a PAM-4 burst with every symbol pair at TAP = 7 and every pin at 7. The tap weight bench
solves TAP = 0 to 7 at pin code 3 and TAP = 7 with every pin at 7, so both TAP = 1 and 7 are read. Every error
count and every SOA count is 0 wherever a bench ran, the PDK's messages in the transient benches as well as the
kit's limits at the solved points of the static ones. Full scale, slope error, tap weight error, encoder headroom,
on-switch Vbc and tail Vce hold at every crossing. The worst tap sample sits 0.86 LSB_se from its level at ff MOS
with wcs HBT and 0.80 LSB_se at ss/wcs, 0 C and 2.625 V, where an error is more than 1 LSB_se.

One budget is broken, power runs over the typical limit at the high supply, and two runs failed:

* At ss/wcs, 0 C and 2.625 V the off carry switch of column 3 (``xcarry_xq3n`` in the core) has 1.505 V of Vce
  at code 0 with every pin at 3, over the 1.5 V switch budget. With every pin at 7 it reaches 1.529 V, and with
  every pin and TAP at 7 the tap switch ``xtap_xq3n`` reaches 1.510 V as well. The PDK's vce_max is 1.6 V, so no
  SOA count is raised, but this is the least margin of any crossing (0.071 V). The first run of this table, before
  the tap, read 1.492 V here at pin code 3, and 1.512 V for the off carry switch with every pin at 7.
* With VCC at 2.625 V the supply power with every pin at 7 is over 700 mW: 710 mW (burst) and 717 mW (tap,
  TAP = 7) at ss/wcs and 0 C, 728 and 735 mW at ff/bcs and 85 C. The power limit is stated at typical, where the
  same two benches read 679 and 686 mW (tt, same day).
* At ss MOS with bcs HBT and typ RC the burst and tap benches did not run. The operating point found no solution
  (the HBT self-heating limiter received NaN, and gmin and source stepping failed), and the transient's own start
  then stopped with 'timestep too small'. Both decks ran through at 27.1 C, and the table gives those figures in
  that column. The static benches ran at 27 C. The burst bench converged at this crossing in the first run of
  this table, so the operating point of the whole macro has become marginal here.

At ff/bcs, 85 C and 2.625 V every hv PMOS output of the column mirrors reached a drain-bulk voltage of 1.646 V
at pin code 0 in the first run of this table, against the PDK's ``VDB_MAX`` of 1.6 V. The case sits at no
sign-off corner, which is why no row caught it. The cascodes of the next section hold it to 1.460 V in this run,
which is the least margin of the crossing (0.141 V, ``xbias.xp0_1`` on the slopes bench).

With the tap range set in the tap reference, the design review (finding 20) found empty tap tails with their
collectors over vce_max at TAP = 0, and tap mirror outputs at 1.68 and 1.61 V of Vdb at TAP = 1 and 2 in this
case. The range is now set in the tails, and every tap device stays inside the kit's limits at every TAP
code. The figures below are read from the tap weight bench's solved points at the steps of each TAP code, against
the same kit limits as its SOA row. The tap reference runs at a constant current, so its mirror's Vdb does not
move with TAP.

.. list-table::
   :header-rows: 1

   * - ff/bcs, 85 C, 2.625 V
     - TAP = 0, pin code 3
     - TAP = 1, pin code 3
     - TAP = 7, pin code 3
     - TAP = 7, every pin at 7
   * - tap switch Vce, largest, V (budget 1.5)
     - 0.952
     - 1.018
     - 1.094
     - 1.331
   * - tap switch Vbc, largest, V
     - -0.275
     - -0.264
     - -0.200
     - 0.264
   * - tap tail collector (``te1`` to ``te3``), V
     - 1.439
     - 1.373
     - 1.297
     - 1.294 to 1.300
   * - least Vce of a conducting tail unit or bleed, V
     - 1.241
     - 1.175
     - 1.099
     - 1.096
   * - tap reference hv PMOS Vdb, largest, V (``VDB_MAX`` 1.6)
     - 1.447
     - 1.447
     - 1.447
     - 1.449
   * - kit limits exceeded, tap devices and whole bench
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0

The least margin of the whole tap weight bench here is 0.152 V, at the tap reference's first mirror output
(``xtapref.xpt_1``, Vdb 1.449 V). The tap bench at the same case reads 0 tap errors, 0 SOA messages and 735 mW
at TAP = 7.

Rerun on the build with the new carry hold and the shunt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two open cases were run again on 2026-12-21, after the carry hold replica was rebuilt of the pre-driver's own
units, with a fixture that had a 100 Gohm shunt on every node and its TAP pins at their code from t = 0. That
fixture change was not kept (operating point at every setting), and the operating point bench ran before it
took a setting again with the sparse solver where KLU fails. Each run is
``signoff sim --samples 0`` of one bench, with the crossing added as a corner of a scratch configuration as above,
and simulates the schematic cells around the extracted core. The wall times were taken with two of these runs
side by side on a machine shared with other work.

.. list-table::
   :header-rows: 1

   * - Case
     - Bench
     - Figures
     - Wall time
   * - ss/wcs, 0 C, 2.625 V
     - slopes
     - vce_max_switch 1.506 V at the held carry switch ``xcarry_xq3n``, code 0 with every pin at 7 (1.482 V at
       pin code 3), slope error 0.64 %, tail Vce 0.802 V, on-switch Vbc 0.107 V, 0 SOA counts, least margin 0.095 V
     - 133 s
   * - ss/wcs, 0 C, 2.625 V
     - tap_weights
     - tap_vce_max 1.510 V at the off device of every tap pair (``xtap_xq1n`` to ``xtap_xq3n``), code 0 with every
       pin and TAP at 7 and the previous symbol at 3, tap weight error 0.45 %, 0 SOA counts, least margin 0.090 V
     - 76 s
   * - ss/wcs, 0 C, 2.625 V
     - operating_point
     - 0 failed settings, vce_max_switch 1.495 V at ``xbit0_xq1n`` (P0 to P3 = 7, 7, 0, 0, TAP = 4, code 0), and
       1.495 V at ``xcarry_xq3n`` with every pin and TAP at 7, 0 SOA warnings
     - 662 s
   * - ss MOS, bcs HBT, typ RC, 27 C
     - operating_point
     - 2 failed settings of 12 (every pin and TAP at 1, and every pin and TAP at 5, code 0 in both),
       vce_max_switch 1.399 V over the other ten at ``xbit0_xq1n`` (P0 to P3 = 7, 7, 0, 0, TAP = 4, code 0),
       0 SOA warnings
     - 737 s
   * - ss MOS, bcs HBT, typ RC, 27 C
     - burst
     - 0 code errors, 683 mW, 0 SOA warnings
     - 225 s
   * - ss MOS, bcs HBT, typ RC, 27 C
     - tap
     - 0 tap errors (worst sample 0.45 LSB_se from its level), 690 mW, 0 SOA warnings
     - 301 s

The new replica took 23 mV off the held carry switch in the cold case (1.529 to 1.506 V with every pin at 7),
which is not enough for the 1.5 V budget. The tap switches read as before. Their worst case comes when the tap
pairs and the main code steer to the same output, so the off tap device's collector is the output that carries no
current (code 0 with the previous symbol at 3 on the tap weight bench). Each setting of the operating point bench
holds one static code, and its previous symbol is that same code, so the tap pairs always steer to the other
output there. This is why that bench stays under the budget at this case. The linearity bench was not rerun.

At ss MOS with bcs HBT both whole-circuit benches solved at 27 C exactly with that fixture, with the figures of
the 27.1 C runs. The fixture as kept was not rerun there. The operating point is still marginal with KLU. In both
failed settings the HBT self-heating limiter received NaN, gmin stepping and then source stepping failed (the
bench's first failure line is "Warning: source stepping failed"), and the transient's own start stopped with
'timestep too small', as at the sign-off corners before the sparse solver's second try.

Cascodes on the column mirror outputs
-------------------------------------

At ff MOS with bcs HBT, res and cap, 85 C and VCC 2.625 V, the column references sit lowest (vb 0.80 V at pin
code 0) and each mirror output PMOS had 1.646 V of Vsd. With its bulk at its own source this is also its Vdb,
over the PDK's VDB_MAX of 1.6 V (192 device-limit-code counts on the slopes bench). A drain resistor cannot fix
it, because its drop grows with the pin code while the excess is at pin code 0, and slow_cold at pin code 7
leaves each output only 0.74 V.

Each of the 24 outputs now has its own hv PMOS cascode (``XPCk_1`` to ``XPCk_6``, ``w=120u l=0.6u ng=12``),
bulk at its own source, between the mirror output and vb_k. Its gate sits on the emitter foot of the column's
first fixed segment (``segmentk_1``, 0.28 V at ff and 85 C, 0.33 V at slow_cold), which costs no current and
does not load the mirror. The cascode then sits one Vsg above that foot, so it takes 0.14 V or more of the
drain voltage at the crossed case and is pushed into triode at slow_cold, where the mirror output keeps 0.52 V
of Vsd at pin code 7.

The length sets the trade between the two ends. All runs below are ``signoff sim --samples 0`` on 2026-12-20,
schematic, with the cascode gate on ``segmentk_1``.

.. list-table::
   :header-rows: 1

   * - Cascode
     - ff/bcs, 85 C, 2.625 V: hv PMOS Vdb, V
     - slow_cold: mirror output Vsd at pin code 7, V
     - slow_cold: slope error %
   * - none (before)
     - 1.646
     - 0.742
     - 0.69
   * - ``l=1u``
     - 1.367
     - 0.42
     - 0.87
   * - ``l=0.45u``
     - 1.509
     - 0.57
     - 0.71
   * - ``l=0.6u`` (kept)
     - 1.459
     - 0.52
     - 0.74

At ``l=1u`` the mirror output loses 0.18 % of current at pin code 7 and slow_cold. At ``l=0.45u`` the crossed
case keeps only 91 mV of margin, which we judged too little for mismatch. The unit currents, their ratio and the
mirror instances are unchanged, and the sign-off corners move by at most 0.08 % of slope error. The 24 new
instances changed every mismatch sample's draw, so the worst of the 20 INL samples moved from 0.26 to 0.32 LSB
(slow_hot) while the mean stayed at 0.12 to 0.13 LSB (CI runs of commits 0d01717 and 6eb8371).

With the cascodes, the crossed case reads 0 SOA counts on the slopes and linearity benches, an hv PMOS margin
of 0.141 V, 0.86 % slope error and 1.026 V of least tail Vce (``signoff sim --samples 0``, schematic, 2026-12-20).
The bias fault still reads 3.55 % on the slopes bench and 3.36 % on the model bench at tt. The crossed-corner
table above has every bench at this case, rerun after the tap was added.

Model currents read beside the reset code
-----------------------------------------

The model bench first read each column's unit current at pin code P with all four columns at P. Compared with
the transistors at (7, 0, 0, 0), the model then read 0.147 LSB of INL error at slow_hot, close to the 0.2 LSB
limit. The columns load each other through the shared master, so column 0 ran 0.8 % above its reading and the
others 0.3 % below. The bench now reads each column at every pin code with the other three at the reset code 3,
which brings the error to 0.037 LSB at slow_hot (``signoff sim ... model --samples 0``, 2026-12-20, schematic
bias and pre-drivers around the extracted core). It also
lowers the bias fault's model slope error from 3.55 % to 3.36 % at tt, still above the 3 % row.

Model parameters bench
----------------------

The block runs that set the model's parameters, the parameter run and the tap run, form their own command bench,
model_parameters. It writes the parameter file, runs the model in Icarus at the eight uniform pin sets and prints
the model's own slope_error_pct and tap_error_pct, which the model bench printed before. The model bench runs the
same block runs, then the transistors' static transfer at its three pin sets, and prints inl_error_lsb and its
static SOA counts. Both benches call the same functions for the decks, ngspice, the block tables, the parameter
file and Icarus.

We split them because the bias fault reruns its bench at every corner after every other check, so the whole
model bench set CI's wall time. The static transfer is the longest part of that bench. At tt the new bench took
154 s with the fault applied and read 3.36 % slope error, as the model bench did. Without the fault both benches
printed the same figures as the unsplit model bench to the last digit (0.428431 % slope error, 0.403861 % tap
error, 0.0153685 LSB of INL error), and the unsplit bench took 402 s (``signoff sim ... --samples 0``,
schematic bias and pre-drivers around the extracted core, one run each on a machine shared with other work).

CSN latency range in the register's constraints
------------------------------------------------

The first constraints gave the CSN clock a source latency of 2 to 5 ns, for the host's CSN edge after falling
SCLK. OpenSTA then launched and captured one CSN edge at opposite ends of the range, and the pins' hold failed by
2.2 ns at the slow corner (timing of the routed register in OpenROAD). CSN is now a clock that rises 2 ns after a falling SCLK edge with twice the SCLK
period and no latency range, and both corners have positive slack.

Leaf schematics
---------------

The leaf cells are drawn in xschem and are their own source. Repeated units are instance arrays written with
xschem's ``[1..21]`` range, which expands to separate instances named ``XQR2_1`` to ``XQR2_21`` on nets such as
``reference2_7``. Every unit therefore keeps its own mismatch draw, and the nets that the benches probe
(``foot0_1``, ``emitter0``, ``tail``) keep their names. The ladder's eleven units are drawn one by one, because
each joins the R-2R at other nodes and an array would only trade its wires for labels. The first build wrote
each schematic from a device list with a script.

The redrawn cells were compared with the netlists of that build (commit 374a3d3) on 2026-12-20. Each
``build/NAME.spice`` from ``make netlists`` had its comments dropped and its lines sorted, and was then compared
line by line with the first build's, so every parameter and the port order were compared. Each pair was also
run through ``netgen -batch lvs`` with the PDK's setup file. Netgen treats the kit's devices as black boxes
there, so the parameters rest on the line comparison.

=========== ======= ============ ======
Cell        Devices Device lines netgen
=========== ======= ============ ======
bias        377     identical    match
clk_buf     13      identical    match
clk_rx      14      identical    match
cml_and     8       identical    match
cml_buf     6       identical    match
cml_latch   9       identical    match
cml_mux     9       identical    match
cml_or      8       identical    match
ef_pair     6       identical    match
ladder      11      identical    match
predriver   7       identical    match
switch_quad 40      identical    match
=========== ======= ============ ======

With the redrawn cells, ``signoff run signoff/core.toml`` passes DRC, LVS and extraction (core_fullscale
0.883 Vppd at tt, extracted layout). At tt the linearity bench reads 0.904 Vppd full scale and the slopes bench
0.59 % slope error (``signoff sim --samples 0``, schematic cells around the extracted core), as before. The bias
fault now takes ``XRR2_7`` out of its array, and the slopes bench still reads 3.55 % with it at tt.

The three cells that came with the tap and the carry-hold replica (``tap_reference``, ``tap_tail`` and
``carry_hold``) were first drawn as sheets of pin labels and are now drawn with wires in the same way. On
2026-12-21 their netlists were compared with those of commit cd8ad8e in the same two ways. The device lines are
identical (73, 23 and 6 devices, every internal net keeping its name) and netgen reports a unique match for each.
The tap weights bench reads 0.403 % tap error and no SOA warnings at tt before and after the redraw (``signoff sim
--samples 0``, schematic leaves around the extracted core).

Wiring loads from the floorplan
-------------------------------

Once the core was drawn its extraction carried only the wiring inside it, and the lines from the pre-drivers to
its ports carried nothing (design review, finding 19). The SPICE level above the leaves now carries an estimated
load on every base line, clock leaf and ladder port. The lengths come from a floorplan of the slices around the
core, which is 162 um wide. The retiming slices of columns 0 and 1 sit left of the core, each beside the quad of
its bit, and those of columns 2 and 3 right of it. The carry slices sit at the carry quad's row, and the three
tap slices beside them. A base line runs from its slice across the quad to the pair's base stub, which for the
N and P device of column c lies 24 + 30c and 39 + 30c um from the quad's left edge. The clock leaves were
regrouped to follow the floorplan: k1 serves the left side (8 flops), k2 the right side (8 flops), and k3 the
carry row (3 carry and 3 tap flops).

The capacitance per micrometre comes from the area, fringe and sidewall values of the kit's Magic extraction
rules: a 1 um Metal3 line with a neighbour on each side at 1 um gives 0.15 fF/um, a Metal5 line 0.10 fF/um, a
Metal4 clock pair 0.12 fF/um a line, and a 5 um TopMetal2 line 0.08 fF/um.

=========================================== ====================== ========== ==================
Net                                         Length (um)            Metal      Load each (fF)
=========================================== ====================== ========== ==================
Base lines, columns 0 and 1 (p, n)          44, 59 and 74, 89      Metal3     6.6, 8.9, 11.1, 13.4
Base lines, columns 2 and 3, carry hold     98, 83 and 68, 53      Metal3     14.7, 12.5, 10.2, 8.0
Tap base lines, carry row to the tap quad   380                    Metal5     38
Carry-to-tap links                          20                     Metal3     3
Tap tails to the tap quad                   30                     Metal3     4.5
Clock leaves k1 and k2                      360                    Metal4     43
Clock leaf k3                               290                    Metal4     35
Clock leaf of the input flops               not floorplanned       Metal4     50 (earlier estimate)
Ladder ports to the pads                    100                    TopMetal2  8
=========================================== ====================== ========== ==================

With the loads and the regrouped leaves alone added to the build before the tap (commit 2e3d35e, ``signoff sim``
of the transfer and spectrum benches at the four corners, schematic cells around the extracted core, 2026-12-20)
the transfer bench converted every code at every corner, with latencies of 1.45, 1.51, 1.57 and 1.37 cycles at
tt, slow_cold, slow_hot and fast_cold. SFDR moved from 44.0, 43.4, 41.2 and 45.8 dBc (CI run of commit 6eb8371)
to 44.5, 43.8, 41.6 and 45.7 dBc, and the ripple from 1.24, 1.49, 1.24 and 1.30 LSB to 1.17, 1.43, 1.19 and 1.20
LSB. No row failed. The gain at tt comes with the regrouped leaves, whose lighter loads (43 and 35 fF for 50 fF)
and fuller groups move the retiming edges. With the tap, the power cuts and the ripple fix added as well, SFDR
reads 43.9, 43.1, 41.1 and 45.8 dBc (``signoff sim``, same date), so those changes cost up to 0.7 dB at the slow
corners, still 3 dB above the 38 dBc limit.

Power budget with the tap
-------------------------

With every pin at 7 the macro drew 692 mW at tt, and the tap in its plain form (three retiming flops with full
pre-drivers and the tap tails) would have taken it to about 755 mW, over the 700 mW limit. The table gives each
block's supply current at tt with every pin and TAP at 7, from the design values of each schematic (2.5 V).

=============================================== ===== ========================================= =========
Block                                           Count Current each                              Total mA
=============================================== ===== ========================================= =========
Clock receiver and its 50 ohm terminations      1     2 mA and 6 mA                             8
Clock buffers                                   5     6 mA                                      30
Input flops                                     6     0.6 mA master, 1.0 mA slave, 1.0 mA EF    15.6
Thermometer gates, tie buffer and muxes         4, 16 1.6 mA, 0.8 mA                            19.2
Retiming flops                                  19    0.6, 1.0, 1.0 mA and a 3.2 mA pre-driver  110.2
Tap flops                                       3     0.6, 0.6, 1.0 mA and a 1.6 mA pre-driver  11.4
Carry hold replica                              1     0.4 mA                                    0.4
Switch quads                                    5     4 x 3.45 mA                               69
Tap tails at TAP = 7                            3     1.03 mA                                   3.1
Bias, tap reference and CML bias line           1                                               10
Total                                                                                           277
=============================================== ===== ========================================= =========

The tap bench reads 686 mW at tt with every pin and TAP at 7 (274.5 mA), and the burst bench 679 mW with the tap
off (CI run of commit 1911cef, schematic cells around the extracted core). The cuts that made room for the tap are these.

- The carry hold spent 5.8 mA on a tie buffer, a follower pair and a full pre-driver to hold one switch off. It
  is now a replica of the pre-driver's levels, the pre-driver's common-mode and load resistors at an eighth of
  their width over an eighth of its tail current, with a 1.1 kohm drop in front of its hv NMOS and MIM
  capacitors on both levels. It saves 5.4 mA. The base current of the pair's on device now drops across the
  replica's 1.44 kohm instead of the pre-driver's 180 ohm, so the pair's emitter sits a few millivolts lower,
  and the largest switch Vce, that of the held-off carry switch, rose from 1.48 to 1.496 V at slow_cold
  against the 1.5 V row (linearity bench, CI runs of commits 6eb8371 and 1911cef). The replica has since been
  rebuilt of the pre-driver's own units at the same 0.4 mA (carry hold replica over the pin codes).
- Each master latch of the retiming, tap and input flops drives only its slave's data pair, and now runs at
  0.6 mA with 470 ohm loads (``cml_latch_light``), which keeps the 0.28 V swing. The tap flops' slaves, which
  drive only their own follower, use it too. Together they save 12.4 mA.
- The tap pre-drivers carry 1.6 mA for switches of at most 1.03 mA, half of a main pre-driver, with the same
  levels. The main pre-drivers keep their 3.2 mA (design review, finding 23).

The recorded cost is the transfer bench at the four corners with the cuts, the wiring loads and the extracted
core in place (``signoff sim``, 2026-12-20): every code converts at every corner, with latencies of 1.44, 1.50,
1.56 and 1.36 cycles at tt, slow_cold, slow_hot and fast_cold, where the build before read 1.44, 1.50, 1.55 and
1.36. The limit of 700 mW is met with 14 mW to spare. The aim of 620 mW is not met. It would need 27 mA more,
which only the followers, the clock buffers or the main pre-drivers could give, and each of those sets an edge
that the slow corners need. It stands in signoff/pending.

Pre-emphasis tap
----------------

The tap reference (``tap_reference``) is a constant leg of the bias: five fixed 25 uA segments, as a column at
pin code 0, into an hv PMOS mirror of ratio 6 with the columns' cascodes, which feeds 750 uA into 21 Nx=1
reference instances. That current lies inside the column mirrors' proven range. The reference runs at 35.7 uA a
stripe, and a weight-1 tail unit is an Nx=4 instance at the same density, so it carries 4/21 of 750 uA, which is
I_nom/16 by the same ratio that sets a column's tail from its reference. Each tap pair's tail (``tap_tail``) has
units of weight 1, 2 and 4 built of one, two and four such instances, each with its own rppd and an LV NMOS in its
emitter leg switched by a TAP bit, and an always-on Nx=1 bleed of about 21 uA. The NMOS is large (40 um), so that
its on resistance, estimated from its size, stays near 1 % of the 1.36 kohm leg. The weights are read by
simulation in any case. The bleed keeps each tap pair and its tail collectors
biased at TAP = 0 (design review, finding 20).

The tap flops are retiming flops with light latches and the tap pre-driver, and take the carry flops' slave
outputs at L1 on the carry row's clock leaf. The tap quad's three crossed pairs are drawn into the core under the
ladders. The tap weight bench reads the tap unit step above the bleed against the mean main unit step at pin
code 3, and reads 0.40 % at tt (``signoff sim`` of 2026-12-20 and the CI run of commit 1911cef, schematic cells
around the extracted core).

The tap unit stays I_nom TAP/16 at every pin code, while LSB_se follows the columns' unit current. With every
pin at 7 the tap term is therefore 8/12 of its pin-code-3 weight, and the first tap bench run (``signoff sim`` at
tt, 2026-12-20, schematic cells around the extracted core) read 14 errors out of 14 changed samples against the plan's formula taken at face value (the fitted LSB_se absorbed the 12/8). The
tap script now takes the run's pin code and weighs the tap term by 8/(5 + P), and the same run reads 0 errors
with 0.32 LSB_se at worst.

The operating point of the whole macro did not solve with the tap tails on (TAP = 7), where it solved at TAP = 0.
The fixture now starts the TAP pins at 0, as after reset, and steps them to their code 0.2 ns into the run, long
before the first sample at 1 ns.

Retiming slice drawn alone
--------------------------

The retiming flop (light master latch, slave latch, follower pair and pre-driver) is drawn as one leaf,
retime_slice, by ``layout/slice.tcl`` from the kit's PCells written by ``layout/devices.py``. The blocks
sit in one row with the clock pair at the left end, each pair's two devices side by side in the same
orientation, every terminal on a Metal2 stub to its own Metal3 column and every net on one Metal4 track. An hv
NMOS that the schematic writes as m copies is drawn as one device with that many fingers, which LVS merges.
``signoff run signoff/slice.toml`` passed DRC, LVS and extraction, and the slice bench read 0 bit errors at all
four corners with latencies of 41.3, 46.2, 50.2 and 34.7 ps at tt, slow_cold, slow_hot and fast_cold (extracted
slice, 2026-12-20, and the same in the CI run of commit 94e71ec).

The slice is 388 by 46 um (17,736 um²), too long to sit 22 times beside the quads as the floorplan of the wiring
loads places them, and its extraction carries 25 to 29 fF on the latch outputs, 24 to 27 fF on the internal
clock, 21 fF on the follower outputs and 13 fF on the base outputs, about 9 fF of it between the adjacent mp and
mn tracks. A denser slice is needed before the whole-circuit rows take its extraction in place of the schematic
flop. Its supply tracks are 0.6 um wide, and neither its wire resistance nor its current density was checked.

SFDR across the band at slow_hot
--------------------------------

The SFDR sweep over bins 5 to 61 had been run at tt only. Run once at slow_hot on this build (``make sfdr-sweep
SWEEP_CORNER=slow_hot``, 2026-12-20, schematic cells around the extracted core), it reads 42.3, 46.8, 44.4, 41.1,
45.4, 43.4, 39.4 and 42.0 dBc at bins 5, 13, 21, 29, 37, 45, 53 and 61, against 47.1, 46.8, 47.8, 45.7, 47.8,
44.6, 46.2 and 43.2 dBc for the ideal held sequence. Every bin stays above the 38 dBc limit, which is stated at
bin 29 only. The losses at bins 5 and 53 (4.8 and 6.8 dB below the ideal sequence) are the largest, and their spurs
have not been traced yet, so no attempt at the 45 dBc stretch has been made on this build.

Clock tree of the configuration register with the 15-bit word
-------------------------------------------------------------

With the word widened to 15 bits, the stock flow's clock tree synthesis followed CSN, which also reaches the SCLK
registers' enables as data, as if it gated a clock. It balanced those gates against the load flops with 102
delay buffers in the data path, and setup slack started repair at -9.6 ns (``signoff sim`` of the flow bench,
2026-12-20). ``flow/config.mk`` now sets ``CTS_ARGS`` with ``-no_insertion_delay`` beside the stock cluster and
buffer-distance settings, which that variable replaces whole, and both corners close with 0.375 and 0.130 ns
of slack (CI run of commit 1911cef).

Unknown check of the model in Icarus
------------------------------------

With the tap flops added, the model's guard against unknown inputs used ``$isunknown`` on a 38-bit
concatenation, and Icarus 13 returned 1 for it with every bit known, so both outputs read 0 V and the register
bench failed every level check. The guard now tests the XOR reduction of the same bits against x, which is x
whenever any bit is x or z, and the register bench passes its 144 checks (``signoff sim`` of the logic bench,
2026-12-20).

Carry hold replica over the pin codes
-------------------------------------

The switch Vce row read the linearity bench at pin code 3 alone. Read over the slopes bench's pin codes at
slow_cold, the held column-3 carry switch reached 1.519 V at pin code 7 and code 0, over the 1.5 V budget, while
every other switch stayed at 1.470 V (``signoff sim`` of the slopes bench, 2026-12-21, schematic cells around the
extracted core). Its base sat 40 to 48 mV below the pre-driver's high level at the slow corners. The first
replica scaled the pre-driver's resistors to an eighth of their width, and a 1 um rppd is not eight times an
8 um one, and its hv NMOS sat a volt higher than the pre-driver's tail NMOS, which at the slow corners works
near triode with 0.37 V across it, so the two currents did not keep their ratio.

The replica is now built of the pre-driver's own units: eight of its load resistors in series for each of XR3
and XR1, a diode-connected Nx=1 npn13G2 in place of the on transistor, and eleven of its tail resistor units in
front of the hv NMOS (eight for the resistor, three for the diode's lower current density). Its tail NMOS then
works at the pre-driver's drain voltage. It still takes 0.4 mA. A block bench of one pre-driver beside the
replica, with the bias at pin code 7, gave these levels below VCC (mV, scratch ``op`` runs, schematic):

============ ================== ================== ================== ==================
Corner       pre-driver high    old replica high   new replica high   new replica low
============ ================== ================== ================== ==================
tt           543                566                545                829 (826)
slow_cold    565                605                563                856 (858)
slow_hot     569                607                569                863 (863)
fast_cold    504                522                507                772 (768)
============ ================== ================== ================== ==================

The pre-driver's low level is given in brackets. With the new replica the held carry switch reads 1.476 V at
slow_cold over the pin codes, and the least tail Vce of the slopes bench rose from 0.539 to 0.582 V, because the
held pair's emitter no longer sits lowest (``signoff sim`` of the slopes bench, 2026-12-21).

Static sweeps at slow_hot
-------------------------

The static benches step a source through the codes (or pin codes, or tap settings) and blend the inputs from one
step to the next over several sweep points, so that each point starts near the last one's solution. At slow_hot
they fell back on a full operating point with gmin stepping at many points, which made the tap weight bench
twenty times slower than at tt (488 s against 24 s in the CI run of commit 1911cef) and the model bench five times.

The fall-back comes from the DC sweep itself. After each point ngspice predicts every junction voltage of the
next point by extrapolating the last two, and when Newton does not converge from that guess within its
iteration limit it drops the point's solution and starts a full operating point from scratch, with dynamic and
then true gmin stepping. Where one step's trend is carried into the next step's first point, the guess
overshoots, and at slow_hot Newton then fails. We saw this directly: with the inputs blended across the whole
step in halves, the linearity bench at slow_hot had started gmin stepping 25 times when we stopped it, where the
first build's sweep in tenths (blended over the first half and held for the second) fell back only at its first
point. The singular-matrix warnings that go with the fall-backs name the internal nodes of the core's 42 dummy
npn13G2, whose terminals are all on VSS. Switching self-heating off on the dummies (a scratch edit of the
extracted netlist) removed the warnings but not the fall-backs (13 starts when that run was stopped), and a
larger ``itl2`` or ``gmin`` did not remove them either.

The sweeps now go in sixths. The inputs move a fifth of the way at each of five points, as before, and the
sixth point repeats the next step, so the first point of every step is predicted from two points with the same
inputs. The linearity bench then sweeps 379 points for 631 and, at slow_hot, falls back only at its first point.
It reads the same INL, DNL and full scale to the last printed digit at tt, slow_hot and fast_cold, and three
mismatch samples at fast_cold fall back at most at their first point (``signoff sim``, 2026-12-21, schematic
cells around the extracted core). A first try in fifths, moving a quarter of the way at each of four points,
did the same at tt and slow_hot but fell back 13 to 17 times in every mismatch sample at fast_cold, which made
those runs four times longer (a CI run of commit 83e8a9e, stopped for it), so a fifth stays the largest move.

The benches that switch pin codes or tap codes still fall back at slow_hot. Counting every start of gmin
stepping, the operating point and the first point included, the tap weight bench at slow_hot starts 15 times in
22 steps (29 times with the sweep in tenths). The tap reference and tails alone, swept through every TAP code at
slow_hot, start only for the operating point and the first point. Swept in fifths, the whole bench started 23
times, 9 times with the tap
pairs' sides held and 19 times with the TAP code held, so the tap pairs' switching and the units' switching both
take part. Stepping the pin and tap bits at the first point of each step instead of blending them had started
19 times when we stopped that run. All of these were scratch edits of the bench's run deck (``ngspice`` on the
deck that ``signoff sim`` wrote, 2026-12-21), and none goes into the benches. This part stays open, and the
tap weight and model benches at slow_hot stay the longest static runs.

Operating point at every setting
--------------------------------

The operating point bench solves the whole macro at every pin code 0 to 7 with all columns equal and TAP at the
same code (data code 0, where the OUTN ladder is empty and the off switches see their largest Vce), and at four
mixed settings: (7, 0, 0, 0) with TAP 3 at code 21, (0, 7, 3, 5) with TAP 5 at code 42, (0, 0, 0, 7) with TAP 1
at code 63 and (7, 7, 0, 0) with TAP 4 at code 0. Each setting is one ngspice run of the transient benches'
circuit with static pins and data, whose 300 ps transient starts from the operating point, and the bench reads
every switch's Vce at its end. A setting counts as solved only if the operating point converged without
ngspice's transient fall-back and the transient reached 300 ps.

Its first version, with KLU as in the transient benches, failed at five of 52 settings at three corners: (7, 7,
7, 7) with TAP 7 at tt, (1, 1, 1, 1) with TAP 1 at slow_cold, and pin codes 0, 3 and 4 with TAP at the same code
at fast_cold (``signoff sim``, 2026-12-21, schematic cells around the extracted core). Each failed the same way:
dynamic and true gmin stepping, then source stepping, then ngspice's transient operating point stopped with
'timestep too small'. The failures follow no pin or TAP code, and none is a fault of the circuit. We ran the
failing tt and fast_cold decks again with these changes, one at a time (scratch runs, ``ngspice`` on the decks):

* The default sparse solver in place of KLU solved every one of them (111 s for the tt case), and its
  transient is about three times slower.
* KLU started from node sets of the solved point did not converge either, so KLU cannot factor this matrix
  during the homotopy even next to the solution. The singular pivots name the internal nodes of resistors and
  MOS devices and the thermal nodes of HBTs. Every HBT of the kit reports 'The temperature limiting function
  received NaN' at its first Newton step, a single device on its own included.
* A 100 Gohm shunt on every node (``rshunt``) let KLU solve the tt case in 31 s and every fast_cold case. In the
  whole bench with the shunt it still failed at (7, 7, 7, 7) with TAP 7 at tt, because the shunt does not reach
  the devices' internal nodes.
* A clock held at its peak during the operating point solved the tt and fast_cold cases with KLU. A balanced
  clock, as the benches start, sits every latch at its metastable point. A 100 uA offset in the clock receiver,
  so that an idle clock gives every latch a defined phase, did not solve the tt case with KLU and was dropped.

The bench therefore keeps KLU and the shunt for speed and runs a setting again with the sparse solver when KLU
cannot solve it, so that only a point that neither solver finds counts as unsolved, and the run's output names
the solver of every setting. In the CI run of commit 2c643f6 every setting solved at every corner, all with KLU
but every pin and TAP at 7 at tt, which the sparse solver solved in 404 s, and the largest switch Vce was 1.47 V,
the held carry switch at slow_cold with every pin and TAP at 7. The transient benches keep their TAP pins at 0 for
the first 200 ps, because the tap bench with TAP at 7 from the start did not solve its first operating point with
KLU and the shunt at tt. In that CI run the tap bench at fast_cold still reached its operating point only through
ngspice's transient fall-back, which signoff notes, and then made no tap error.
