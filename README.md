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

The figures below come from the CI run of commit 6eb8371 (`.ci/run` on a clean clone, 2026-12-20). Later commits
change documents, plots and the benches that run outside CI, and merge the static benches' drive decks and
tidy the register bench without changing any figure. Every transistor row simulates the leaf cells from
their schematics (netlisted by xschem) around the drawn core, whose switch quads and ladders come from the
capacitance-only extraction of its layout. The model rows compare the real-number model with those transistors
at the same corner, and the register rows come from Icarus and the stock OpenROAD flow. The limits are the
specification's. `signoff run` printed SIGNOFF PASS for both configurations, and writes the full table into
`build/signoff/twill_ladder/spec/table.md`. The datasheet (`doc/datasheet.rst`) gives the same figures for a
user of the macro.

| Row | Figure | tt | slow_cold | slow_hot | fast_cold | Limit |
|---|---|---|---|---|---|---|
| function_typ, function | transfer code_errors | 0 | 0 | 0 | 0 | 0 |
| power | transfer power_mw, every pin at 3 | 630 | | | | at most 700, at tt |
| sfdr | spectrum sfdr_dbc | 44.0 | 43.4 | 41.2 | 45.8 | at least 38 (stretch 45) |
| | spectrum ideal_sfdr_dbc | 45.7 | 45.7 | 45.7 | 45.7 | |
| inl | linearity inl_lsb, worst of 20 samples | 0.29 | 0.25 | 0.32 | 0.29 | at most 0.5 |
| dnl | linearity dnl_lsb, worst of 20 samples | 0.22 | 0.19 | 0.24 | 0.21 | at most 0.5 |
| fullscale | linearity fullscale_vppd | 0.904 | 0.912 | 1.004 | 0.807 | at least 0.7 |
| slopes | slopes slope_error_pct | 0.58 | 0.74 | 1.08 | 0.56 | at most 3 |
| model_inl | model inl_error_lsb | 0.015 | 0.021 | 0.037 | 0.008 | at most 0.2 |
| logic_bench | logic failures | 0 | | | | 0 |
| logic_reset | logic unknown_outputs | 0 | | | | 0 |
| flow_violations | flow route_violations | 0 | | | | 0 |
| slack_slow | flow worst_slack_slow_ns | 0.387 | | | | at least 0 |
| slack_fast | flow worst_slack_fast_ns | 0.134 | | | | at least 0 |
| model_slopes (own) | model slope_error_pct | 0.43 | 0.47 | 0.62 | 0.47 | at most 3 |
| burst_function (own) | burst code_errors, every pin at 7 | 0 | | | | 0, at tt |
| burst_power (own) | burst power_mw, every pin at 7 | 692 | | | | at most 700, at tt |
| switch_vce (own) | linearity vce_max_switch, V | 1.41 | 1.48 | 1.41 | 1.37 | at most 1.5 |
| switch_vbc (own) | slopes vbc_on_max, V | 0.13 | 0.11 | 0.27 | 0.10 | at most 0.31 |
| tail_vce (own) | slopes tail_vce_min, V | 0.78 | 0.56 | 0.63 | 0.97 | at least 0.4 |
| encoder_headroom (own) | encoder tail_drain_min_v, V | | 0.47 | | | at least 0.4, at slow_cold |
| netlist_bench, netlist_reset (own) | flow netlist_failures, netlist_unknown_outputs | 0, 0 | | | | 0 |
| soa_* (own) | SOA counts of every bench | 0 | 0 | 0 | 0 | 0 |
| | transfer ripple_lsb at static code 63 | 1.24 | 1.49 | 1.24 | 1.30 | |
| | transfer latency_cycles | 1.44 | 1.50 | 1.55 | 1.36 | |
| core_fullscale | core_static fullscale_vppd, extracted core alone | 0.883 | 0.888 | 0.971 | 0.794 | at least 0.7 |

The SOA rows of the transient benches count the PDK's SOA messages, and those of the linearity, slopes and model
benches read every MOS and HBT terminal voltage at the solved codes against the PDK's limits. The clock-rate
ripple at a static code has no limit. Its cause is in `doc/design_notes.rst`, as are the crossed corners, which
were run once outside CI. The largest INL and DNL of the 20 mismatch samples at each corner are shown. They rose
from 0.21 and 0.18 LSB at worst in the previous build, because the column mirror cascodes added instances and so
changed every sample's draw. The mean over the 20 samples stayed at 0.12 to 0.13 LSB of INL. SFDR at slow_hot is
4.5 dB below the schematic's figure, because the extracted ladder nodes settle more slowly (design notes, ladder
node capacitance of the drawn core). The planted faults (bias_reference on the slopes and on the model's own
slope row, retime_in_phase on the burst bench, cfg_order on the logic bench, and ladder_short on the core's LVS)
were all caught in the same run.
`signoff run signoff/twill_ladder.toml --release`, run once on a clone of the same commit after that CI run
(2026-12-20, 25 minutes), printed SIGNOFF PASS with 31 of 31 spec items and 4 of 4 faults.

## Run time

Each whole-circuit run takes about 5 to 7 minutes with one ngspice thread on an unshared machine. The times below
are the wall times of each run in the CI run above, in which eleven ngspice runs shared 8 cores (CI's own and
three runs of `make sfdr-sweep`), so they are about 1.6 times the unshared figures.

| Bench | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| transfer | 589 s | 661 s | 525 s | 660 s |
| spectrum | 597 s | 640 s | 529 s | 649 s |
| burst | 119 s | | | |
| linearity, nominal run | 67 s | 62 s | 142 s | 81 s |
| slopes | 51 s | 73 s | 196 s | 67 s |
| model | 242 s | 303 s | 629 s | 321 s |
| encoder | | 144 s | | |
| logic | 1 s | | | |
| flow | 122 s | | | |

## Drawn core

The core (five switch quads, the tap quad and both ladders) is drawn by `layout/core.tcl` in Magic from the
PDK's KLayout PCells and is 95,828 um² (signoff's core.area_um2). The ladders are mirrored about the centre at the
top. The tap quad's row sits right under them, between the output trunks, and the switch quads below it, bit 3
nearest the output and the carry quad farthest. The tap pairs' tails stay outside the core, so their emitters
(te1 to te3) are core ports like the switch bases. `signoff/core.toml` runs DRC, LVS and the capacitance-only
extraction of the core with its own row, core_fullscale. The picture is drawn by
`make picture` and leaves out the supply return metal above Metal4.

![Drawn core](doc/core_layout.png)

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| VCC, VSS | supply | 2.375 to 2.625 V, 0 V | one analog supply |
| D5P/D5N .. D0P/D0N | in | CML, high VCC, low VCC - 0.3 V | 10 Gb/s, captured on the rising CKP - CKN crossing |
| CKP, CKN | in | CML, 300 mV per side | 10 GHz, 50 ohm to VCC on chip |
| IREF | in | about 1.2 V | 200 uA sunk from an external reference |
| P0..P3[2:0] | in | 1.2 V CMOS | static, I_k = I_nom (5 + P_k)/8, nominal code 3 |
| TAP[2:0] | in | 1.2 V CMOS | static, tap unit I_nom TAP/16, reset code 0 (tap off) |
| OUTP, OUTN | out | VCC - 0.05 to VCC - 0.91 V | each into 50 ohm to VCC |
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
and leaves every pin unchanged, so a host must send the tap field as well. TAP drives the tap input of the
real-number model, and the tap's transistor circuit is not yet part of the macro.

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
make sfdr-sweep # SFDR at tt for sines in bins 5 to 61 (eight whole-circuit runs, not part of CI)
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
