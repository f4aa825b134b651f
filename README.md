# Ulumap

Ulumap is a chaotic entropy source for the secure element of a key-storage chip, built in IHP SG13G2 on sg13_hv devices. A switched-capacitor network iterates the piecewise-linear map

    x[n+1] = b x[n] - a VDD h[n],   b = 1.5, a = 0.5

once per clock at 5 MHz, and an inverter comparator with its threshold V1 near VDD/2 gives the raw bit h[n]. The capacitors are cap_cmim units of 133 fF (C1 = C2 = C3 = 3 C4 = 400 fF). The usual circuit of this kind loses slope near the ends of the state range, because its voltage follower loses gain there, and the raw bits then show long runs. Ulumap buffers the state with a rail-to-rail class-AB follower whose closed-loop gain holds over the whole range, and sets that gain to 1.05 with a divider of matched rhigh units to make up the slope that the network parasitics take.

The circuit is first described in "A Truly Random Source Circuit Based on Chaotic Dynamical System" (Chinese Journal of Semiconductors, 2004), section 3. Ulumap drives the bit onto the bottom plate of C2 instead of the top plate of C3, so that every settled node of the network stays between 0.17 and 0.83 VDD.

## Block diagram

```
 EN ─────┬───────────────────────┐
         v                       v
   ulumap_bias ──IBC,RDY──> ulumap_clockgen <── CLK
     │ IBN, IBP               │ PH1, PH2 and complements, RUN, RUNB     STB, RUND, END (VDDD)
     v                        v                                            │
   ulumap_core: ulumap_follower + ulumap_switchcap (C1..C4, gates)  ──> VG v
     ^ HB                                       │ G                  ulumap_health ──> ALARM, READY
     │                                          v                          ^
     └────────────── H ─────────────── ulumap_comparator ──> HD (VDDD) ────┘
```

| Cell | Function |
|---|---|
| ulumap_bias | beta multiplier with a start-up kick and a second branch that flattens temperature, 10 uA IBN and IBP, 1 uA IBC, RDY |
| ulumap_clockgen | clock input, RUN synchroniser on the falling CLK edge, clock-loss timer, non-overlapping phases with a 3 to 6 ns gap, VDDD copies STB and RUND, VDDD level detector and a delay of about 60 us for END |
| ulumap_comparator | long-channel threshold inverter, latch transparent in phase 2 and reset in the preset, slow plate b driver, HD on VDDD |
| ulumap_follower | complementary input pairs, folded cascode with degenerated loads, Monticelli class-AB output, cascoded Miller compensation, preset clamp, 1:20 gain divider |
| ulumap_switchcap | C1 to C4 as ten 133 fF units, transmission gates of both phases, preset of node f, guard of f driven from g |
| ulumap_core | follower and switch network, the drawn block |
| ulumap_health | repetition-count and adaptive-proportion tests with a 1024-bit start-up test, sticky ALARM and READY, in SystemVerilog (rtl/ulumap_health.sv) on the kit's sg13g2 standard cells at VDDD |

The top level, cells/ulumap.sp, joins the analog blocks and is included by the testbenches. It brings node f out as VF for the benches. The health monitor is logic, synthesised on its own, and takes HD, STB, RUND and END.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | core supply of HD, STB and RUND |
| VSS | ground | | |
| EN | input | VDD CMOS | enable. Low turns the bias off and presets the state |
| CLK | input | VDD CMOS | map clock, 5 MHz, 45 to 55 % duty |
| H | output | VDD CMOS | raw bit h[n], latched at the end of phase 2 |
| VG | output | analog | map state, at most 100 fF of external load |
| HD | output | VDDD CMOS | the latched bit for the health monitor |
| STB | output | VDDD CMOS | rises when phase 1 ends. It does not toggle while RUN is low |
| RUND | output | VDDD CMOS | RUN in the core domain, low during the preset |
| END | output | VDDD CMOS | VDDD copy of EN, held low until VDDD has been above the detector's trip for about 60 us |
| ALARM | output | VDDD CMOS | from ulumap_health: a health test has failed. Sticky, cleared only while EN is low |
| READY | output | VDDD CMOS | from ulumap_health: the start-up test has passed and ALARM is low |

CLK high gives phase 1, in which the follower charges C1, C2 and the plates of C3 to the state and the latched bit drives plate b of C2. CLK low gives phase 2, in which the charge is redistributed onto C4 and the follower tracks the new state while the latch is transparent. The phases do not overlap, with a gap of 3 to 6 ns (3.137 to 5.67 ns over the corners in the clean-clone .ci/run of commit 089f7b2, bench clock_gap). While RUN is low, phase 1 is held, the follower output is clamped to VSS, the latch is reset and node f is pulled to VDD. The first phase 2 after the preset redistributes that charge, but the first state that it makes is not VDD/2. It is measured at 2.09 to 2.11 V (0.633 to 0.639 VDD) at tt, 1.85 to 1.87 V (0.617 to 0.625 VDD) at ss_cold and ss_hot and 2.34 to 2.36 V (0.651 to 0.656 VDD) at ff_cold, over the map runs of the sign-off (extracted core, the clean-clone .ci/run of commit 133f6c4). RUN rises on a falling CLK edge once EN and RDY are high, and falls when EN falls or when CLK stops at one level for about 2 us. The first bits after every preset are predictable, so no bit is for use until READY is high.

## Drawn core

ulumap_core, the follower with the switch network and its capacitors, is drawn by layout/ulumap_core.py, a klayout.db script that places the kit's PCells one at a time and writes build/gds/ulumap_core.gds (`make layout`). The capacitor array is a 5 by 7 array of 133 fF units with a ring of dummies, in which C1, C2, C3 and C4 each have their centroid at the centre and C4 is the centre unit. The switches stand in a column east of the array, and node f runs straight to the follower's input under a shield tied to g. The follower is drawn in two parts: the input pairs (common centroid, split into halves, dummies at the ends) and the folded cascode with its degeneration on the west, and the bias, the class-AB stacks and control, the output stage, the Miller capacitors and the 21-unit rhigh divider (top unit in the middle) on the east. The sign-off configuration signoff/ulumap_core.toml runs the kit's DRC, LVS and capacitance extraction on it and judges core_follower_pm on the extracted netlist, and signoff/ulumap.toml simulates every bench through the core on that extracted netlist.

Its figures below come from the extraction in the clean-clone `.ci/run` of commit 089f7b2, which gave the same figures as that of commit d491445.

| Figure | Value |
|---|---|
| size | 244.95 um by 104.4 um |
| ulumap_core.area_um2 | 25,573 um2 |
| ulumap_core.wiring_fF (extracted wiring capacitance) | 668.9 fF |

![Layout of ulumap_core](doc/figures/ulumap_core_layout.png)

## Model

The behavioural model (ulumap/model.py, described in the Model document) iterates

    x[n+1] = k_f x[n] + k_g G(x[n]) - a VDD h[n] + c + q(x[n]) / C_f + e[n],   h[n] = (G(x[n]) > V1)

with every parameter taken from block runs at the same corner: clocked steps of the extracted core from ideal phase sources with the follower loop closed at its ports (k_f, k_g, a, c, with injection and feedthrough), the follower's DC transfer through the core (G), the capacitance on node f over the state range (C_f and q), the comparator's DC sweep (V1) and .noise in each phase (e, an estimate). The model bench, `python3 -m ulumap.modelbench`, fits 200 model iterations as the map bench fits the transistors and compares both branch slopes with a 60-iteration whole-circuit map run from the same preset. The figures below come from the clean-clone `.ci/run` of commit d491445. The transistor slopes are those of that whole circuit (extracted core, schematic bias, clock generator and comparator), and the entropy figures come from 1,000,000 model bits.

| Corner | Model branches | Transistor branches | model.b_error | C_f (capacitance on f over the range) | H(8) - H(7) | Min-entropy (Markov) | Noise estimate |
|---|---|---|---|---|---|---|---|
| tt | 1.4736, 1.4570 | 1.4712, 1.4726 | 0.0156 | 157.4 fF (152.8 to 170.5) | 0.564 | 0.382 | 711 uV |
| ss_cold | 1.4782, 1.4618 | 1.4746, 1.4799 | 0.0181 | 173.0 fF (166.5 to 184.0) | 0.560 | 0.374 | 628 uV |
| ss_hot | 1.4729, 1.4650 | 1.4739, 1.4743 | 0.0092 | 173.0 fF (167.1 to 183.7) | 0.567 | 0.396 | 742 uV |
| ff_cold | 1.4738, 1.4547 | 1.4691, 1.4647 | 0.0100 | 142.2 fF (139.0 to 157.9) | 0.566 | 0.421 | 677 uV |

The block runs gave the same parameters as in the run of commit 5c3c91d (model_b 0.0082 to 0.0143 there). The difference is in the 60-iteration transistor runs, whose orbits moved with the END detector that the clock generator gained in between, and with them the first state of the model and the high branch of the transistor fit (by up to 0.006 at tt). The margin of model_b is 0.0019 at ss_cold in this run. With the rebuilt clock generator, the clean-clone .ci/run of commit 089f7b2 gave model_b of 0.0162 at tt, 0.0101 at ss_cold, 0.0068 at ss_hot and 0.0112 at ff_cold, so its smallest margin moved to tt, 0.0038; its entropy figures were within 0.001 of those of the table.

![Return map of the model at tt](doc/figures/model_return_map.png)

The picture above holds 1,000,000 iterations of the model at tt, drawn with python3 -m ulumap.plots modelmap (`make datasheet`) from the model.json of the tt model run of the clean-clone `.ci/run` of commit 089f7b2; drawn from the run of d491445 it came out the same. The planted fault tests/faults/phase2_overlap.patch lets phase 2 start before phase 1 ends, which only the transistor run sees. model_b caught it at every corner (b_error 0.027 to 0.079) in the run of d491445, and, rewritten on the rebuilt clock generator as the same slip (the phase 2 split driven from the clock inverter ahead of the non-overlap gate), the faults stage of the run of 089f7b2 caught it again.

## Health monitor

ulumap_health (rtl/ulumap_health.sv) takes a bit from HD on every rising edge of STB and runs the repetition-count test and the adaptive-proportion test of NIST SP 800-90B, section 4.4, with a window of 1024 bits. Its reset comes from RUND and END. Either low resets the tests, their counters and READY at once, and the release passes two flip-flops clocked by STB, so the first STB edge after RUN rises never meets a register leaving reset. ALARM is set by either test and cleared only while END is low, never by RUND, so a clock stop keeps it for the host to read. READY rises with the 1024th bit after each release if neither test has failed, and it is the start-up pass and not ALARM, so it stays low after a clock stop while ALARM is held.

| Port | Chip signal | Direction | Function |
|---|---|---|---|
| clk | STB | input | bit strobe, 5 or 10 MHz |
| rst_n | RUND | input | low resets the tests and READY |
| en | END | input | low resets the tests and READY and clears ALARM |
| bit_in | HD | input | raw bit |
| alarm | ALARM | output | sticky failure of either test |
| ready | READY | output | start-up test passed and ALARM low |

The cutoffs are set for a false-alarm rate of 2^-20 at the lowest min-entropy that the model bench gave over the corners in the clean-clone `.ci/run` of commit 5c3c91d, 0.375 bits per bit at ss_cold, which gives 55 for the repetition count and 853 of 1024 for the adaptive proportion. The run of commit d491445 gives 0.374 at ss_cold and the same cutoffs. `make cutoffs` writes them into rtl/ulumap_health_cutoffs.sv with ulumap/healthgen.py, together with 20 windows of the model's bit stream at that corner (tests/cases/health_model_bits.txt).

The testbench tests/health/health_tb.sv (Icarus, run by tests/health/run as the command bench health_tb) feeds the model's stream after a preset and checks that no test fails and that READY rises with the 1024th bit. It then checks stuck-at-0 and stuck-at-1 streams (ALARM on the 55th equal bit), a stream biased past the proportion cutoff (ALARM within two windows) and one just inside it (no alarm), the clock-stop sequence (ALARM held through RUND low and 1024 healthy bits, READY low until END clears both), a release on the same edge as the first STB edge, END high after its power-up pulse, and RUND high with END low from power-up. Every X or Z on ALARM or READY after the first reset counts in health_tb.reset_unknowns. The planted fault tests/faults/alarm_cleared_by_reset.patch resets the release of the alarm clear from RUND as well as END, and the clock-stop case catches it.

flow/run takes the monitor through the kit's stock OpenROAD flow for ihp-sg13g2 at 10 MHz, with the slow and fast Liberty corners and a 5 % derate, and times the routed block at each corner on its own. HD's input delay is one phase 1 (43 ns at 10 MHz and 45 % duty), the bound of the map bench's hd_setup figures, with the smallest hd_hold figure as its minimum, and the recovery and removal of RUND and END at the release flip-flops are timed.

## Results

The figures below come from the clean-clone `.ci/run` of commit 089f7b2 (`signoff run` on signoff/ulumap.toml and signoff/ulumap_core.toml), read from the datasheet that was written from its results (`make datasheet`). Every bench that passes through ulumap_core simulates its extracted layout (capacitance only), and the bias, clock generator and comparator are simulated from their schematics with estimated wire loads. The sign-off's own table labels every row of this configuration as a schematic result, which is not what was simulated, so the last column here says what was. The worst value over the corners and samples is given, with the corner where it occurs. The datasheet (doc/datasheet.md) gives every row at every corner from the same run.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| map_b_typ (fitted slope, tt) | 1.40 to 1.60 | 1.468 | tt | extracted |
| map_residual_typ | at most 10 mV | 1.72 mV | tt | extracted |
| map_b (every corner, four mismatch samples) | 1.40 to 1.60 | 1.462 to 1.475 | 1.462 at ff_cold | extracted |
| map_residual | at most 10 mV | 3.40 mV | ss_cold | extracted |
| map_vg_low | at least 0.5 V | 0.751 V | ss_cold | extracted |
| map_vg_high (VDD less the highest state) | at least 0.5 V | 0.894 V | ss_hot | extracted |
| supply_current | at most 470 uA | 354 uA | tt | extracted |
| follower_gain (closed-loop gain, 0.5 V to VDD - 0.5 V) | at least 0.995 | 1.050 | every corner | extracted |
| follower_pm (phase margin, phase 1 load) | at least 55 deg | 62.1 deg | ff_cold | extracted |
| core_follower_pm (drawn core alone) | at least 55 deg | 62.1 deg | ff_cold | extracted |
| follower_settle (1.2 V step to 1 mV) | at most 80 ns | 39.3 ns | ss_hot | extracted |
| follower_offset (sigma of 30 samples) | at most 3 mV | 2.06 mV | tt | extracted |
| bias_startup | at most 5 us | 0.47 us | ss_cold | schematic |
| model_b (larger branch difference, model against transistors) | at most 0.02 | 0.0162 | tt | model from block runs of the extracted core, against the whole circuit with the extracted core |
| health_bench (failures of the self-checking testbench) | 0 | 0 | Icarus | logic |
| health_reset (unknown outputs after reset) | 0 | 0 | Icarus | logic |
| health_route (violations after detailed routing) | 0 | 0 | OpenROAD flow | logic |
| health_setup (worst setup slack, recovery included) | at least 0 ns | 4.75 ns | over the slow and fast corners | logic |
| health_hold (worst hold slack, removal included) | at least 0 ns | 0.116 ns | over the slow and fast corners | logic |
| map_longest_run (own row) | at most 2 | 2 | every corner | extracted |
| map_v1_margin (own row) | at least 0 mV | 64.0 mV | ss_hot | extracted |
| hd_setup, hd_hold (own rows) | at least 3 ns | 126.9 ns, 5.59 ns | ss_hot, ff_cold | extracted |
| vc_excursion (own row) | at most 300 mV | 0 mV | every corner | extracted |
| clock_stop_restart (own row) | at most 2 | 2 | every corner | extracted |
| clock_gap_ph1_ph2, clock_gap_ph2_ph1 (own rows, non-overlap gap at VDD/2) | 3 to 6 ns | 3.441 to 5.67 ns | ff_cold, ss_hot | extracted |
| clock_gap_ph1_ph2_10, clock_gap_ph2_ph1_10 (own rows, true lines at 10 %, complements at 90 %) | 3 to 6 ns | 3.137 to 5.102 ns | ff_cold, ss_hot | extracted |
| end_power_on_fast_ramp (own row, END low after VDDD reaches 90 % of a 0.5 us ramp) | at least 0.5 us | 56.85 us | ff_cold | schematic |
| end_power_on_slow_trip (own row, END low after the detector trips on a 100 us ramp) | at least 0.5 us | 57.97 us | ff_cold | schematic |
| end_power_on_slow_ramp (own row, END low after VDDD reaches 90 % of a 100 us ramp) | at least 0.5 us | 31.32 us | ff_cold | schematic |
| end_power_on_trip (own row, VDDD at the detector's trip) | 800 to 950 mV | 836.3 to 921.3 mV | ff_cold, ss_cold | schematic |
| end_power_on_vddd_first (own row, END before EN with VDDD first) | at most 100 mV | 38.8 mV | ss_cold | schematic |
| vddd_copies_clean (own row, lowest VDDD above which STB and RUND stay within 10 % of their rails, run at ss_cold only) | at most 800 mV | 743.9 mV | ss_cold | schematic |
| follower_cin_variation (own row) | at most 5 fF | 16.7 to 19.2 fF, missed | ff_cold | extracted |
| entropy (stretch, H(8) - H(7) of 1,000,000 bits) | at least 0.53 | 0.560 | ss_cold | model |
| map_b_10mhz and map_b_typ_10mhz (stretch, four corners without mismatch) | 1.40 to 1.60 | 1.458 | ss_hot | extracted |
| map_residual_10mhz (stretch) | at most 10 mV | 2.98 mV | ss_cold | extracted |
| map_vg_low_10mhz, map_vg_high_10mhz (stretch) | at least 0.5 V | 0.765 V, 0.934 V | ss_cold | extracted |

The closed-loop gain is 1.05 by design, set by the divider that makes up part of the slope that the network parasitics take. On the extracted core the branch slopes sit near 1.46 to 1.48 and a at 0.43 to 0.44, because the wiring of nodes b to e is above the budgets of the architecture (design notes, Drawn core). V1 stays inside the window in which no three equal bits can follow, which the map post step computes from the fitted branches of each run, at least 64.0 mV from the nearer edge. follower_cin_variation stays on the pending list after three recorded attempts. The sign-off's run folders of that run were not kept, so the table names the corner of each worst figure and not the mismatch sample.

END is held low about 60 us after the VDDD level detector trips (design notes, END released before VDDD reaches 90 % on a slow ramp), so end_power_on_slow_ramp, listed as missed in the run of commit d491445 (END rose 3.6 to 25.5 us before VDDD reached 90 % of a 100 us ramp), is met at every corner with at least 31.32 us to spare over its 0.5 us. The bench runs to 200 us. The trip stays inside end_power_on_trip at the four corners, but falls to 776.0 mV at one crossing (ff, 125 C, 3.0 V, both VDDD levels), which signoff/pending lists as end_power_on_crossings. clock_gap runs the whole circuit with the extracted core for a few periods and measures both non-overlap gaps, which are smallest at ff_cold (3.137 ns at 10 and 90 %) and largest at ss_hot (5.67 ns at VDD/2).

The flow's rows run on the same logic and constraints as in the runs of the final tree of d491445 and of commit 8601013: rtl/ and flow/ are unchanged since 8601013. In the run of d491445 the flow routed 199 standard cells (3,371 um2 without fillers, in a core of 7,679 um2) with no violation, the worst setup slack was the recovery of END at the first release flip-flop, at the slow corner, and the worst hold slack was between the two flip-flops of the alarm clear's release, at the fast corner. The constraint of that commit took HD's input delay from the map bench's smallest hd_setup at 10 MHz in the run of commit 5c3c91d (71.38 ns). In the run of d491445 that figure fell to 44.52 ns, because the setup of HD moves with the orbit, so the constraint now takes the bound, one phase 1 of 43 ns at 10 MHz. With it the flow (`signoff sim signoff/ulumap.toml health_flow` on the final tree of d491445, outside its CI run) routed 197 cells (3,357 um2) with no violation, 4.75 ns of setup slack and 0.116 ns of hold slack, the figures that the run of 089f7b2 gave too, and bit_in keeps about 42 ns of setup slack.

## Required tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list |
| ngspice 45 | every bench, one thread a run |
| IHP SG13G2 PDK under $PDK_ROOT | device models, OSDI modules, PCells and the DRC and LVS decks |
| KLayout with its Python module ($PYTHON_EXE, else python3) | the layout script and its picture |
| Magic and Netgen | extraction and LVS, run by signoff |
| Python 3 with numpy, matplotlib, klayout and pytest | map fit and other post steps, plots, tests (installed from requirements.txt) |
| Icarus Verilog (iverilog, vvp) | the health monitor's testbench and reset test |
| Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts in $FLOW_HOME | the health monitor's flow on the kit's ihp-sg13g2 platform |

## Use

From a fresh clone, `make` draws the core, runs the whole circuit at the typical corner on the extracted core, prints its figures and plots the return map into build/figures/return_map.png. It runs the map at 5 MHz and its 10 MHz stretch point, and took 10.5 minutes of wall time on a fresh clone of commit 93e0c0a (8 cores, the two runs side by side), leaving the clone without changes. `make layout` draws the core alone. `make check` runs the tests: pytest on the measurement code, then `signoff run` on each configuration in signoff/ after the layout is drawn. This is the test command that CI runs (`.ci/run` installs what it needs and then calls `make check`).

`make datasheet RESULTS=build/signoff RUN="name of the run"` writes doc/datasheet.md from the results that a sign-off run left in the named build/signoff folder, and redraws every committed figure from the same run: the return map from the tt map run's samples.txt, the model's return map from 1,000,000 iterations of its tt model.json, the follower's gain, step response and phase margin from the follower_dc, follower_step and follower_ac run folders, the entropy per corner from the model runs, and the layout from the drawn core. It stops with an error when a folder or file is missing. `make cutoffs RESULTS=build/signoff RUN="name of the run"` writes the health monitor's cutoffs (rtl/ulumap_health_cutoffs.sv) and its model stream (tests/cases/health_model_bits.txt) from the model runs of a sign-off run. `make health` and `make flow` run the monitor's testbench and its flow by hand, as the sign-off runs them.

Two sweeps are kept outside the sign-off, because CI has no time for them: `make crossings` runs the short benches and one map run at the fourteen crossings of the specification's ranges that the four corners leave out (crossings/crossings.toml) and writes doc/crossings.rst, and `make sweep10` runs the map at 10 MHz with four mismatch samples at each corner and writes doc/sweep_10mhz.rst. Both record failures too, and both refuse a tree with uncommitted changes, so the document names the commit that ran. On commit 81a7b9f (`make crossings`, 33 minutes of wall time and 155 CPU-minutes with six jobs on 8 cores) every run completed and every row was met at every crossing but one. The map runs gave b_fit from 1.454 to 1.480, residuals of at most 3.05 mV, V1 at least 35.5 mV inside the window (sf, 125 C, 3.0 V) and no run of three equal bits, all on the extracted core. The non-overlap gap was 3.67 to 4.87 ns. END stayed low for 42.6 to 89.5 us after VDDD reached 90 % of a 0.5 us ramp and for 31.6 to 61.6 us after it reached 90 % of a 100 us ramp, and below 43.1 mV with VDDD first. The detector tripped at 805 to 942 mV except at ff, 125 C, 3.0 V, where it tripped at 776.0 mV (VDDD at 1.08 V) and 776.6 mV (1.32 V) against the 800 mV of end_power_on_trip, which signoff/pending lists. On commit 34fa689 the twenty 10 MHz runs (four corners, nominal and four mismatch samples) gave b_fit from 1.452 to 1.468, residuals of at most 3.46 mV and no run of three equal bits. The clock generator was rebuilt after that sweep, and the sweep was not run again.

Figures that are not met yet, and every part of the specification that is not built yet, are listed in signoff/pending. `make signoff` (and so CI) prints the whole list before the sign-off runs, and each sign-off run marks the failing rows that it holds as open.

## Run times

CI runs are recorded in wall time, CPU-minutes and map-run equivalents, the run's CPU time over the CPU time of its own tt map run at 5 MHz (from the modification times of that run folder's run.sp and run.log, one ngspice on one thread). Equivalents carry from host to host, minutes do not.

The clean-clone `.ci/run` of commit 089f7b2 (empty HOME, 8 cores) was green in 42.5 minutes of wall time (2,552 s) and took 266.5 CPU-minutes (15,921 s of user and 69 s of system time). Its tt map run took 503 s, so the whole run is 31.8 map-run equivalents. Its last line for ulumap was SIGNOFF OPEN, with follower_cin_variation the only failing row, which signoff/pending holds, and ulumap_core gave SIGNOFF PASS. The spec stage took 2,031 s of wall time and the faults stage 494 s, and all three planted faults were caught. The 25 long transients (17 map runs at 5 MHz, four at 10 MHz and four clock-stop runs) took 12,528 s, 78 % of the CPU: 10,285 s for the 21 map runs and 2,243 s for the clock-stop runs.

The rebuilt clock generator took the tt map run from 607 s in the CI run of commit 8601013 to 503 s here, and took the whole CI from 277.8 to 266.5 CPU-minutes. The equivalents rose from 27.5 to 31.8, because the unit itself, the tt map run, got cheaper while the model bench, the short benches and the new benches below did not. Side by side on one quiet 8-core host (six runs at once, the same simulator options), the tt map deck of commit 8601013 and that of the rebuild (commit bd0d074) took 545 s and 416 s of CPU for the whole 204-period run, and one period, from the cuts at 20 and 60 periods, 2.28 s and 1.84 s, a ratio of 0.81 where half was the aim (design notes, Rebuild for simulation cost). The run is still above the 200 CPU-minutes of ci_cpu_minutes and above what a 2-core machine gives in CI's two hours (266.5 CPU-minutes on two cores is at least 133 minutes of wall time), so ci_cpu_minutes stays in signoff/pending, with the next cut named there.

The clean-clone `.ci/run` of commit b702aed, which after 089f7b2 changed only documents and the reasons of two project rows of signoff/pending, ran on a less loaded 8-core host of the same kind: green in 31.7 minutes of wall time, 195.1 CPU-minutes (11,664 s of user and 45 s of system time), with the same verdicts (SIGNOFF OPEN for ulumap with only follower_cin_variation failing, at 19.21 fF, all three faults caught, and SIGNOFF PASS for ulumap_core). Its tt map run took 361 s, so it is 32.4 map-run equivalents, against 31.8 in the run of 089f7b2: the minutes moved with the host by a factor of 1.4, the equivalents by 2 %. Under 200 CPU-minutes on that host but over it on the other, ci_cpu_minutes stays on the list, since a 2-core machine as slow as the slower hosts needs the whole CI at about 12 of the equivalents of commit 8601013.

The benches that the rebuild added or lengthened were costed in the run of 089f7b2, from their run folders (in the run of b702aed: clock_gap 199 s, 0.55 equivalents; end_power_on 421 s, 1.17; vddd_copies 82 s, 0.23):

| Part | CPU | Map-run equivalents |
|---|---|---|
| clock_gap (four corners, whole circuit with the extracted core, a few periods) | 256 s | 0.51 |
| end_power_on (four corners, now run to 200 us past the later END edge) | 616 s | 1.22 |
| end_power_on before, with the 10 ns step limit (`signoff sim` at the four corners on the final tree of d491445, on another host, so counted over the tt map run of d491445) | 386 s | 0.64 |
| vddd_copies (ss_cold only) | 109 s | 0.22 |
| the three together, the growth of end_power_on counted as 1.22 less 0.64 | | 1.31 |

Earlier clean-clone runs: commit 8601013, green in 47.4 minutes and 277.8 CPU-minutes with a tt map run of 607 s, so 27.5 equivalents; commit d491445, green in 50.3 minutes and 298.4 CPU-minutes (17,842 s of user and 62 s of system time) with a tt map run of 601 s, so 29.8 equivalents, whose costs of the health monitor's benches were: health_tb 1 s, health_flow about 96 s of CPU (0.16 equivalents), its fault 1 s, end_power_on with the 20 ns step limit of that commit 250 s, the model bench 1,092 s (1.82) and the model fault 1,069 s (1.78); the first cut, 77 minutes and 572 CPU-minutes; commit 2060cfa, 40.6 minutes and 256 CPU-minutes; commit b0a9a66, 42.3 minutes and 246 CPU-minutes; commit 023025f, 26.8 minutes and 181 CPU-minutes but SIGNOFF FAIL, because its decks loosened trtol to 10 with a 10 ns step limit and two of its 25 long runs stopped with a timestep too small; commit f292f66, green in 35.1 minutes with its CPU time not recorded; commit 133f6c4, green in 37.6 minutes and 240 CPU-minutes, its equivalents not recorded; commit 92ebe0d, on a slower host of the same kind, green in 83.8 minutes and 546 CPU-minutes with a tt map run of 1,204 s, so about 27 equivalents; commit 5c3c91d, green in 44.0 minutes and 294.6 CPU-minutes with a tt map run of 674 s, so 26.2 equivalents. The cuts since the first cut are the 10 MHz rows without mismatch samples, the map deck ended 204 periods after 2.4 us, the clock-stop deck stopped ten periods after RUN rises, a phase split without contention, keepers with the clocked device next to the stored node, and reltol = 1e-3, trtol = 10 and vntol = 1e-6 after the start-up of the long decks with the 2 ns step limit kept (design notes, Keeper stacks and the last options of the long runs).

Each bench's time limit in signoff/ulumap.toml was set at twice or more its longest run in the run that first measured it, with one minute as the floor, and in the run of commit 089f7b2 every bench finished inside its limit.

![Return map at tt](doc/figures/return_map.png)

The return map above holds the 200 sampled iterations of the tt map run of the clean-clone `.ci/run` of commit 089f7b2 (extracted core), drawn from that run's samples.txt with python3 -m ulumap.plots returnmap (`make datasheet`).

## Documents

- doc/datasheet.md: the datasheet, generated from the results of one sign-off run by `make datasheet`.
- doc/design_review.rst: the findings of the plan's reviews and the runs that cover them.
- doc/design_notes.rst: design failures met, with cause and fix.
- doc/model.rst: the behavioural model, its block runs and its planted fault.
- doc/crossings.rst: the crossings runs, generated by `make crossings`.
- doc/sweep_10mhz.rst: the 10 MHz mismatch sweep, generated by `make sweep10`.
