# twill-ladder

twill-ladder is a 6-bit, 10 GSa/s differential current-steering DAC macro on IHP SG13G2 for the PAM-4 transmitter
of an optical link. It drives at least 0.7 Vppd into 50 ohm per side, and its DC transfer is piecewise linear and
programmable, so the driver can pre-distort a nonlinear modulator.

Four columns of npn13G2 switch pairs fill from left to right. The two MSBs select the active column, which takes the
four LSBs, while the columns to its left are full and those to its right are off. Each column has its own unit
current I_k, set by a 3-bit pin code P_k to I_nom (5 + P_k)/8, so each quarter of the code range has its own slope.
All switches feed one R-2R ladder of 25 ohm rsil units on each side, and the output node is back-terminated by the
50 ohm load alone. With equal currents the macro is an ordinary linear DAC.

A pre-emphasis tap can be turned on as a mode. Three tap flops hold the PAM-4 symbol (D5, D4) one clock longer,
and a sixth quad of three crossed switch pairs at the output node subtracts a fraction of the previous symbol, set
by the 3-bit code TAP from 0 (off) to 7, so the output is y[n] = x[n] - c x[n-1] with c up to 16.7 % at pin code 3.

## Block diagram

```
 D5..D0 (CML) ─► 6 input flops ─► column encoder ─► 19 retiming flops ─► EF + pre-driver ─► 5 switch quads ─► R-2R ladders ─► OUTP/OUTN
                  (clocked)       3 gates, 16 muxes    (clocked)  │        VCC-0.6 / VCC-0.9 V   20 pairs          2R = 50 ohm     50 ohm to VCC
                                                      t1..t3 ─► 3 tap flops ─► EF + light pre-driver ─► tap quad (crossed, at n3) ─┘
 CKP/CKN ─► clock receiver ─► root buffer ─► 4 leaf buffers ──┴──────────────────┘
 IREF ─► bias: master, 4 x 8 segments (pins P0..P3) ─► hv PMOS x6 ─► column references ─► column tails
                          ├─► tap reference (5 segments) ─► tap tails, units 1, 2, 4 (pins TAP[2:0]) and a bleed
                          └─► CML tail bias (vbn)
```

## Results

The figures below come from the CI run of commit 2c643f6 (`.ci/run` on a clean clone, 2026-12-21) unless a row
says otherwise. Every transistor row simulates the leaf cells from their schematics (netlisted by xschem) around
the drawn core, whose switch quads, tap quad and ladders come from the capacitance-only extraction of its layout,
with the estimated wiring loads of the floorplan on the lines between them. The model rows compare the
real-number model with those transistors at the same corner, and the register rows come from Icarus and the stock
OpenROAD flow. The limits are the specification's. `signoff run` printed SIGNOFF PASS for the core and the retiming
slice and SIGNOFF OPEN for the macro, whose one failing row, the own ripple row, stands in signoff/pending. The
full table is written into `build/signoff/twill_ladder/spec/table.md`, and the datasheet (`doc/datasheet.rst`)
gives the same figures for a user of the macro.

| Row | Figure | tt | slow_cold | slow_hot | fast_cold | Limit |
|---|---|---|---|---|---|---|
| function_typ, function | transfer code_errors | 0 | 0 | 0 | 0 | 0 |
| power | transfer power_mw, every pin at 3, TAP = 0 | 616 | | | | at most 700, at tt |
| sfdr | spectrum sfdr_dbc | 43.9 | 43.1 | 41.1 | 45.8 | at least 38 (stretch 45) |
| | spectrum ideal_sfdr_dbc | 45.7 | 45.7 | 45.7 | 45.7 | |
| inl | linearity inl_lsb, worst of 20 samples | 0.32 | 0.29 | 0.34 | 0.32 | at most 0.5 |
| dnl | linearity dnl_lsb, worst of 20 samples | 0.17 | 0.15 | 0.19 | 0.17 | at most 0.5 |
| fullscale | linearity fullscale_vppd | 0.900 | 0.908 | 0.999 | 0.804 | at least 0.7 |
| slopes | slopes slope_error_pct | 0.58 | 0.74 | 1.09 | 0.56 | at most 3 |
| model_inl | model inl_error_lsb | 0.015 | 0.021 | 0.037 | 0.008 | at most 0.2 |
| logic_bench | logic failures | 0 | | | | 0 |
| logic_reset | logic unknown_outputs | 0 | | | | 0 |
| flow_violations | flow route_violations | 0 | | | | 0 |
| slack_slow | flow worst_slack_slow_ns | 0.375 | | | | at least 0 |
| slack_fast | flow worst_slack_fast_ns | 0.130 | | | | at least 0 |
| model_slopes (own) | model_parameters slope_error_pct | 0.43 | 0.47 | 0.62 | 0.48 | at most 3 |
| | model_parameters tap_error_pct, the model's own tap currents | 0.40 | 0.46 | 1.02 | 0.18 | |
| burst_function (own) | burst code_errors, every pin at 7 | 0 | | | | 0, at tt |
| burst_power (own) | burst power_mw, every pin at 7, TAP = 0 | 679 | | | | at most 700, at tt |
| tap_function (own) | tap tap_errors, every pin and TAP at 7 | 0 | 0 | 0 | 0 | 0 |
| | tap tap_worst_lsb, LSB_se | 0.49 | 0.74 | 0.81 | 0.51 | |
| tap_power (own) | tap power_mw, every pin and TAP at 7 | 686 | | | | at most 700, at tt |
| tap_weights (own) | tap_weights tap_error_pct | 0.40 | 0.46 | 1.02 | 0.18 | at most 3 |
| operating_point (own) | operating_point failed_settings, 12 pin, TAP and code settings | 0 | 0 | 0 | 0 | 0 |
| ripple (own) | transfer ripple_lsb at static code 63 | 0.49 | 0.56 | 0.51 | 0.50 | at most 0.5 (open) |
| switch_vce (own) | linearity vce_max_switch, pin code 3, V | 1.40 | 1.45 | 1.39 | 1.37 | at most 1.5 |
| switch_vce_pins (own) | slopes vce_max_switch, pin codes 0 to 7, V | 1.42 | 1.48 | 1.42 | 1.39 | at most 1.5 |
| switch_vce_settings (own) | operating_point vce_max_switch, V | 1.41 | 1.47 | 1.42 | 1.38 | at most 1.5 |
| switch_vbc (own) | slopes vbc_on_max, V | 0.14 | 0.13 | 0.29 | 0.11 | at most 0.31 |
| tail_vce (own) | slopes tail_vce_min, V | 0.79 | 0.58 | 0.64 | 0.97 | at least 0.4 |
| encoder_headroom (own) | encoder tail_drain_min_v, V | | 0.47 | | | at least 0.4, at slow_cold |
| netlist_bench, netlist_reset (own) | flow netlist_failures, netlist_unknown_outputs | 0, 0 | | | | 0 |
| soa_* (own) | SOA counts of every bench | 0 | 0 | 0 | 0 | 0 |
| | transfer latency_cycles | 1.44 | 1.50 | 1.56 | 1.36 | |
| core_fullscale | core_static fullscale_vppd, extracted core alone | 0.883 | 0.888 | 0.971 | 0.794 | at least 0.7 |
| slice_function | slice_retime bit_errors, extracted slice alone | 0 | 0 | 0 | 0 | 0 |

The SOA rows of the transient benches count the PDK's SOA messages, and those of the linearity, slopes, model and
tap weight benches read every MOS and HBT terminal voltage at the solved points against the PDK's limits, with the
tap off in all but the tap weight bench. The largest INL and DNL of the 20 mismatch samples at each corner are
shown. The worst INL rose from 0.22 to 0.25 LSB to 0.29 to 0.34 LSB since the CI run of commit 1911cef. The
rebuilt carry hold added 28 instances, which moves the fixed-seed mismatch draws of the devices after it, and no
run separated that from the other changes. The operating point bench solves the whole macro at every pin code with
TAP at the same code and at four mixed settings (design notes, operating point at every setting). One setting,
every pin and TAP at 7 at tt, was solved by the sparse solver after KLU failed, as the bench allows. The held
column-3 carry switch sets the largest switch Vce at slow_cold, 1.48 V with every pin at 7, since its replica was
built of the pre-driver's own resistor units (it read 1.519 V before). The clock ripple was cut from 1.24 to 1.49
LSB to 0.49 to 0.56 LSB by a resistor between each slave latch's and pre-driver's tail and its NMOS, and its own
row is still missed by up to 0.06 LSB after three recorded attempts (design notes, clock ripple). The tap bench's
figure tap_worst_lsb is the largest distance of a sample from its expected level, against one LSB_se for an
error, and at fast_cold its operating point converged only through ngspice's transient fall-back, which signoff
notes. The power figures with every pin at 3 and 7 and the tap off and on are 616, 679 and 686 mW at tt. SFDR at
slow_hot is 4.7 dB below the ideal sequence's figure, because the extracted ladder nodes settle more slowly
(design notes, ladder node capacitance of the drawn core). The planted faults (bias_reference on the slopes row
and on the model's own slope row, retime_in_phase on the burst bench, tap_bypassed on the tap bench at tt,
cfg_order on the logic bench, and ladder_short on the core's LVS) were all caught in the same run. The crossed
corners were run outside CI (design notes, crossed corners), and two of their cases stand in signoff/pending.

## Run time

Each whole-circuit run takes about 12 to 18 minutes with one ngspice thread while eight runs share the machine.
The CI run above took 59 minutes on 8 cores, unshared: 47 minutes for the macro's main phase, beside which the
core and the retiming slice were signed off, and 11 minutes for its faults. That misses the 45-minute target that
leaves room for the interleave variant (signoff/pending). The CI run of commit 72c3640, whose static benches no
longer solve a separate operating point before their sweeps, printed the same figures to the last digit and took
61 minutes (main phase 49, faults 11). The longest parts are the static benches that switch pin or tap codes at slow_hot
(the model bench 1014 s, the model_parameters bench 677 s, twice, once for the bias fault), whose sweeps still fall
back on gmin stepping there (design notes, static sweeps at slow_hot). The table gives the wall time of each run
in that CI run, from its run folder's first and last files. The linearity bench gives the mean and the longest of
its 20 mismatch samples at each corner, and the operating point bench its whole run of 12 settings, three at a
time.

| Bench | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| transfer | 775 s | 878 s | 698 s | 879 s |
| spectrum | 700 s | 1075 s | 628 s | 1030 s |
| burst | 265 s | | | |
| tap | 188 s | 224 s | 181 s | 251 s |
| tap_weights | 33 s | 43 s | 442 s | 33 s |
| linearity, mean and longest sample | 90, 162 s | 57, 65 s | 79, 100 s | 70, 91 s |
| slopes | 58 s | 65 s | 92 s | 57 s |
| model | 245 s | 276 s | 1014 s | 243 s |
| model_parameters | 93 s | 118 s | 677 s | 95 s |
| operating_point | 533 s | 419 s | 385 s | 333 s |
| encoder | | 167 s | | |
| flow | 343 s | | | |

## Drawn core

The core (five switch quads, the tap quad and both ladders) is drawn by `layout/core.tcl` in Magic from the
PDK's KLayout PCells and is 95,828 um² (signoff's core.area_um2). The ladders are mirrored about the centre at the
top. The tap quad's row sits right under them, between the output trunks, and the switch quads below it, bit 3
nearest the output and the carry quad farthest. The tap pairs' tails stay outside the core, so their emitters
(te1 to te3) are core ports like the switch bases. `signoff/core.toml` runs DRC, LVS and the capacitance-only
extraction of the core with its own row, core_fullscale. The picture is drawn by
`make picture` and leaves out the supply return metal above Metal4.

![Drawn core](doc/core_layout.png)

## Retiming slice

One retiming flop (light master latch, slave latch, follower pair and pre-driver) is drawn as the leaf
retime_slice by `layout/slice.tcl`, in one row of 388 by 46 um with the clock entering at the left end.
`signoff/slice.toml` runs its DRC, LVS and capacitance-only extraction with its own row, slice_function: the
extracted slice, clocked at 10 GHz through the clock receiver and one buffer, retimes a 64-bit pattern into one
switch pair over its tails while its slave port loads a tap latch, and must make no bit error at any corner
(`benches/slice_retime.sp`). In the CI run of 2c643f6 it made none, with latencies of 41.3, 46.2, 50.2 and 34.7 ps
at tt, slow_cold, slow_hot and fast_cold (extracted slice). The macro's whole-circuit rows do not use the drawn
slice yet and still simulate the flops from their schematics (signoff/pending).

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| VCC, VSS | supply | 2.375 to 2.625 V, 0 V | one analog supply |
| D5P/D5N .. D0P/D0N | in | CML, high VCC, low VCC - 0.3 V | 10 Gb/s, captured on the rising CKP - CKN crossing |
| CKP, CKN | in | CML, 300 mV per side | 10 GHz, 50 ohm to VCC on chip |
| IREF | in | current input | 200 uA sunk from an external reference |
| P0..P3[2:0] | in | 1.2 V CMOS | static, I_k = I_nom (5 + P_k)/8, nominal code 3 |
| TAP[2:0] | in | 1.2 V CMOS | static, tap unit I_nom TAP/16, reset code 0 (tap off) |
| OUTP, OUTN | out | VCC - 0.91 V up to VCC | each into 50 ohm to VCC; code steps overshoot VCC briefly |
| SCLK, SDI, CSN, RSTN, SDO | twill_cfg | 1.2 V CMOS | SPI mode 0, 15-bit word loaded on CSN rising (configuration register) |

## Data timing at the pins

Each D pin is captured by the rising crossing of CKP and CKN at the pins. The clock reaches the input flops
through the receiver, the root buffer and a leaf buffer, 23 ps after the pin crossing at fast_cold and 38 ps
after it at slow_hot (schematic, scratch runs of the clock tree with its latch loads). The data must therefore
be valid over a window that starts at the crossing.

| Parameter | Value | Condition |
|---|---|---|
| Setup, D valid (50 %) before the CKP/CKN rising crossing | 0 ps | every corner |
| Hold, D valid (50 %) after the crossing | 60 ps | every corner |
| D edges (10 to 90 %) | 20 ps | 100 ohm source |
| Latency | one clock cycle plus about 44 ps | from the capturing crossing to the output's mid-step, tt (transfer bench, CI run) |

The transfer bench holds each code only inside this window and drives its complement for the rest of the
period, so setup and hold are tested at their limits in the same run. The spectrum bench changes the data 60 ps
after each crossing.

## Configuration register

The pins P0..P3 and the tap code TAP are set through twill_cfg, a 15-bit SPI register (mode 0) built from the
PDK's 1.2 V standard cells. The host shifts the word {TAP, P3, P2, P1, P0} in on rising SCLK while CSN is low,
most significant bit first (TAP[2] first, P0[0] last), and CSN rising copies it to the pins. A frame of fewer
than 15 bits leaves the pins unchanged, and a longer one loads its last 15 bits, so registers can be chained
through SDO. SDO shows the top bit of the shift register, re-timed on falling SCLK and held while CSN is high,
so the next frame reads the word back on its rising edges. RSTN is asynchronous and active low. It sets every
column to pin code 3 and TAP to 0 (tap off), and clears the shift register, the bit count and SDO. For example,
TAP = 5 with (P0, P1, P2, P3) = (0, 7, 3, 5) is sent as 101 101 011 111 000.

The register held 12 bits before the tap was added. A 12-bit frame of that earlier word is now a short frame
and leaves every pin unchanged, so a host must send the tap field as well. TAP drives the tap pairs of the
macro and the tap input of the real-number model.

| Bits | Field | Reset |
|---|---|---|
| 14:12 | TAP | 0 |
| 11:9 | P3 | 3 |
| 8:6 | P2 | 3 |
| 5:3 | P1 | 3 |
| 2:0 | P0 | 3 |

The register is signed off at an SCLK of 50 MHz (`flow/twill_cfg.sdc`), with the host timing below.

| Parameter | Value |
|---|---|
| SCLK | at most 50 MHz, low while idle |
| SDI | changes 2 to 5 ns after falling SCLK |
| CSN falling | at least half an SCLK period before the first rising edge |
| CSN rising | at least 2 ns after the last falling edge and half a period before the next rising edge |
| SDO | changes on falling SCLK, valid at least 5 ns before the next rising edge |
| P0..P3, TAP | settle within 5 ns of CSN rising |
| RSTN release | at least 2 ns after and 5 ns before any SCLK or CSN edge |

The stock OpenROAD flow (`flow/run.sh`) routes the register and times it at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners one at a time, with a 5% derate. The routed netlist then runs through the same
bench and reset test in Icarus.

## Building and testing

The project needs ngspice 45, xschem, Magic, netgen, KLayout, Icarus Verilog 13, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy, pytest and matplotlib, the IHP SG13G2 PDK under
`$PDK_ROOT`, and the `signoff` command, which is the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

```
make            # netlist the leaf schematics with xschem and draw the core into build/
make picture    # redraw doc/core_layout.png from build/core.gds
make logic      # the register bench and reset test in Icarus
make flow       # twill_cfg through the stock OpenROAD flow, timed at the slow and fast corners
make check      # the tests: pytest, then signoff run on every configuration in signoff/
make sfdr-sweep # SFDR at tt for sines in bins 5 to 61 (eight whole-circuit runs, not part of CI); SWEEP_CORNER=slow_hot for slow_hot
make noise      # the output noise estimate from .noise at every corner (not part of CI)
make tap-off    # the tap bench at TAP = 0, tt, for the datasheet's tap plot (not part of CI)
make plots      # the datasheet's plots from the runs of make check and the three targets above
```

`.ci/run` installs what it needs and runs `make check`. While designing, one bench at one corner runs with
`signoff sim signoff/twill_ladder.toml BENCH --corner tt`.

## Repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells, one xschem schematic each, with the reason for each size beside its device |
| spice/ | hand-written SPICE above the leaves, up to the top cell `twill_ladder` |
| model/ | the real-number SystemVerilog model of the macro |
| rtl/ | the configuration register twill_cfg |
| flow/ | its OpenROAD flow settings, constraints and timing script |
| benches/ | ngspice testbenches and their stimulus |
| scripts/ | measurement code and generators |
| tests/ | pytest tests of the scripts, their cases and the planted faults |
| layout/ | the Magic script of the drawn core, its PCell generator and the picture script |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| doc/ | datasheet, design review and design notes |
