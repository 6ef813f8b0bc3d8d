twill-ladder datasheet
======================

twill-ladder is a 6-bit, 10 GSa/s differential current-steering DAC macro on IHP SG13G2, made to drive the
modulator of a PAM-4 optical transmitter. Its DC transfer is piecewise linear and programmable. Each quarter of
the code range has its own slope, set by a 3-bit pin code, so the driver can pre-distort a nonlinear modulator.
With every pin code equal the macro is an ordinary linear 6-bit DAC. A pre-emphasis tap, set by a 3-bit code
TAP, subtracts a fraction of the previous PAM-4 symbol from the output.

Four columns of npn13G2 switch pairs fill from left to right. The two MSBs (D5, D4) select the active column,
which takes the four LSBs, while the columns to its left are full and those to its right are off. Column k
carries a unit current I_k = I_nom (5 + P_k)/8 with I_nom = 2.3 mA, so P_k = 3 is nominal and the slopes span
5/8 to 12/8 of nominal in steps of 1/8. Every switch steers its unit current into one of two R-2R ladders of
25 ohm rsil units, and the output node of each ladder is back-terminated by the 50 ohm load alone.

::

   D5..D0 ─► input flops ─► column encoder ─► 19 retiming flops ─► pre-drivers ─► 5 switch quads ─► R-2R ladders ─► OUTP/OUTN
                                         t1..t3 ─► 3 tap flops ─► tap pre-drivers ─► tap quad ──────────────┘
   CKP/CKN ─► clock receiver ─► clock tree ─────────┘
   IREF ─► bias ─► column references (P0..P3) ─► column tails
               └─► tap reference ─► tap tails (TAP)
   SCLK/SDI/CSN/RSTN ─► twill_cfg ─► P0..P3, TAP, SDO

Ports
-----

========================= ========= ============================== ===================================================================================
Port                      Direction Level                          Notes
========================= ========= ============================== ===================================================================================
VCC, VSS                  supply    2.375 to 2.625 V, 0 V          one analog supply, 0 to 85 C
D5P/D5N .. D0P/D0N        in        CML, high VCC, low VCC - 0.3 V 10 Gb/s, captured on the rising CKP - CKN crossing
CKP, CKN                  in        CML, 300 mV per side           10 GHz, terminated 50 ohm to VCC on chip
IREF                      in        current input                  200 uA sunk from an external reference
OUTP, OUTN                out       VCC - 0.91 V up to VCC         each into 50 ohm to VCC, with up to 100 fF of pad; code steps overshoot VCC briefly
SCLK, SDI, CSN, RSTN, SDO logic     1.2 V CMOS                     configuration register twill_cfg, SPI mode 0
========================= ========= ============================== ===================================================================================

The current-setting pins P0..P3 and the tap code TAP are internal and are driven by twill_cfg. After reset every
column is at P = 3 and the tap is off (TAP = 0).

Data timing
-----------

Each D pin is captured by the rising crossing of CKP and CKN at the pins. The clock reaches the input flops
through the receiver and two buffers, 23 ps after the pin crossing at fast_cold and 38 ps after it at slow_hot,
so the data window starts at the crossing.

=============================================== ====================================== ==============
Parameter                                       Value                                  Condition
=============================================== ====================================== ==============
Setup, D valid (50 %) before the crossing       0 ps                                   every corner
Hold, D valid (50 %) after the crossing         60 ps                                  every corner
D edges (10 to 90 %)                            20 ps                                  100 ohm source
Latency                                         one clock cycle plus about 44 ps       tt
=============================================== ====================================== ==============

The transfer bench holds each code only inside the window and drives its complement for the rest of the
period, so setup and hold are tested at their limits on every code.

Transfer function
-----------------

A switch that is on steers its unit current into the OUTN ladder, and one that is off into the OUTP ladder.
The ladders weight the switches of a column at 1 (carry and b0), 2, 4 and 8, so a full column is 16 units, and
the differential output is

   V(OUTP) - V(OUTN) = (2 u - U) LSB_se,   LSB_se = I_nom (2R || RL) / 8,

where u is the sum of the on units, each scaled by (5 + P_k)/8, and U the same sum with every switch on. With
every pin at 3, u equals the code and LSB_se is 7.19 mV at tt. The carry switch of column 3 is always off, which
gives a fixed offset of -1 LSB_se.

For example, (P0, P1, P2, P3) = (7, 0, 0, 0) makes the first quarter of the codes 12/5 times as steep as the
other three, and (0, 7, 3, 5) gives the slopes 5, 12, 8 and 10 eighths from the bottom quarter up. The plot
shows the static transfer of the transistors at three pin sets and the real-number model's transfer with
parameters taken from block runs at the same corner (model bench at tt, CI run of commit 1911cef).

.. image:: datasheet_transfer.png

Pre-emphasis tap
----------------

The tap is a one-tap post-cursor on the PAM-4 symbol s = 2 D5 + D4 (0 to 3). Three tap flops hold the symbol's
thermometer t1..t3 one clock longer than the main switches, and each drives one crossed switch pair at the output
node. A pair whose delayed t_k is 1 steers its current into the OUTP ladder, the opposite of a main switch. Each
pair carries I_nom TAP/16 plus a bleed of about 21 uA, so with every pin at P

   V(OUTP) - V(OUTN) = (2 u - U + 8/(5 + P) TAP (3 - 2 s_prev)/2) LSB_se,   LSB_se = I_nom (5 + P)/8 (2R || RL) / 8,

where s_prev is the previous sample's symbol. The tap current does not follow the pin codes, so at pin code 3
the PAM-4 codes 0, 21, 42 and 63 give y[n] = x[n] - c x[n-1] with c = TAP/42, from 0 to 16.7 % in steps of
2.4 %, and with every pin at 7 the tap weighs 8/12 of that. The bleed is steered like the tap and adds about
0.08 LSB_se a pair at TAP = 0 (tap weight bench, CI run of commit 1911cef).

The plot shows the tap bench's PAM-4 burst, in which every ordered pair of symbols appears, with every pin at 7
at TAP = 0 (``make tap-off``) and TAP = 7 (CI run of commit 1911cef), both at tt with schematic cells around the
extracted core.

.. image:: datasheet_tap.png

Configuration register
----------------------

twill_cfg is a 15-bit SPI register (mode 0) built from the PDK's 1.2 V standard cells. The host shifts the
word {TAP, P3, P2, P1, P0} in on rising SCLK while CSN is low, TAP[2] first and P0[0] last, and CSN rising
copies it to the pins. A frame of fewer than 15 bits leaves the pins unchanged, and a longer one loads its last
15 bits, so several registers can be chained through SDO. SDO shows the top bit of the shift register,
re-timed on falling SCLK and held while CSN is high, so the next frame reads the word back on its rising edges.
RSTN is asynchronous and active low. It sets every column to P = 3 and TAP to 0 (tap off), and clears the
shift register, the bit count and SDO.

A 12-bit frame of the earlier word {P3, P2, P1, P0} is a short frame and leaves every pin unchanged. TAP sets
the pre-emphasis tap (next section).

===== ===== =====
Bits  Field Reset
===== ===== =====
14:12 TAP   0
11:9  P3    3
8:6   P2    3
5:3   P1    3
2:0   P0    3
===== ===== =====

For example, TAP = 5 with (P0, P1, P2, P3) = (0, 7, 3, 5) is sent as 101 101 011 111 000.

=================== ===========================================================================
Parameter           Value
=================== ===========================================================================
SCLK                at most 50 MHz, low while idle
SDI                 changes 2 to 5 ns after falling SCLK
CSN falling         at least half an SCLK period before the first rising edge
CSN rising          at least 2 ns after the last falling edge, half a period before the next rising edge
SDO                 changes on falling SCLK, valid at least 5 ns before the next rising edge
P0..P3, TAP         settle within 5 ns of CSN rising
RSTN release        at least 2 ns after and 5 ns before any SCLK or CSN edge
=================== ===========================================================================

Results
-------

Every figure below comes from the CI run of commit 2c643f6 (``.ci/run`` on a clean clone, 2026-12-21) unless its
row says otherwise. The whole-circuit and static benches simulate the leaf cells from their schematics around
the drawn core, whose switch quads, tap quad and ladders come from the capacitance-only extraction of its layout,
with the floorplan's estimated wiring loads between them. The model rows compare the real-number model with those
transistors at the same corner. The register rows come from Icarus on the RTL and from the stock OpenROAD flow.
The limits are the specification's. Every locked row is met, and the sign-off command printed SIGNOFF OPEN for
that commit because the design's own ripple row (0.5 LSB) is still missed at three corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Limit
     - Source
   * - function_typ, function
     - transfer code_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - whole circuit
   * - inl
     - linearity inl_lsb, LSB
     - 0.32
     - 0.29
     - 0.34
     - 0.32
     - at most 0.5
     - static bench
   * - dnl
     - linearity dnl_lsb, LSB
     - 0.17
     - 0.15
     - 0.19
     - 0.17
     - at most 0.5
     - static bench
   * - fullscale
     - linearity fullscale_vppd, Vppd
     - 0.900
     - 0.908
     - 0.999
     - 0.804
     - at least 0.7
     - static bench
   * - slopes
     - slopes slope_error_pct, %
     - 0.58
     - 0.74
     - 1.09
     - 0.56
     - at most 3
     - static bench
   * - sfdr
     - spectrum sfdr_dbc, dBc
     - 43.9
     - 43.1
     - 41.1
     - 45.8
     - at least 38 (stretch 45)
     - whole circuit
   * - power
     - transfer power_mw, mW
     - 616
     - 
     - 
     - 
     - at most 700, at tt
     - whole circuit
   * - model_inl
     - model inl_error_lsb, LSB
     - 0.015
     - 0.021
     - 0.037
     - 0.008
     - at most 0.2
     - model against static bench
   * - logic_bench
     - logic failures
     - 0
     - 
     - 
     - 
     - 0
     - Icarus, RTL
   * - logic_reset
     - logic unknown_outputs
     - 0
     - 
     - 
     - 
     - 0
     - Icarus, RTL
   * - flow_violations
     - flow route_violations
     - 0
     - 
     - 
     - 
     - 0
     - OpenROAD
   * - slack_slow
     - flow worst_slack_slow_ns, ns
     - 0.375
     - 
     - 
     - 
     - at least 0
     - OpenROAD, slow Liberty
   * - slack_fast
     - flow worst_slack_fast_ns, ns
     - 0.130
     - 
     - 
     - 
     - at least 0
     - OpenROAD, fast Liberty

Every SOA row of the benches reads 0 at every corner it runs at. The INL and DNL rows give the worst of 20
mismatch samples at each corner.

The tap rows below are the design's own. The tap bench runs a PAM-4 burst with every ordered pair of symbols at
TAP = 7 with every pin at 7, and an error is a sample more than one LSB_se from its expected level. The tap weight
bench reads each tap pair's step above its bleed at TAP = 1 to 7 against the mean main unit step at pin code 3.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Limit
     - Source
   * - tap_function
     - tap tap_errors, every pin and TAP at 7
     - 0
     - 0
     - 0
     - 0
     - 0
     - whole circuit
   * - 
     - tap tap_worst_lsb, LSB_se
     - 0.49
     - 0.74
     - 0.81
     - 0.51
     - 
     - whole circuit
   * - tap_weights
     - tap_weights tap_error_pct, %
     - 0.40
     - 0.46
     - 1.02
     - 0.18
     - at most 3
     - static bench
   * - 
     - tap_weights bleed_lsb, LSB_se a pair
     - 0.076
     - 0.076
     - 0.078
     - 0.076
     - 
     - static bench
   * - 
     - model_parameters tap_error_pct, %
     - 0.40
     - 0.46
     - 1.02
     - 0.18
     - 
     - model's own tap currents
   * - tap_power
     - tap power_mw, every pin and TAP at 7, mW
     - 686
     - 
     - 
     - 
     - at most 700, at tt
     - whole circuit

Power, ripple, noise and area
-----------------------------

The noise rows come from ``make noise`` on the build before the tap (commit 6eb8371, 2026-12-20), which has not
been rerun on this build, and the others from the CI run.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Source
   * - Supply power, every pin at 3, TAP = 0, mW
     - 616
     - 
     - 
     - 
     - transfer bench, CI run
   * - Supply power, every pin at 7, TAP = 0, mW
     - 679
     - 
     - 
     - 
     - burst bench, CI run
   * - Supply power, every pin at 7, TAP = 7, mW
     - 686
     - 
     - 
     - 
     - tap bench, CI run
   * - Clock ripple at static code 63, LSB
     - 0.49
     - 0.56
     - 0.51
     - 0.50
     - transfer bench, CI run
   * - Latency from the capturing crossing, clock cycles
     - 1.44
     - 1.50
     - 1.56
     - 1.36
     - transfer bench, CI run
   * - Output noise density at 1 GHz, nV/sqrt(Hz), differential
     - 1.27
     - 1.16
     - 1.39
     - 1.24
     - make noise, estimate, build of 6eb8371
   * - Output noise density at 5 GHz, nV/sqrt(Hz), differential
     - 1.04
     - 1.01
     - 1.22
     - 0.94
     - make noise, estimate, build of 6eb8371
   * - Output noise, 1 MHz to 5 GHz, uV rms, differential
     - 91
     - 86
     - 103
     - 84
     - make noise, estimate, build of 6eb8371
   * - Model slope error of its own parameters, %
     - 0.43
     - 0.47
     - 0.62
     - 0.48
     - CI run, model bench (now model_parameters)
   * - Core area, um²
     - 95,828
     - 
     - 
     - 
     - drawn core
   * - Retiming slice area, um²
     - 17,736
     - 
     - 
     - 
     - drawn slice

The clock-rate ripple is the peak-to-peak movement of the differential output at a static full-scale code, in
LSB of the differential output. It comes from the retiming latches, which hand their tail current between their
track and hold pairs at every clock edge, and from the pre-drivers' tails. A resistor between each of those tails
and its current source cut it to about 0.5 LSB. It aliases to DC in the SFDR measurement, so it appears as a
clock spur at about -42 dBc of full scale on the modulator's drive.

The noise figures are an estimate. ngspice has no periodic noise analysis, so ``benches/noise.sp`` runs
``.noise`` on the bias, pre-drivers, core and loads at the static code 32 with every pin at 3, with the loads'
own noise left out. One rsil and one rppd resistor in parallel (``benches/resistor_noise.sp``) read 1.012 to
1.014 times the noise of 4kTR at 1 MHz at every corner, so the poly resistors do make noise in these runs. The
clocked latches and the switching are not in the estimate.

Linearity and spectrum
----------------------

The plots of this datasheet are drawn by ``make plots`` (``scripts/datasheet_plots.py``) from the output files of
the runs named with each.

INL and DNL of the worst of the 20 mismatch samples at tt (endpoint line, every pin at 3):

.. image:: datasheet_linearity.png

Spectrum of the differential output for the 128-sample sine in bin 29 (2.27 GHz) at tt. The tone at 7.73 GHz
is the image of the sample-and-hold at 10 GSa/s minus the fundamental, which the SFDR search from bin 1 to 64
leaves out:

.. image:: datasheet_spectrum.png

SFDR against output frequency at tt, for sines in bins 5 to 61 (``make sfdr-sweep`` on the build before the tap, commit 6eb8371, 2026-12-20, schematic cells around the extracted core; not rerun on this build, where bin 29 reads 43.9 dBc). The dashed line
is the same measurement of the ideal held 6-bit sequence, which bounds what any 6-bit converter reaches here.
The table's last column is the same sweep at slow_hot on this build (``make sfdr-sweep SWEEP_CORNER=slow_hot``,
2026-12-20). It reads 39.4 to 46.8 dBc there, lowest at bin 53, and the cause of the loss at each bin has not
been traced:

.. image:: datasheet_sfdr_sweep.png

.. list-table::
   :header-rows: 1

   * - Bin
     - Frequency, GHz
     - SFDR at tt, build before the tap, dBc
     - Ideal held sequence, dBc
     - SFDR at slow_hot, this build, dBc
   * - 5
     - 0.39
     - 45.1
     - 47.1
     - 42.3
   * - 13
     - 1.02
     - 46.8
     - 46.8
     - 46.8
   * - 21
     - 1.64
     - 47.8
     - 47.8
     - 44.4
   * - 29
     - 2.27
     - 44.0
     - 45.7
     - 41.1
   * - 37
     - 2.89
     - 47.2
     - 47.8
     - 45.4
   * - 45
     - 3.52
     - 44.3
     - 44.6
     - 43.4
   * - 53
     - 4.14
     - 42.3
     - 46.2
     - 39.4
   * - 61
     - 4.77
     - 43.2
     - 43.2
     - 42.0

Layout
------

The drawn core holds the five switch quads, the tap quad and both ladders and is 95,828 um². The ladders sit at
the top, mirrored about the centre, the tap quad's row under them and the switch quads below it, bit 3 nearest
the output. The retiming slice (one retiming flop with its follower pair and pre-driver) is drawn and signed off
alone (17,736 um²), but the macro's rows still simulate the flops from their schematics. The bias, encoder, other
flops and pre-drivers have no layout in this build.

.. image:: core_layout.png

Limitations
-----------

- The SFDR stretch goal of 45 dBc is missed at tt, slow_cold and slow_hot (41.1 to 43.9 dBc), and was missed at
  bins 29, 45, 53 and 61 of the sweep at tt on the build before the tap.
- The clock ripple at a static code is 0.49 to 0.56 LSB against the design's own aim of 0.5 LSB.
- The wiring of the drawn core stays above the plan's 25 mohm on the ladder nodes, the supply heads and the tail
  emitter joints. The simulated effect is at most 0.005 LSB of INL and 0.24 % of full scale.
- At ss/wcs, 0 C and 2.625 V the held column-3 carry switch reaches 1.506 V of Vce with every pin at 7 and the
  off tap switches 1.510 V with every pin and TAP at 7 (PDK limit 1.6 V, design budget 1.5 V; ``signoff sim``
  runs of 2026-12-21, schematic cells around the extracted core). With every pin and TAP at 7 the macro draws
  717 mW there and 735 mW at ff/bcs, 85 C and 2.625 V. The power limit is stated at typical.
- At ss MOS with bcs HBT and typical RC at 27 C, KLU did not solve the whole macro's operating point at two of
  the operating point bench's settings, and the burst and tap benches ran at 27.1 C. At the sign-off corners
  every setting of that bench solves, with the sparse solver where KLU does not.
- The clock receiver's transient operating point is sensitive. Every run of this build solved it, but a changed
  clock receiver should be checked at every corner.
