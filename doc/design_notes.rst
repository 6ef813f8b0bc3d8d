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
code at tt (15 mV, ``ripple_lsb``), mostly at twice the clock rate. At each clock edge the slave latch of every
retiming flop hands its tail current between its track and hold pairs, and its low output dips by about 180 mV
although its data does not change. The follower passes the dip on, and the pre-driver's low output, the base of
the off switch, moves by 71 mV while its high output moves by 8 mV. The on switch's emitter follows its base by
7 mV and charges its node through the on switch, and the off switch couples its base swing into the other ladder
through its base-collector capacitance. At full scale every switch is on towards OUTN, so all 20 add up: OUTN
moves by 25 mV and OUTP by 11 mV (scratch run at tt, schematic). The ripple aliases to DC in the SFDR
measurement, so no locked row sees it, but it is a clock spur on the modulator's drive.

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
MOS messages only after the first solved operating point, which removes the operating-point search. It cannot
tell a Newton step of a later sweep point from a solved one, so the static benches still count such messages.

Junction areas of the MOS devices
---------------------------------

The leaf cells leave ``as``, ``ad``, ``ps`` and ``pd`` unset. The PDK's MOS subcircuits compute them from ``w``
and ``ng`` whenever ``as`` is zero, so every MOS is simulated with junction areas. A value given by hand would be
used as it stands and would not follow the finger count.
